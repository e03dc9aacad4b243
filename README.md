# Spicla

Spicla is a fully differential sample-and-hold hard macro for SKY130: 20 kS/s, 1.0 Vpp
differential, under 3 uA from a 1.62 to 1.98 V supply, 0 to 70 C. It is the switched-capacitor
front end of a micropower ADC. Its OTA is a super class AB OTA whose PMOS active load uses nested
local feedback: res_high_po resistors to a common node (LCMFB) around cross-coupled positive
feedback devices M5, whose ratio alpha = 0.1 x code is a 3-bit static trim. The OTA follows
"Gain-Boosted Super Class AB OTAs Based on Nested Local Feedback" (Beloso-Legarra et al., IEEE,
2021), sections II to IV, in its complementary form: an FVF adaptively biased weak-inversion NMOS
input pair with common-drain level shifters.

Every block is hand-written SPICE on the kit's devices, sized from gm/ID tables that the project
generates in ngspice.

## Block diagram

```
 inp --1k--> S1 (p1) --+-- CHp 2 pF --+-- sump ----> OTA inn      outp ---+--> 5 pF
                       |              +-- S1a (p1a) -- outp               |
                       +-- S2 (p2) ------------------ outp                |
 inn --1k--> S1 (p1) --+-- CHn 2 pF --+-- sumn ----> OTA inp      outn ---+--> 5 pF
                       |              +-- S1a (p1a) -- outn
                       +-- S2 (p2) ------------------ outn
                                          OTA: trim0..2, cmfb, vbn, vbp
 vcm ----> SC CMFB (C4 sense, C3 refresh) --> cmfb      iref 100 nA --> bias --> vbn vbp vbcm
 clk 20 kHz --> clock generator --> p1 p1b p1a p1ab p2 p2b (p1a falls first)
```

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, common mode vdd/2 |
| outp, outn | out | held output, outp = +(inp - inn) sampled |
| vcm | in | output common-mode reference, vdd/2 |
| iref | in | 100 nA into the pin from a source tied to vdd |
| clk | in | 20 kHz; high samples, low holds |
| trim0, trim1, trim2 | in, static | code = 4 trim2 + 2 trim1 + trim0; code 0 is untrimmed |

## Results

Figures of the sign-off run of 2026-12-24 03:59 UTC (`signoff run signoff/spicla.toml`, its
spec table and values.csv), worst case of each row at each corner. Every figure comes from the
schematic netlists at the named corner: the OTA layout is not drawn yet. The trim chose code 7 at
every corner. The loops bench breaks both loops at all 8 codes, in hold at mid-scale and at
both ends of the range and in reset.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| INL after trim (% FS) | <= 0.3 | 0.0001795 | 0.0001701 | 0.0002469 | 0.0001416 |
| gain error after trim (%) | within +/-0.5 | -0.03164 | -0.03504 | -0.03501 | -0.03103 |
| gain error at code 0 (%) | printed | -0.03952 | -0.04308 | -0.04359 | -0.0383 |
| hold step settling to 0.1% FS (us) | <= 20 | 2.841 | 3.351 | 3.21 | 2.845 |
| differential loop phase margin, least (deg) | >= 60 | 81.94 | 80.36 | 81.37 | 82.52 |
| CMFB loop phase margin, least (deg) | >= 60 | 89.38 | 89.47 | 89.44 | 89.23 |
| pedestal, mean -/+ 3 sigma of 20 runs (mV) | within +/-4 | -0.03097 / 0.03189 |  |  |  |
| supply current, codes 0 / 7 (uA) | <= 3.0 | 1.481 / 1.486 |  |  |  |
| held error, nominal code 5 (mV) | <= 9.5 | 0.1681 |  |  |  |
| held error after trim (mV) | <= 9.5 | 0.16 | 0.1768 | 0.1775 | 0.1567 |
| start-up (clock cycles) | <= 20 | 1 | 1 | 1 | 1 |
| SNDR of the model (dB) | >= 48 | not built | | | |
| model agreement (mV) | <= 1 | not built | | | |
| input-referred noise (uV rms, stretch) | <= 150 | not built | | | |

The configuration adds three rows of its own at ss_cold, where the positive feedback is strongest:
six fixed mismatch seeds at code 7 gave a PPFB loop gain L of 0.23 to 0.30 (limit 0.8), a least
differential phase margin of 78.6 deg (limit 60) and at most 0.06% step overshoot (limit 5%), in
the loops bench of the same run. doc/design_review.rst traces each review finding to its bench.

![Function bench at tt](doc/function_tt.png)

The plot is made by benches/plot_function.py from the function bench's record of that run (the
whole S/H at tt, code 5). The model rows and the noise row have no bench yet; signoff/pending lists them with everything
else that is open.

## Use

```
make sim     # the whole S/H at typical: ramp and full-scale reversals, held samples, figures, build/sim/*.png
make test    # unit tests, then signoff run signoff/spicla.toml, then the open items
```

`make sizing` regenerates the gm/ID tables and prints the sizing sheets, and `make blocks` runs the
block benches (OTA window, OTA loops, switch Ron, clock timing) at every corner.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). It runs
the benches at the specification's corners and with fixed-seed mismatch, holds each figure to the
locked limits in signoff/spicla.limits.toml, and plants the faults listed in signoff/spicla.toml.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list (signoff/pending), which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file: bias, ota, cmfb, sampler, clkgen, and the top spicla_sh (wiring only) |
| benches/ | one bench a specification row; benches/blocks/ the block benches |
| sizing/ | gm/ID table generator and the sizing sheets of each block |
| spicla/ | measurements, the trim procedure, S/H record and loop-gain helpers (tested in tests/) |
| signoff/ | configuration, locked limits, pending list |
| doc/ | review table, design notes, plots |
| tests/ | pytest tests, test inputs (tests/cases), planted faults (tests/faults) |

The Python packages come from PyPI (numpy, pytest, matplotlib, gdstk); `.ci/run` installs them in
a virtual environment inside the checkout.
