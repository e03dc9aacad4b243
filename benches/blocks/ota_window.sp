OTA input window: unity-gain DC sweep of the input level with the node-voltage table at vcm
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xb vdd 0 iref vbn vbp vbcm spicla_bias
Vcm vcm 0 {vdd/2}
Vdm in vcm dc 0
Xo vdd 0 in in outp outn vbn vbp cmfb vcm vdd vdd vdd spicla_ota
Clp outp 0 5.5p
Cln outn 0 5.5p
* CM stand-in for the switched-capacitor CMFB: DC only, bench fixture. 1 GOhm holds cmfb
* against the simulator's gmin across the start-up clamp's drain, as the CMFB does each phase.
Ecm cmr 0 vol='(V(outp)+V(outn))/2 - V(vcm) + V(vbcm)'
Rcm cmr cmfb 1e9
Ccm cmfb 0 1p
.control
save all @m.xo.xmb1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xo.xmb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xo.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xo.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xo.xib1a.msky130_fd_pr__pfet_01v8[vds] @m.xo.xib1a.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xo.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xo.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
op
let vc = v(vcm)
echo "vcm_v = $&vc"
foreach node a1 c1 d1 x1 z n1 p1 vcn vcp
  let nv = v(xo.$node)
  echo "node_$node = $&nv"
end
let vo = v(outp)
echo "node_outp = $&vo"
dc vdm -0.45 0.45 0.005
let m_b = @m.xo.xmb1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xo.xmb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_c = @m.xo.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let m_i = abs(@m.xo.xib1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo.xib1a.msky130_fd_pr__pfet_01v8[vdsat])
let m_a = @m.xo.xma1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xo.xma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sweep = v(in) - v(vcm)
* margins over the required window vcm +/- 0.3 V
meas dc m1b_margin_v min m_b from=-0.3 to=0.3
meas dc m1c_margin_v min m_c from=-0.3 to=0.3
meas dc ib1_margin_v min m_i from=-0.3 to=0.3
meas dc m1a_margin_v min m_a from=-0.3 to=0.3
let worst = m_b
let worst = (m_c lt worst)*m_c + (m_c ge worst)*worst
let worst = (m_i lt worst)*m_i + (m_i ge worst)*worst
let worst = (m_a lt worst)*m_a + (m_a ge worst)*worst
* window edges as offsets from vcm; the sweep ends (+/-0.45 V) stand where no edge is inside
let ok = worst ge 0
let lows = sweep*ok + 1*(1-ok)
let highs = sweep*ok - 1*(1-ok)
let window_low_v = vecmin(lows)
let window_high_v = vecmax(highs)
let worst_margin_v = vecmin(worst)
echo "m1b_margin_v = $&m1b_margin_v"
echo "m1c_margin_v = $&m1c_margin_v"
echo "ib1_margin_v = $&ib1_margin_v"
echo "m1a_margin_v = $&m1a_margin_v"
echo "window_low_v = $&window_low_v"
echo "window_high_v = $&window_high_v"
.endc
.end
