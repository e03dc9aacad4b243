Spicla supply: average current of the vdd source with the clock running, full-scale input, codes 0 and 7
.include cells/spicla_sh.spice

* SUPPLY, REFERENCE, TRIM (all pins low for code 0, high for code 7)
* The reference current is drawn from the same vdd source, so the average counts it.
.param trimhigh=0
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Vt0 trim0 0 {trimhigh*vdd}
Vt1 trim1 0 {trimhigh*vdd}
Vt2 trim2 0 {trimhigh*vdd}

* CLOCK: high = sample, 20 kHz, 10 ns edges through 1 kOhm
Vck ck 0 pulse(0 {vdd} 0 10n 10n 24.99u 50u)
Rck ck clk 1k

* INPUT: -FS and +FS on alternate samples, changed mid-hold, so the output slews every hold
Vd vd 0 pulse(-0.5 0.5 37.5u 10n 10n 49.99u 100u)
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
.ic v(xdut.cmfb)={0.3*vdd}

* Six settling periods, then two whole periods (one of each input sign) from one rising
* clock edge to another. The average moves by under 1 nA after the sixth period.
.control
save vdd#branch
* 500 ns step bound: the average as with a 100 ns bound, within 0.1 nA
tran 10n 400u 0 500n
meas tran idd_code0 avg i(vdd) from=300u to=400u
let idd = -idd_code0 * 1e6
echo "code 0"
echo "idd_ua = $&idd"

alterparam trimhigh=1
reset
tran 10n 400u 0 500n
meas tran idd_code7 avg i(vdd) from=300u to=400u
let idd = -idd_code7 * 1e6
echo "code 7"
echo "idd_ua = $&idd"
.endc
.end
