Switch on-resistance of the sampler and the CMFB

* SUPPLY AND PHASE LEVELS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}

* S1 AND S2 IN SERIES
* p1 and p2 closed, p1a open: the test current runs inp -> S1 -> lp -> S2 -> outp.
Xflip vdd vss inp inn flip_sump flip_sumn flip_outp flip_outn vdd 0 0 vdd vdd 0 spicla_sampler
Iflip_p 0 inp 50n
Iflip_n 0 inn 50n
Vflip_level flip_level 0 0
Eflip_p flip_outp mid flip_level 0 1
Eflip_n flip_outn mid flip_level 0 1

* S1A
* p1a closed only: the test current runs sump -> S1a -> outp.
Xreset vdd vss reset_outp reset_outn reset_sump reset_sumn reset_outp reset_outn 0 vdd vdd 0 0 vdd spicla_sampler
Ireset_p 0 reset_sump 50n
Ireset_n 0 reset_sumn 50n
Vreset_level reset_level 0 0
Ereset_p reset_outp mid reset_level 0 1
Ereset_n reset_outn mid reset_level 0 1

* CMFB SWITCHES
* p1 and p2 closed. Each output reaches vcm through two identical paths (set a and
* set b), and cmfb reaches vbcm through four, so each path takes an equal share.
Xcm vdd vss cm_outp cm_outn cm_vcm cm_vbcm cm_cmfb vdd 0 vdd 0 spicla_cmfb
Icm_p 0 cm_outp 50n
Icm_n 0 cm_outn 50n
Icm_cmfb 0 cm_cmfb 100n
Ccm_gate cm_cmfb 0 20f
Vcm_level cm_level 0 0
Ecm_vcm cm_vcm mid cm_level 0 1
Vcm_bias cm_vbcm 0 0.4

.control
* S1 and S2 over vdd/2 +/- 0.25 V
dc Vflip_level -0.25 0.25 0.005
let s1p = (v(inp) - v(xflip.lp)) / 50n
let s1n = (v(inn) - v(xflip.ln)) / 50n
let s2p = (v(xflip.lp) - v(flip_outp)) / 50n
let s2n = (v(xflip.ln) - v(flip_outn)) / 50n
let worst_s1 = vecmax(s1p) * (vecmax(s1p) ge vecmax(s1n)) + vecmax(s1n) * (vecmax(s1n) gt vecmax(s1p))
let worst_s2 = vecmax(s2p) * (vecmax(s2p) ge vecmax(s2n)) + vecmax(s2n) * (vecmax(s2n) gt vecmax(s2p))
let ron_s1_kohm = worst_s1 / 1k
let ron_s2_kohm = worst_s2 / 1k
echo "ron_s1_kohm = $&ron_s1_kohm"
echo "ron_s2_kohm = $&ron_s2_kohm"

* S1a over vdd/2 +/- 0.05 V
dc Vreset_level -0.05 0.05 0.0025
let s1ap = (v(reset_sump) - v(reset_outp)) / 50n
let s1an = (v(reset_sumn) - v(reset_outn)) / 50n
let worst_s1a = vecmax(s1ap) * (vecmax(s1ap) ge vecmax(s1an)) + vecmax(s1an) * (vecmax(s1an) gt vecmax(s1ap))
let ron_s1a_kohm = worst_s1a / 1k
echo "ron_s1a_kohm = $&ron_s1a_kohm"

* CMFB output side (outputs and vcm) over vdd/2 +/- 0.25 V
dc Vcm_level -0.25 0.25 0.005
let out_ap = (v(cm_outp) - v(xcm.ap_bot)) / 25n
let out_bp = (v(cm_outp) - v(xcm.bp_bot)) / 25n
let out_an = (v(cm_outn) - v(xcm.an_bot)) / 25n
let out_bn = (v(cm_outn) - v(xcm.bn_bot)) / 25n
let vcm_ap = (v(xcm.ap_bot) - v(cm_vcm)) / 25n
let vcm_bp = (v(xcm.bp_bot) - v(cm_vcm)) / 25n
let vcm_an = (v(xcm.an_bot) - v(cm_vcm)) / 25n
let vcm_bn = (v(xcm.bn_bot) - v(cm_vcm)) / 25n
let worst_out = vecmax(out_ap)
foreach name out_bp out_an out_bn vcm_ap vcm_bp vcm_an vcm_bn
  let candidate = vecmax($name)
  let worst_out = worst_out * (worst_out ge candidate) + candidate * (candidate gt worst_out)
end
let ron_cm_out_kohm = worst_out / 1k
echo "ron_cm_out_kohm = $&ron_cm_out_kohm"

* CMFB bias side (cmfb and vbcm) over 0.2 to 0.6 V
dc Vcm_bias 0.2 0.6 0.005
let cm_ap = (v(cm_cmfb) - v(xcm.ap_top)) / 25n
let cm_an = (v(cm_cmfb) - v(xcm.an_top)) / 25n
let cm_bp = (v(cm_cmfb) - v(xcm.bp_top)) / 25n
let cm_bn = (v(cm_cmfb) - v(xcm.bn_top)) / 25n
let vb_ap = (v(xcm.ap_top) - v(cm_vbcm)) / 25n
let vb_an = (v(xcm.an_top) - v(cm_vbcm)) / 25n
let vb_bp = (v(xcm.bp_top) - v(cm_vbcm)) / 25n
let vb_bn = (v(xcm.bn_top) - v(cm_vbcm)) / 25n
let worst_bias = vecmax(cm_ap)
foreach name cm_an cm_bp cm_bn vb_ap vb_an vb_bp vb_bn
  let candidate = vecmax($name)
  let worst_bias = worst_bias * (worst_bias ge candidate) + candidate * (candidate gt worst_bias)
end
let ron_cm_bias_kohm = worst_bias / 1k
echo "ron_cm_bias_kohm = $&ron_cm_bias_kohm"
.endc

.end
