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

Figures of the sign-off run of 2026-12-24 08:06 UTC (`signoff run signoff/spicla.toml`, its spec
table and values.csv), worst case of each row at each corner. Every S/H row simulates the
**extracted OTA** (layout/ota.py, Magic extraction with wiring capacitance) with the other blocks
as schematics with their estimated wire loads; signoff prints "met on the schematic" for the deck
rows because the macro's top level is not drawn. The last column is the worst figure of the same
rows with the OTA's **schematic** (no wiring), from `make schematic` of 08:27 UTC. The four
specification corners are joined by an own corner, fs_cold (fs, 1.62 V, 0 C, high res and cap),
where the start-up detector's release level is highest. The trim chose code 7 at every corner
but tt, where code 6 won by 0.0002%.

The benches read a held voltage to about 0.1 mV (reltol 1e-4 of a 0.9 V node), so voltages are
given to 0.1 mV, INL and gain error to 0.01% of the 1.0 V full scale, and held errors also in LSB
of the 8-bit SAR that follows (1 LSB = 1.0 V / 256 = 3.9 mV).

| row | limit | tt | ss_cold | ss_hot | ff_hot | fs_cold | schematic, worst |
|---|---|---|---|---|---|---|---|
| INL after trim (% FS) | <= 0.3 | < 0.01 | < 0.01 | < 0.01 | < 0.01 | < 0.01 | < 0.01 |
| gain error after trim (%) | within +/-0.5 | -0.04 | -0.05 | -0.05 | -0.04 | -0.05 | -0.05 |
| gain error at code 0 (%) | printed | -0.05 | -0.05 | -0.06 | -0.05 | -0.05 | -0.06 |
| hold step settling to 0.1% FS (us) | <= 20 | 4.3 | 4.8 | 4.9 | 3.9 | 3.2 | 5.4 |
| differential loop phase margin, least (deg) | >= 60 | 81 | 80 | 80 | 81 | 78 | 84 |
| CMFB loop phase margin, least (deg) | >= 60 | 90 | 90 | 90 | 89 | 90 | 89 |
| held error after trim (mV / LSB) | <= 9.5 / 2.4 | 0.2 / 0.06 | 0.2 / 0.06 | 0.2 / 0.06 | 0.2 / 0.06 | 0.2 / 0.06 | 0.2 / 0.06 |
| held error, nominal code 5 (mV / LSB) | <= 9.5 / 2.4 | 0.2 / 0.06 | | | | | 0.2 / 0.06 |
| pedestal, mean -/+ 3 sigma of 20 runs (mV / LSB) | within +/-4 / 1.0 | within +/-0.1 / 0.03 | | | | | within +/-0.1 / 0.03 |
| supply current, codes 0 and 7 (uA) | <= 3.0 | 1.49 | | | | | 1.48 |
| start-up (clock cycles) | <= 20 | 1 | 1 | 1 | 1 | 1 | 1 |
| SNDR of the model (dB) | >= 48 | not built | | | | | |
| model agreement (mV) | <= 1 | not built | | | | | |
| input-referred noise (uV rms, stretch) | <= 150 | not built | | | | | |

Own rows of the configuration, same runs (extracted OTA; schematic worst in brackets):

| own row | limit | corner | worst, extracted (schematic) |
|---|---|---|---|
| step overshoot at each of the 8 codes (%) | <= 5 | all five | < 0.01 (< 0.01) |
| step overshoot at the trimmed code (%) | <= 5 | all five | < 0.01 (< 0.01) |
| PPFB loop gain L at code 7, 6 mismatch seeds | <= 0.8 | ss_cold | 0.25 (0.22) |
| differential phase margin at code 7, 6 seeds (deg) | >= 60 | ss_cold | 79 (82) |
| step overshoot at code 7, 6 seeds (%) | <= 5 | ss_cold | 0.03 (0.03) |
| supply current, 20 seeds (uA) | <= 3.0 | tt | 1.54 (1.56) |
| held error, nominal code, 10 seeds (mV / LSB) | <= 9.5 | tt | 0.3 / 0.07 (0.3 / 0.07) |
| output common mode in hold, codes 0 and 7, 10 seeds (mV from vcm) | within +/-30 | ss_cold | -21 (-13) |
| OTA current in hold, codes 0 and 7, 10 seeds (uA) | <= 2.4 | ss_cold | 1.09 (1.14) |
| start-up detector release margin, 10 seeds (mV) | >= 50 | fs_cold | 200 (195) |

The INL row is defined on the extracted OTA and is met there. The drawn OTA
(doc/ota_layout.png) measures 137.7 x 121.8 um = 16,770 um2; `signoff run signoff/ota.toml`
(2026-12-24 08:43 UTC) passes Magic and KLayout DRC, netgen LVS and extraction (1,320 fF of wiring
in all), and its own row on the OTA alone, open-loop gain at codes 0 and 7 at least 52 dB, gives
66.0 dB at worst (ss_hot). Wiring at X and Y is 133 and 148 fF; against it R1 = R2 went from 350k
to 250k (doc/design-notes.md). doc/design_review.rst traces each review finding, the crossings and
the mismatch rows to their runs.

![Function bench at tt](doc/function_tt.png)

The plot is made by benches/plot_function.py from the function bench's record (`make plots`, the
whole S/H at tt, code 5, extracted OTA). The model rows and the noise row have no bench yet;
signoff/pending lists them with everything else that is open.

![OTA layout](doc/ota_layout.png)

## Use

```
make sim     # the whole S/H at typical: ramp and full-scale reversals, held samples, figures, build/sim/*.png
make test    # OTA layout, unit tests, signoff run of signoff/spicla.toml and signoff/ota.toml, open items
```

Both make their own Python environment (build/venv) on first use. `make layout` draws the OTA
into build/layout/ota.gds, `make plots` remakes the two pictures in doc/, `make sizing`
regenerates the gm/ID tables and prints the sizing sheets, `make blocks` runs the block benches
(OTA window on the schematic, OTA loops, switch Ron, clock timing) at every corner, `make
crossings` runs them with the function bench where the ranges cross and the corners do not reach,
and `make schematic` runs the S/H rows with the OTA's schematic for comparison.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). It runs
the benches at the specification's corners and with fixed-seed mismatch, holds each figure to the
locked limits in signoff/spicla.limits.toml and signoff/ota.limits.toml, checks the drawn OTA
(DRC, LVS, extraction), and plants the faults listed in signoff/spicla.toml and signoff/ota.toml.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list (signoff/pending), which `make test` prints.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file: bias, ota, cmfb, sampler, clkgen, and the top spicla_sh (wiring only) |
| benches/ | one bench a specification row; benches/blocks/ the block benches |
| sizing/ | gm/ID table generator and the sizing sheets of each block |
| spicla/ | measurements, the trim procedure, S/H record and loop-gain helpers (tested in tests/) |
| layout/ | the OTA's gdstk script (ota.py) and the layout picture script (plot.py) |
| signoff/ | configurations (spicla.toml, ota.toml), locked limits, pending list |
| doc/ | review table, design notes, plots |
| tests/ | pytest tests, test inputs (tests/cases), planted faults (tests/faults) |

The Python packages come from PyPI (numpy, pytest, matplotlib, gdstk); `.ci/run` installs them in
a virtual environment inside the checkout.
