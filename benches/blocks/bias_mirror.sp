Spicla bias: currents of copies of the OTA's IB1 and IB2 sources, and the block's own current
* SUPPLY AND REFERENCE
* The reference comes from the block's supply source, so that the block's current counts it.
Vdd vdd 0 {vdd}
Vidd vdd vddb 0
Iref vddb iref 100n
Vmid mid 0 {vdd/2}

* DEVICE UNDER TEST
Xb vddb 0 iref vbn vbp vbcm spicla_bias

* COPIES OF THE OTA'S SOURCES, drains at vdd/2
Xib1 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
Vib1 d1 mid 0
Xib2 d2 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
Vib2 mid d2 0

.control
op
let ib1_na = i(Vib1)*1e9
let ib2_na = i(Vib2)*1e9
let bias_ua = i(Vidd)*1e6
let vbcm_v = v(vbcm)
echo "ib1_na = $&ib1_na"
echo "ib2_na = $&ib2_na"
echo "bias_ua = $&bias_ua"
echo "vbcm_v = $&vbcm_v"
.endc
.end
