.subckt spicla_bias vdd vss iref vbn vbp vbcm

* NMOS REFERENCE DIODE
XMN1 iref iref vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32 $ reference diode at 100 nA: four fingers of 0.5/8, two in each IB2 sink
XRF iref vbn vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100k with CF: filters the reference pin's noise
XCF vbn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF

* PMOS DIODE FOR IB1
XMN2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one finger of XMN1: 25 nA
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one finger of the OTA's IB1 sources (two): IB1 = 50 nA

* CMFB REPLICA (M7 at its nominal IB1 / 2)
XMP2 vbcm vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMP1: 25 nA
XMN3 vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ two fingers of OTA M7 (four) at half its current
.ends spicla_bias
