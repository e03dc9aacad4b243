clkgen phase timing: non-overlap, p1a lead, complement skew, edges, supply current
* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vidd vdd vddc 0
Vclk ckin 0 pulse(0 {vdd} 12.5u 10n 10n 24.99u 50u)
Rclk ckin clk 1k
* REFERENCE LEVELS FOR THE CROSSINGS
Vhalf half 0 {vdd/2}
Vten ten 0 {0.1*vdd}
Vninety ninety 0 {0.9*vdd}
* DEVICE UNDER TEST
Xclk vddc 0 clk p1 p1b p1a p1ab p2 p2b spicla_clkgen
* SWITCH GATE LOADS OF THE S/H
Cl_p1 p1 0 60f
Cl_p1b p1b 0 60f
Cl_p1a p1a 0 30f
Cl_p1ab p1ab 0 30f
Cl_p2 p2 0 60f
Cl_p2b p2b 0 60f
.control
save v(clk) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(half) v(ten) v(ninety) i(Vidd)
* trtol=1: edges resolved to ~50 ps steps (same figures as tmax=0.5n)
option trtol=1
tran 0.2n 150u 0 2n
* clk falls at 87.5 us (sample ends), rises at 112.5 us (hold ends); times to 10 ps
meas tran t_p1a_f when v(p1a)=v(half) fall=1 td=87u
meas tran t_p1ab_r when v(p1ab)=v(half) rise=1 td=87u
meas tran t_p1_f when v(p1)=v(half) fall=1 td=87u
meas tran t_p1b_r when v(p1b)=v(half) rise=1 td=87u
meas tran t_p2_r when v(p2)=v(half) rise=1 td=87u
meas tran t_p2b_f when v(p2b)=v(half) fall=1 td=87u
meas tran t_p2_f when v(p2)=v(half) fall=1 td=112u
meas tran t_p2b_r when v(p2b)=v(half) rise=1 td=112u
meas tran t_p1_r when v(p1)=v(half) rise=1 td=112u
meas tran t_p1b_f when v(p1b)=v(half) fall=1 td=112u
meas tran t_p1a_r when v(p1a)=v(half) rise=1 td=112u
meas tran t_p1ab_f when v(p1ab)=v(half) fall=1 td=112u
meas tran t_r10 when v(p1)=v(ten) rise=1 td=112u
meas tran t_r90 when v(p1)=v(ninety) rise=1 td=112u
meas tran t_f90 when v(p1)=v(ninety) fall=1 td=87u
meas tran t_f10 when v(p1)=v(ten) fall=1 td=87u
* whole periods after the first; quiet windows inside p1 and inside p2
meas tran i_avg avg i(Vidd) from=50u to=150u
meas tran i_q1 avg i(Vidd) from=70u to=85u
meas tran i_q2 avg i(Vidd) from=95u to=110u
let nonoverlap_12_ns = (t_p2_r - t_p1_f)*1e9
let nonoverlap_21_ns = (t_p1_r - t_p2_f)*1e9
let p1a_lead_ns = (t_p1_f - t_p1a_f)*1e9
let p1a_rise_lag_ns = (t_p1a_r - t_p1_r)*1e9
define larger(xx, yy) (xx + yy + abs(xx - yy))/2
let sk_p1 = larger(abs(t_p1b_r - t_p1_f), abs(t_p1b_f - t_p1_r))
let sk_p1a = larger(abs(t_p1ab_r - t_p1a_f), abs(t_p1ab_f - t_p1a_r))
let sk_p2 = larger(abs(t_p2b_f - t_p2_r), abs(t_p2b_r - t_p2_f))
let skew_ns = larger(larger(sk_p1, sk_p1a), sk_p2)*1e9
let rise_ns = (t_r90 - t_r10)*1e9
let fall_ns = (t_f10 - t_f90)*1e9
let idd_ua = i_avg*1e6
let istatic_na = larger(i_q1, i_q2)*1e9
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "p1a_lead_ns = $&p1a_lead_ns"
echo "p1a_rise_lag_ns = $&p1a_rise_lag_ns"
echo "skew_ns = $&skew_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "idd_ua = $&idd_ua"
echo "istatic_na = $&istatic_na"
.endc
.end
