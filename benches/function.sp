Spicla function: 16-step differential ramp over full scale, then a full-scale reversal, nominal code 5
.include cells/spicla_sh.spice

* SUPPLY, REFERENCE, TRIM (code 5)
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Vt0 trim0 0 {vdd}
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}

* CLOCK: high = sample, 20 kHz, 10 ns edges through 1 kOhm
Vck ck 0 pulse(0 {vdd} 0 10n 10n 24.99u 50u)
Rck ck clk 1k

* INPUT: differential level vd, changed mid-hold with 10 ns edges
* three settling samples at 0, the ramp -0.5 to +0.5 in 15 steps, then -FS, +FS
Vd vd 0 pwl(
+ 0u 0 37.5u 0 37.51u 0 87.5u 0
+ 87.51u 0 137.5u 0 137.51u -0.5 187.5u -0.5
+ 187.51u -0.433333 237.5u -0.433333 237.51u -0.366667 287.5u -0.366667
+ 287.51u -0.3 337.5u -0.3 337.51u -0.233333 387.5u -0.233333
+ 387.51u -0.166667 437.5u -0.166667 437.51u -0.1 487.5u -0.1
+ 487.51u -0.033333 537.5u -0.033333 537.51u 0.033333 587.5u 0.033333
+ 587.51u 0.1 637.5u 0.1 637.51u 0.166667 687.5u 0.166667
+ 687.51u 0.233333 737.5u 0.233333 737.51u 0.3 787.5u 0.3
+ 787.51u 0.366667 837.5u 0.366667 837.51u 0.433333 887.5u 0.433333
+ 887.51u 0.5 937.5u 0.5 937.51u -0.5 987.5u -0.5
+ 987.51u 0.5 )
Vcms cms 0 {vdd/2}
Rcm cms vcm 1k
Eip ips 0 vol='V(cms) + V(vd)/2'
Ein ins 0 vol='V(cms) - V(vd)/2'
Rip ips inp 1k
Rin ins inn 1k

* DUT AND LOADS
Xdut vdd 0 inp inn outp outn vcm iref clk trim0 trim1 trim2 spicla_sh
Clp outp 0 5p
Cln outn 0 5p
.ic v(xdut.cmfb)=0.55 v(outp)={vdd/2} v(outn)={vdd/2}

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1a) v(xdut.p2)
* 500 ns step bound: held values as with a 100 ns bound, within 1 uV
tran 10n 1051u 0 500n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vin vout v(xdut.p1a) v(xdut.p2)
.endc
.end
