.subckt spicla_sampler vdd vss inp inn sump sumn outp outn p1 p1b p1a p1ab p2 p2b

* HOLD CAPACITORS
* Top plate (c0) on the summing node. The met3 bottom plate and its substrate
* capacitance stay on the left plate, which is always driven (input, then output).
XCHp1 sump lp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ 0.5 pF unit, 4 units = 2 pF
XCHp2 sump lp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCHp3 sump lp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCHp4 sump lp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCHn1 sumn ln sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 $ common centroid with CHp
XCHn2 sumn ln sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCHn3 sumn ln sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCHn4 sumn ln sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* S1 INPUT SWITCHES (p1)
XS1pn inp p1 lp vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron 20k worst at ss_cold, budget 50k
XS1pp inp p1b lp vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the top of the range
XS1nn inn p1 ln vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1np inn p1b ln vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* S2 FLIP SWITCHES (p2)
XS2pn lp p2 outp vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, Ron 59k at ss_cold, budget 300k
XS2pp lp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2nn ln p2 outn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2np ln p2b outn vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S1A RESET SWITCHES (p1a)
* Minimum and identical on both sides. Their charge lands on CH as a common-mode
* pedestal of about 60 uV with a differential sigma near 13 uV, so half-size
* dummies would buy nothing.
XS1apn sump p1a outp vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Ron 59k at vcm, ss_cold, budget 130k
XS1app sump p1ab outp vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ conducts most at vcm, ss_cold
XS1ann sumn p1a outn vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1anp sumn p1ab outn vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends spicla_sampler
