Spicla pedestal: mid-scale DC input, untrimmed code 0, eight samples from the CMFB's initial condition
.include cells/spicla_sh.spice

* SUPPLY, REFERENCE, TRIM (code 0)
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0

* CLOCK: high = sample, 20 kHz, 10 ns edges through 1 kOhm
Vck ck 0 pulse(0 {vdd} 0 10n 10n 24.99u 50u)
Rck ck clk 1k

* INPUT: inp, inn and vcm at vdd/2, each through 1 kOhm
Vcms cms 0 {vdd/2}
Rcm cms vcm 1k
Rip cms inp 1k
Rin cms inn 1k

* DUT AND LOADS
Xdut vdd 0 inp inn outp outn vcm iref clk trim0 trim1 trim2 spicla_sh
Clp outp 0 5p
Cln outn 0 5p
.ic v(xdut.cmfb)={0.3*vdd}

* The output common mode settles within 2 mV of its final value by the eighth sample,
* and the pedestal to within a few microvolts.
.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1a) v(xdut.p2)
* 500 ns step bound: the pedestal as with a 100 ns bound, within 0.1 uV
tran 10n 401u 0 500n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vin vout v(xdut.p1a) v(xdut.p2)
.endc
.end
