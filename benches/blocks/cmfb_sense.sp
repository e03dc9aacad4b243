CMFB sensing: common-mode gain and differential leak into cmfb, clock running

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vcms cms 0 {vdd/2}
Rcm cms vcm 1k

* CLOCK PHASES, 20 kHz
* As the clock generator makes them: 2 ns edges through 5 kOhm, 100 ns non-overlap,
* complements aligned. The run starts in hold (p2 high).
Vp1 p1s 0 pulse(0 {vdd} 25.05u 2n 2n 24.898u 50u)
Vp1b p1bs 0 pulse({vdd} 0 25.05u 2n 2n 24.898u 50u)
Vp2 p2s 0 pulse({vdd} 0 24.95u 2n 2n 25.098u 50u)
Vp2b p2bs 0 pulse(0 {vdd} 24.95u 2n 2n 25.098u 50u)
Rp1 p1s p1 5k
Rp1b p1bs p1b 5k
Rp2 p2s p2 5k
Rp2b p2bs p2b 5k

* OUTPUT LEVELS
* Every case starts at vdd/2 and moves to its level at 5 us within 2 us: the sense
* capacitors carry it and the refresh settles the rest over five periods.
Vlo_cm lo_cm mid pwl(0 0 5u 0 7u -0.1)
Vhi_cm hi_cm mid pwl(0 0 5u 0 7u 0.1)
Vzero_cm zero_cm mid 0
Vdmp_p dmp_p mid pwl(0 0 5u 0 7u 0.25)
Vdmp_n dmp_n mid pwl(0 0 5u 0 7u -0.25)
Vdmn_p dmn_p mid pwl(0 0 5u 0 7u -0.25)
Vdmn_n dmn_n mid pwl(0 0 5u 0 7u 0.25)

* CASES, ONE CMFB EACH
* Outputs through 100 kOhm into the 5 pF loads: they recover from each refresh with
* about the hold loop's time constant. vbcm from a copy of the bias block's replica
* diode at 25 nA; cmfb loaded by a copy of the OTA's two M7 devices.
.subckt cmfb_case vdd outp_src outn_src vcm p1 p1b p2 p2b cmfb
Rsp outp_src outp 100k
Rsn outn_src outn 100k
Clp outp 0 5p
Cln outn 0 5p
Ibcm vdd vbcm 25n
Xrep vbcm vbcm 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
Xm71 n7 cmfb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
Xm72 n7 cmfb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
Vn7 n7 0 0.3 $ near the OTA's n1
Xdut vdd 0 outp outn vcm vbcm cmfb p1 p1b p2 p2b spicla_cmfb
.ends cmfb_case

Xlo vdd lo_cm lo_cm vcm p1 p1b p2 p2b cm_lo cmfb_case
Xhi vdd hi_cm hi_cm vcm p1 p1b p2 p2b cm_hi cmfb_case
Xzero vdd zero_cm zero_cm vcm p1 p1b p2 p2b cm_zero cmfb_case
Xdmp vdd dmp_p dmp_n vcm p1 p1b p2 p2b cm_dmp cmfb_case
Xdmn vdd dmn_p dmn_n vcm p1 p1b p2 p2b cm_dmn cmfb_case

* START
* cmfb has no DC path, so the operating point leaves it anywhere. Each case starts
* at the replica's vbcm, read from a first operating point.
.param cm_start=0.55
.ic v(cm_lo)={cm_start} v(cm_hi)={cm_start} v(cm_zero)={cm_start} v(cm_dmp)={cm_start} v(cm_dmn)={cm_start}

.control
op
let start = v(xzero.vbcm)
alterparam cm_start = $&start
reset
save v(cm_lo) v(cm_hi) v(cm_zero) v(cm_dmp) v(cm_dmn) v(xzero.vbcm)
tran 10n 300u 0 0.5u

* PERIOD AVERAGES, LAST TWO PERIODS
meas tran lo_last avg v(cm_lo) from=250u to=300u
meas tran hi_last avg v(cm_hi) from=250u to=300u
meas tran zero_last avg v(cm_zero) from=250u to=300u
meas tran dmp_last avg v(cm_dmp) from=250u to=300u
meas tran dmn_last avg v(cm_dmn) from=250u to=300u
meas tran lo_prev avg v(cm_lo) from=200u to=250u
meas tran hi_prev avg v(cm_hi) from=200u to=250u
meas tran zero_prev avg v(cm_zero) from=200u to=250u
meas tran dmp_prev avg v(cm_dmp) from=200u to=250u
meas tran dmn_prev avg v(cm_dmn) from=200u to=250u
meas tran vbcm_last avg v(xzero.vbcm) from=250u to=300u

* FIGURES
define larger(xx, yy) (xx + yy + abs(xx - yy))/2
let cm_gain = (hi_last - lo_last)/0.2
let leak_p = (dmp_last - zero_last)*1e3
let leak_n = (dmn_last - zero_last)*1e3
let dm_leak_mv = leak_p*(abs(leak_p) ge abs(leak_n)) + leak_n*(abs(leak_n) gt abs(leak_p))
let cm_offset_mv = (zero_last - vbcm_last)*1e3
let drift_lohi = larger(abs(lo_last - lo_prev), abs(hi_last - hi_prev))
let drift_dm = larger(abs(dmp_last - dmp_prev), abs(dmn_last - dmn_prev))
let drift_mv = larger(larger(drift_lohi, drift_dm), abs(zero_last - zero_prev))*1e3
echo "cm_gain = $&cm_gain"
echo "dm_leak_mv = $&dm_leak_mv"
echo "dm_leak_pos_mv = $&leak_p"
echo "dm_leak_neg_mv = $&leak_n"
echo "cm_offset_mv = $&cm_offset_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
