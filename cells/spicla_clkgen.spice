.subckt spicla_clkgen vdd vss clk p1 p1b p1a p1ab p2 p2b

* INPUT SCHMITT TRIGGER (ckn = not clk)
XMst1 stp clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L=2: slow-edge crowbar
XMst2 ckn clk stp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst3 vss ckn stp vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak feedback, hysteresis
XMst4 ckn clk stn vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst5 stn clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst6 vdd ckn stn vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDst vss clk sky130_fd_pr__diode_pw2nd_05v5 area=0.4225 perim=2.6 $ antenna diode: clk reaches only gates

* CLOCK BUFFER (ck = clk)
XMck1 ck ckn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic pfets at L=0.25 for leakage
XMck2 ck ckn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* P1A LEAD DELAY (ckd falls one delay after ck)
XMa1 da ckn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast reset
XMa2 da ckn as1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa3 as1 vdd vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 4.2 uA starve
XCa vss da vss vss sky130_fd_pr__nfet_01v8 W=5.7 L=5.7 ad=1.653 as=1.653 pd=11.98 ps=11.98 $ 250 fF: 61 ns ramp
XMa4 dab da vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa5 dab da vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: V_M 0.79 V, crowbar
XMa6 ckd dab vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa7 ckd dab vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* P1 FALL TO P2 RISE DELAY (f1 rises one delay after p1 falls)
XMb1 d1 p1b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb2 d1 p1b bs1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb3 bs1 vdd vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCb vss d1 vss vss sky130_fd_pr__nfet_01v8 W=5.7 L=5.7 ad=1.653 as=1.653 pd=11.98 ps=11.98
XMb4 f1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMb5 f1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* P2 FALL TO P1 RISE DELAY (f2 rises one delay after p2 falls)
XMc1 d2 p2b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc2 d2 p2b cs1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc3 cs1 vdd vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCc vss d2 vss vss sky130_fd_pr__nfet_01v8 W=5.7 L=5.7 ad=1.653 as=1.653 pd=11.98 ps=11.98
XMc4 f2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc5 f2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NON-OVERLAP CORE (p1 = ckd and f2, p2 = ckn and f1)
XMn1 x1 ckd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn2 x1 f2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn3 x1 ckd n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn4 n1 f2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn5 y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn6 y1 x1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn7 x2 ckn vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn8 x2 f1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn9 x2 ckn n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn10 n2 f1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn11 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMn12 y2 x2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* P1A GATE (p1a = ck and p1: falls with ck, rises after p1)
XMg1 x1a ck vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg2 x1a p1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg3 x1a ck g1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg4 g1 p1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg5 y1a x1a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMg6 y1a x1a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* P1 SPLIT AND DRIVERS (inverter path vs matched TG path)
XMd1 t1 y1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches TG delay
XMd2 t1 y1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd3 c1 vss y1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ TG, always on
XMd4 c1 vdd y1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd5 p1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet: the stage before drives it
XMd6 p1 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.0 ns into 159 fF
XMd7 p1b c1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.94 L=0.25 ad=0.5626 as=0.5626 pd=4.46 ps=4.46
XMd8 p1b c1 vss vss sky130_fd_pr__nfet_01v8 W=0.97 L=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52

* P1A SPLIT AND DRIVERS
XMe1 t1a y1a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe2 t1a y1a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe3 c1a vss y1a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe4 c1a vdd y1a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe5 p1a t1a vdd vdd sky130_fd_pr__pfet_01v8 W=1.14 L=0.25 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
XMe6 p1a t1a vss vss sky130_fd_pr__nfet_01v8 W=0.57 L=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 $ 1.0 ns into 107 fF
XMe7 p1ab c1a vdd vdd sky130_fd_pr__pfet_01v8 W=1.14 L=0.25 ad=0.3306 as=0.3306 pd=2.86 ps=2.86
XMe8 p1ab c1a vss vss sky130_fd_pr__nfet_01v8 W=0.57 L=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72

* P2 SPLIT AND DRIVERS
XMf1 t2 y2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf2 t2 y2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf3 c2 vss y2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf4 c2 vdd y2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf5 p2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMf6 p2 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMf7 p2b c2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.92 L=0.25 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
XMf8 p2b c2 vss vss sky130_fd_pr__nfet_01v8 W=0.96 L=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
.ends spicla_clkgen
