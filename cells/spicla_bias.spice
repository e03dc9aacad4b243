.subckt spicla_bias vdd vss iref vbn vbp vbcm

* NMOS REFERENCE DIODE
XMN1 iref iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same W/L as the OTA's IB2 sinks
XRF iref vbn vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100k with CF: filters the reference pin's noise
XCF vbn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF

* PMOS DIODE FOR IB1
XMN2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 100 nA, matched to XMN1
XMP1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ same W/L as the OTA's IB1 sources

* CMFB REPLICA (M7 at its nominal IB1 / 2)
XMP2 vbcm vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMP1: 50 nA
XMN3 vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of OTA M7 at half its current
.ends spicla_bias
