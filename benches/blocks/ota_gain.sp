OTA alone: open-loop gain, unity-gain crossover and phase margin into 5 pF, codes 0 and 7
.include cells/spicla_bias.spice

* SUPPLY, REFERENCE, BIAS BLOCK
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xb vdd 0 iref vbn vbp vbcm spicla_bias
Vcm vcm 0 {vdd/2}

* CODE 0
X0 vdd 0 ip0 in0 op0 on0 vbn vbp cm0 vcm 0 0 0 spicla_ota
Clp0 op0 0 5p
Cln0 on0 0 5p
* DC servo: unity feedback below 1 mHz, no load on the outputs; gain read at the OTA's pins
Ebp0 bp0 0 on0 0 1
Ebn0 bn0 0 op0 0 1
Rbp0 bp0 lp0 1e12
Rbn0 bn0 ln0 1e12
Cbp0 lp0 0 1n
Cbn0 ln0 0 1n
Eip0 dp0 0 lp0 0 1
Ein0 dn0 0 ln0 0 1
Vip0 ip0 dp0 dc 0 ac 0.5
Vin0 in0 dn0 dc 0 ac -0.5
* CM stand-in for the switched-capacitor CMFB: DC only. 1 GOhm holds cmfb against the
* simulator's gmin across the start-up clamp's drain (0.6 mV), as the CMFB does each phase.
Ecm0 cr0 0 vol='(V(op0)+V(on0))/2 - V(vcm) + V(vbcm)'
Rcm0 cr0 cm0 1e9
Ccm0 cm0 0 1p

* CODE 7
X7 vdd 0 ip7 in7 op7 on7 vbn vbp cm7 vcm vdd vdd vdd spicla_ota
Clp7 op7 0 5p
Cln7 on7 0 5p
Ebp7 bp7 0 on7 0 1
Ebn7 bn7 0 op7 0 1
Rbp7 bp7 lp7 1e12
Rbn7 bn7 ln7 1e12
Cbp7 lp7 0 1n
Cbn7 ln7 0 1n
Eip7 dp7 0 lp7 0 1
Ein7 dn7 0 ln7 0 1
Vip7 ip7 dp7 dc 0 ac 0.5
Vin7 in7 dn7 dc 0 ac -0.5
Ecm7 cr7 0 vol='(V(op7)+V(on7))/2 - V(vcm) + V(vbcm)'
Rcm7 cr7 cm7 1e9
Ccm7 cm7 0 1p

.control
op
let cm0 = ((v(op0)+v(on0))/2 - v(vcm))*1000
let cm7 = ((v(op7)+v(on7))/2 - v(vcm))*1000
echo "out_cm_err_mv = $&cm0"
echo "out_cm_err_mv = $&cm7"
ac dec 20 0.1 1g
let a0 = (v(op0)-v(on0))/(v(ip0)-v(in0))
let a7 = (v(op7)-v(on7))/(v(ip7)-v(in7))
let m0 = abs(a0)
let m7 = abs(a7)
let p0 = 180 + cph(a0)*180/pi
let p7 = 180 + cph(a7)*180/pi
let g0 = db(a0)
let g7 = db(a7)
let gain0 = g0[0]
let gain7 = g7[0]
* CODE 0, then CODE 7
echo "ota_gain_db = $&gain0"
echo "ota_gain_db = $&gain7"
* the nested-feedback load at its strongest: the gain that code 7 adds to code 0
let rise = gain7 - gain0
echo "ota_gain_rise_db = $&rise"
meas ac ota_ugb_hz when m0=1
meas ac ota_pm_deg find p0 at=ota_ugb_hz
meas ac ota_ugb_hz when m7=1
meas ac ota_pm_deg find p7 at=ota_ugb_hz
.endc
.end
