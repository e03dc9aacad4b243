.subckt spicla_ota vdd vss inp inn outp outn vbn vbp cmfb vcm trim0 trim1 trim2

* FVF SIDE 1 (gate at inp)
XMB1 c1 inp sb1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ lvt, weak inversion at 5 nA/um: lower window edge
XMC1 a1 d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 2 IB1 = 100 nA; L = 4 sets M6, its half, deeper in inversion for its noise; VGS1C + VGS1D set the upper edge
XMD1 vdd c1 d1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ level shifter at IB2
XIB1A c1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ IB1 = 50 nA: twice bias XMP1; L = 8: low gm for its noise
XIB2A d1 vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ IB2 = 50 nA: two of the four fingers of bias XMN1
XCC1 c1 vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 100 fF: FVF loop crossover 0.66 to 0.84 MHz at half the current, 8 to 13 times the main one

* FVF SIDE 2 (gate at inn)
XMB2 c2 inn sb2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMC2 a2 d2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMD2 vdd c2 d2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIB1B c2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XIB2B d2 vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XCC2 c2 vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* INPUT PAIR (sources on the other side's FVF node)
* Source degeneration limits the peak class AB current to about a uA. Without it a
* full-scale hold step overshot by 29% at code 0 and 46% at code 7 (design notes).
XMA1 x1 inp sa1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matched to XMB2: IB1 quiescent
XMA2 x2 inn sa2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XRD1 sa1 a2 vss sky130_fd_pr__res_high_po_0p35 l=416 $ 400k: caps the class AB boost (no step overshoot at code 7, strongest case)
XRD2 sa2 a1 vss sky130_fd_pr__res_high_po_0p35 l=416
XRD3 sb1 a1 vss sky130_fd_pr__res_high_po_0p35 l=416 $ matches XRD1 so M1A keeps IB1
XRD4 sb2 a2 vss sky130_fd_pr__res_high_po_0p35 l=416

* NESTED-FEEDBACK LOAD (unit finger 0.5/2, M5 in half units of 0.5/4; lvt keeps X above node A)
XM31 x1 z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9 $ 5 units
XM32 x2 z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9
XR1 x1 z vss sky130_fd_pr__res_high_po_0p35 l=813 $ 780k from eq. 6 with the drawn C_XY: 65 deg at code 7 in the strongest case; L about 0.27 at code 7, tt
XR2 x2 z vss sky130_fd_pr__res_high_po_0p35 l=813

* PPFB SEGMENTS (alpha = 0.1 code)
XM5A1 x1 x2 s5a1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half unit (0.5/4), bit 0
XM5A2 x2 x1 s5a2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B1 x1 x2 s5b1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 1 unit, bit 1
XM5B2 x2 x1 s5b2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XM5C1 x1 x2 s5c1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ 2 units, bit 2
XM5C2 x2 x1 s5c2 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
XS5A1 s5a1 t0b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source switch: under 1 mV drop
XS5A2 s5a2 t0b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5B1 s5b1 t1b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5B2 s5b2 t1b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5C1 s5c1 t2b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5C2 s5c2 t2b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS OUTPUTS (2 units per load unit: I4 = 2 IB1 at every code)
XM41 p1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8 $ 10 units
XM42 p2 x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8
XM4A1 p1 x1 s4a1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 unit, bit 0
XM4A2 p2 x2 s4a2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4B1 p1 x1 s4b1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 2 units, bit 1
XM4B2 p2 x2 s4b2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XM4C1 p1 x1 s4c1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ 4 units, bit 2
XM4C2 p2 x2 s4c2 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
XS4A1 s4a1 t0b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4A2 s4a2 t0b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4B1 s4b1 t1b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4B2 s4b2 t1b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4C1 s4c1 t2b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4C2 s4c2 t2b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP1 outp vcp p1 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ weak-inversion cascode: gain
XMCP2 outn vcp p2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* NMOS OUTPUTS FROM THE FVF NODES (class AB) AND CMFB DEVICES
XM61 n1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XMC1: IB1
XM62 n2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM71 n1 cmfb vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ I4 - I6 = IB1; W/L 1/2 for gm: the output common mode under mismatch; replica XMN3 in bias at half width
XM72 n2 cmfb vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
XMCN1 outp vcn n1 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ weak-inversion cascode: gain
XMCN2 outn vcn n2 vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* CASCODE BIAS (12.5 nA each)
XMBP vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 12.5 nA: half a finger of XIB1A
XMDN vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard Vt at 12.5 nA: n1 at 0.15 V keeps M7 saturated
XMBN vcp vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 12.5 nA: half a finger of XIB2A
XMDP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VSG above the cascode's by about 0.2 V: 0.27 V across M4

* START-UP
* With both outputs low the inputs follow them below the window in reset, the FVFs
* die, D rises and M6 holds the outputs low: a stable dead state. The detector compares
* the outputs with vcm and fires while both lie below about vcm - 0.16 V, a level that
* sits inside the input window at every supply. Firing, it pulls both outputs up through
* followers and holds cmfb at vss, so that neither M6 nor M7 can hold them down. In
* operation one output is always at vcm or above, so the detector stays off.
XSUT1 sut vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tail, two in series: about 5 nA
XSUT2 sus vbn sut vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSUR gb vcm sus vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ standard Vt against the lvt sense pair: about 0.1 V of the offset
XSU1 sum outp sus vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSU2 sum outn sus vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSUM1 sum sum vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSUM2 gb sum vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ twice XSUM1: the rest of the offset, nUT ln 4 with both outputs together
XSUIP gbi gb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gbi high: firing
XSUIN gbi gb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUF1 vdd gbi outp vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower: beats M6 with D high, slow enough for the comparator, never above vdd - VT
XSUF2 vdd gbi outn vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSUC cmfb gbi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ M7 off while firing; the CMFB then restores cmfb

* TRIM INVERTERS (static pins)
XTI0P t0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI0N t0b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI1P t1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI1N t1b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI2P t2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI2N t2b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ANTENNA DIODES (the trim pins reach only gates)
XDT0 vss trim0 sky130_fd_pr__diode_pw2nd_05v5 area=0.4225 perim=2.6 $ without it the trim spine's met2 reaches 737 times its gate area (limit 400)
XDT1 vss trim1 sky130_fd_pr__diode_pw2nd_05v5 area=0.4225 perim=2.6
XDT2 vss trim2 sky130_fd_pr__diode_pw2nd_05v5 area=0.4225 perim=2.6

* OUTPUT LOAD CAPACITORS (noise bandwidth)
XCL1 outp vss sky130_fd_pr__cap_mim_m3_1 W=35 L=35 $ 2.45 pF: narrows the noise bandwidth; the hold step still settles within 12 us at ss_hot
XCL2 outn vss sky130_fd_pr__cap_mim_m3_1 W=35 L=35

.ends spicla_ota
