Spicla OTA in hold: output common mode and OTA quiescent current, clock running, mid-scale, codes 7 and 0

* SUPPLY, REFERENCE, TRIM (code 7 first: strongest PPFB)
* The OTA has its own supply ammeter (current into vddo); the other blocks draw from vdd.
.param trimhigh=1
Vdd vdd 0 {vdd}
Vota vdd vddo 0
Iref vdd iref 100n
Vt0 t0 0 {trimhigh*vdd}
Vt1 t1 0 {trimhigh*vdd}
Vt2 t2 0 {trimhigh*vdd}

* CLOCK: high = sample, 20 kHz, 10 ns edges through 1 kOhm
Vck ck 0 pulse(0 {vdd} 0 10n 10n 24.99u 50u)
Rck ck clk 1k

* INPUT AT MID-SCALE
Vcms cms 0 {vdd/2}
Rcm cms vcm 1k
Rip cms inp 1k
Rin cms inn 1k

* THE S/H AS IN cells/spicla_sh.spice
Xbias vdd 0 iref vbn vbp vbcm spicla_bias
Xclk vdd 0 clk p1 p1b p1a p1ab p2 p2b spicla_clkgen
Xsh vdd 0 inp inn sump sumn outp outn p1 p1b p1a p1ab p2 p2b spicla_sampler
Xota vddo 0 sumn sump outp outn vbn vbp cmfb vcm t0 t1 t2 spicla_ota
Xcm vdd 0 outp outn vcm vbcm cmfb p1 p1b p2 p2b spicla_cmfb
Clp outp 0 5p
Cln outn 0 5p
.ic v(cmfb)=0.55 v(outp)={vdd/2} v(outn)={vdd/2}

* Six periods; the hold phase of the last runs 275 to 300 us. From these initial
* conditions the common mode settles by a factor of about 0.45 a period, so it is within
* 0.5 mV of its final value here, and the current from the first period on. The common
* mode is read 0.5 us before the hold ends, and one period earlier to show the drift.
.control
save v(outp) v(outn) v(vcm) vota#branch
* 500 ns step bound: common mode and current as with a 100 ns bound, within 0.1 mV and 1 nA
foreach code 7 0
  tran 10n 301u 0 500n
  let cm = (v(outp) + v(outn))/2 - v(vcm)
  meas tran cm_end find cm at=299.5u
  meas tran cm_before find cm at=249.5u
  meas tran iq avg i(vota) from=280u to=299.5u
  let out_cm_mv = cm_end*1000
  let drift_mv = (cm_end - cm_before)*1000
  let ota_iq_ua = iq*1e6
  echo "code $code"
  echo "out_cm_mv = $&out_cm_mv"
  echo "cm_drift_mv = $&drift_mv"
  echo "ota_iq_ua = $&ota_iq_ua"
  alterparam trimhigh=0
  reset
end
.endc
.end
