Spicla startup: supply ramp from a discharged circuit, clock and ramp input running, nominal code 5
.include cells/spicla_sh.spice

* SUPPLY RAMP, REFERENCE, TRIM (code 5)
* The reference stands for a PMOS mirror's output: 100 nA once it has 0.1 V of
* headroom, so the pin never rises above the ramping supply.
Vdd vdd 0 pwl(0 0 100u {vdd})
Biref vdd iref i='100n * min(max((V(vdd) - V(iref)) / 0.1, 0), 1)'
Vt0 trim0 vdd 0
Vt1 trim1 0 0
Vt2 trim2 vdd 0

* CLOCK: high = sample, 20 kHz, 10 ns edges, scaled with the supply, through 1 kOhm
Vcku cku 0 pulse(0 1 0 10n 10n 24.99u 50u)
Bck ck 0 v='V(vdd) * V(cku)'
Rck ck clk 1k

* INPUT: the 16-step ramp of the function bench, repeating every 16 samples
* Levels change mid-hold. The inputs and vcm scale with the supply and reach
* vdd/2 +/- vd/2 once it has settled.
Vd vd 0 pwl(
+ 0u -0.5 37.5u -0.5 37.51u -0.433333 87.5u -0.433333
+ 87.51u -0.366667 137.5u -0.366667 137.51u -0.3 187.5u -0.3
+ 187.51u -0.233333 237.5u -0.233333 237.51u -0.166667 287.5u -0.166667
+ 287.51u -0.1 337.5u -0.1 337.51u -0.033333 387.5u -0.033333
+ 387.51u 0.033333 437.5u 0.033333 437.51u 0.1 487.5u 0.1
+ 487.51u 0.166667 537.5u 0.166667 537.51u 0.233333 587.5u 0.233333
+ 587.51u 0.3 637.5u 0.3 637.51u 0.366667 687.5u 0.366667
+ 687.51u 0.433333 737.5u 0.433333 737.51u 0.5 787.5u 0.5
+ 787.51u -0.5 800u -0.5 ) r=0
Bcm cms 0 v='V(vdd) / 2'
Bip ips 0 v='V(vdd) * (0.5 + V(vd) / (2 * {vdd}))'
Bin ins 0 v='V(vdd) * (0.5 - V(vd) / (2 * {vdd}))'
Rcm cms vcm 1k
Rip ips inp 1k
Rin ins inn 1k

* DUT AND LOADS
Xdut vdd 0 inp inn outp outn vcm iref clk trim0 trim1 trim2 spicla_sh
Clp outp 0 5p
Cln outn 0 5p

* No .ic: uic starts every node at 0 V. The record runs 30 clock periods past the ramp.
.control
save v(vdd) v(inp) v(inn) v(outp) v(outn) v(xdut.p1a) v(xdut.p2)
* 500 ns step bound: the same valid cycle as with a 100 ns bound
tran 10n 1601u 0 500n uic
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vin vout v(xdut.p1a) v(xdut.p2) v(vdd)
.endc
.end
