.subckt spicla_cmfb vdd vss outp outn vcm vbcm cmfb p1 p1b p2 p2b

* SENSE CAPACITORS C4
* Top plate (c0) on cmfb, the only high-impedance node of the block.
XC4p1 cmfb outp sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 $ 125 fF unit, C4 = 2 units = 250 fF
XC4p2 cmfb outp sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
XC4n1 cmfb outn sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
XC4n2 cmfb outn sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76

* REFRESH CAPACITORS C3
* Set a is refreshed between vcm and vbcm in p1 and placed across C4 in p2, set b
* the other way round. The outputs then see the same load in sample and in hold,
* and the common mode is corrected in both phases.
XC3ap ap_top ap_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76 $ C3 = C4 / 2, one unit
XC3an an_top an_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
XC3bp bp_top bp_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
XC3bn bn_top bn_bot sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76

* SET A, OUTPUT SIDE
XSOapn outp p2 ap_bot vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, Ron 59k over vdd/2 +/- 0.25 V at ss_cold
XSOapp outp p2b ap_bot vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSOann outn p2 an_bot vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSOanp outn p2b an_bot vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVapn vcm p1 ap_bot vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSOapn
XSVapp vcm p1b ap_bot vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVann vcm p1 an_bot vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVanp vcm p1b an_bot vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SET A, BIAS SIDE
XSCapn cmfb p2 ap_top vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum for the least charge on cmfb, Ron 9k near vbcm
XSCapp cmfb p2b ap_top vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off near vbcm; offsets the NMOS feedthrough, conducts if cmfb starts high
XSCann cmfb p2 an_top vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCanp cmfb p2b an_top vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBapn vbcm p1 ap_top vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XSCapn
XSBapp vbcm p1b ap_top vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBann vbcm p1 an_top vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBanp vbcm p1b an_top vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SET B, OUTPUT SIDE
XSObpn outp p1 bp_bot vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSObpp outp p1b bp_bot vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSObnn outn p1 bn_bot vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSObnp outn p1b bn_bot vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVbpn vcm p2 bp_bot vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVbpp vcm p2b bp_bot vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVbnn vcm p2 bn_bot vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVbnp vcm p2b bn_bot vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SET B, BIAS SIDE
XSCbpn cmfb p1 bp_top vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCbpp cmfb p1b bp_top vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCbnn cmfb p1 bn_top vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCbnp cmfb p1b bn_top vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBbpn vbcm p2 bp_top vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBbpp vbcm p2b bp_top vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBbnn vbcm p2 bn_top vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBbnp vbcm p2b bn_top vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends spicla_cmfb
