VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO spicla_sh
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 173.580 BY 327.060 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 170.580 0.000 172.580 2.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 162.480 0.000 164.480 2.000 ;
    END
  END vss
  PIN inp
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 160.880 0.000 161.180 2.000 ;
    END
  END inp
  PIN inn
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 161.680 0.000 161.980 2.000 ;
    END
  END inn
  PIN outp
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 154.480 0.000 154.780 2.000 ;
    END
  END outp
  PIN outn
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 155.280 0.000 155.580 2.000 ;
    END
  END outn
  PIN vcm
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 159.280 0.000 159.580 2.000 ;
    END
  END vcm
  PIN iref
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 160.080 0.000 160.380 2.000 ;
    END
  END iref
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 164.980 0.000 165.280 2.000 ;
    END
  END clk
  PIN trim0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 152.080 0.000 152.380 2.000 ;
    END
  END trim0
  PIN trim1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 152.880 0.000 153.180 2.000 ;
    END
  END trim1
  PIN trim2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 153.680 0.000 153.980 2.000 ;
    END
  END trim2
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 173.580 327.060 ;
    LAYER met1 ;
      RECT 0.000 0.000 173.580 327.060 ;
    LAYER met2 ;
      RECT 0.000 2.000 173.580 327.060 ;
    LAYER met3 ;
      RECT 0.000 0.000 173.580 327.060 ;
    LAYER met4 ;
      RECT 0.000 0.000 173.580 327.060 ;
    LAYER met5 ;
      RECT 0.000 0.000 173.580 327.060 ;
  END
END spicla_sh

END LIBRARY
