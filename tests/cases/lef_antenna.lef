MACRO block
  CLASS BLOCK ;
  SIZE 10.000 BY 10.000 ;
  PIN a
    DIRECTION INPUT ;
    ANTENNAGATEAREA 0.126 ;
    ANTENNADIFFAREA 0.4225 ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.000 0.300 2.000 ;
    END
  END a
  PIN b
    DIRECTION INPUT ;
    ANTENNAGATEAREA 1.5 LAYER met2 ;
    ANTENNAGATEAREA 0.5 LAYER met3 ;
    PORT
      LAYER met2 ;
        RECT 1.000 0.000 1.300 2.000 ;
    END
  END b
  PIN c
    DIRECTION OUTPUT ;
    PORT
      LAYER met2 ;
        RECT 2.000 0.000 2.300 2.000 ;
    END
  END c
END block
