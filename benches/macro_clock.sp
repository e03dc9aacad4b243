Spicla clock phases on the whole macro: skew between each phase and its complement, as wired
.include cells/spicla_sh.spice

* SUPPLY, REFERENCE, TRIM (code 0)
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0

* CLOCK: rises at 5 us, falls at 30 us, rises again at 55 us; 10 ns edges through 1 kOhm
Vck ck 0 pulse(0 {vdd} 5u 10n 10n 24.99u 50u)
Rck ck clk 1k

* INPUT AT MID-SCALE, EACH THROUGH 1 kOhm; 5 pF PER OUTPUT
Vcms cms 0 {vdd/2}
Rcm cms vcm 1k
Rip cms inp 1k
Rin cms inn 1k
Xdut vdd 0 inp inn outp outn vcm iref clk trim0 trim1 trim2 spicla_sh
Clp outp 0 5p
Cln outn 0 5p
Vhalf half 0 {vdd/2}
.ic v(xdut.cmfb)={0.3*vdd}

.control
save v(xdut.p1) v(xdut.p1b) v(xdut.p1a) v(xdut.p1ab) v(xdut.p2) v(xdut.p2b) v(half)
* edges resolved by the step control (trtol=1); 10 ns bound between them
option trtol=1
tran 0.2n 56u 0 10n
* clk falls at 30 us (sample ends), rises at 55 us (hold ends)
meas tran t_p1a_f when v(xdut.p1a)=v(half) fall=1 td=29u
meas tran t_p1ab_r when v(xdut.p1ab)=v(half) rise=1 td=29u
meas tran t_p1_f when v(xdut.p1)=v(half) fall=1 td=29u
meas tran t_p1b_r when v(xdut.p1b)=v(half) rise=1 td=29u
meas tran t_p2_r when v(xdut.p2)=v(half) rise=1 td=29u
meas tran t_p2b_f when v(xdut.p2b)=v(half) fall=1 td=29u
meas tran t_p2_f when v(xdut.p2)=v(half) fall=1 td=54u
meas tran t_p2b_r when v(xdut.p2b)=v(half) rise=1 td=54u
meas tran t_p1_r when v(xdut.p1)=v(half) rise=1 td=54u
meas tran t_p1b_f when v(xdut.p1b)=v(half) fall=1 td=54u
meas tran t_p1a_r when v(xdut.p1a)=v(half) rise=1 td=54u
meas tran t_p1ab_f when v(xdut.p1ab)=v(half) fall=1 td=54u
define larger(xx, yy) (xx + yy + abs(xx - yy))/2
let sk_p1 = larger(abs(t_p1b_r - t_p1_f), abs(t_p1b_f - t_p1_r))*1e9
let sk_p1a = larger(abs(t_p1ab_r - t_p1a_f), abs(t_p1ab_f - t_p1a_r))*1e9
let sk_p2 = larger(abs(t_p2b_f - t_p2_r), abs(t_p2b_r - t_p2_f))*1e9
let skew_ns = larger(larger(sk_p1, sk_p1a), sk_p2)
echo "p1 against p1b: $&sk_p1 ns, p1a against p1ab: $&sk_p1a ns, p2 against p2b: $&sk_p2 ns"
echo "skew_ns = $&skew_ns"
.endc
.end
