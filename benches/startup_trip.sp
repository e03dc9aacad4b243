Spicla start-up detector: trip of each sense device, release level of both, margins to the outputs in operation

* SUPPLY, REFERENCE, INPUTS AT VCM, CODE 7
Vdd vdd 0 {vdd}
Iref vdd iref 100n
Xbias vdd 0 iref vbn vbp vbcm spicla_bias
Vcm vcm 0 {vdd/2}

* OUTPUTS FORCED
* One OTA for all three sweeps, so that each mismatch sample is one die. outn follows
* sn plus gain times outp: gain 0 sweeps each output alone with the other at 0 V,
* gain 1 moves both outputs together.
Vsp outp 0 0
Vsn sn 0 0
Eon outn sn outp 0 0
Xdut vdd 0 vcm vcm outp outn vbn vbp vbcm vcm vdd vdd vdd spicla_ota

* The followers and the cmfb clamp are on while gbi is high; the trip is gbi crossing
* vdd/2. The detector fires only with both outputs low, so its margin is taken from the
* lowest output common mode, vdd/2 - 30 mV. Each output alone trips higher, since one
* sense device carries the whole tail there.
.control
save v(xdut.gbi) v(vcm)
dc vsp 0 1.0 2m
meas dc trip_p when v(xdut.gbi)=v(vcm) fall=1
set trip_p = "$&trip_p"
alter vsp dc = 0
dc vsn 0 1.0 2m
meas dc trip_n when v(xdut.gbi)=v(vcm) fall=1
set trip_n = "$&trip_n"
alter vsn dc = 0
alter eon gain = 1
dc vsp 0 1.0 2m
meas dc release when v(xdut.gbi)=v(vcm) fall=1
let half = vecmax(v(vcm))
let release_margin = (half - 0.03 - release)*1000
echo "trip_p_v = $trip_p"
echo "trip_n_v = $trip_n"
echo "release_v = $&release"
echo "release_margin_mv = $&release_margin"
.endc
.end
