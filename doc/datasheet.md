# Spicla sample-and-hold: datasheet

Spicla is a fully differential flip-around sample-and-hold hard macro for SKY130 1.8 V devices.
It samples a 1.0 Vpp differential input at 20 kS/s and holds it on two 2 pF MIM capacitors for the
next stage, typically an 8-bit SAR converter, from 0.88 uA. Its OTA is a super class AB OTA whose
active load uses nested local feedback: res_high_po resistors to a common node around
cross-coupled positive-feedback devices (M5), whose ratio alpha = 0.1 x code is set by three static
trim pins. The OTA follows "Gain-Boosted Super Class AB OTAs Based on Nested Local Feedback"
(Beloso-Legarra et al., IEEE, 2021), sections II to IV, in its complementary form (NMOS input).

## Block diagram

```
 inp --> S1 (p1) --+-- CHp 2 pF --+-- sump --> OTA inn        outp --+--> load
                   |              +-- S1a (p1a) -- outp              |
                   +-- S2 (p2) ---------------- outp                 |
 inn --> S1 (p1) --+-- CHn 2 pF --+-- sumn --> OTA inp        outn --+--> load
                   |              +-- S1a (p1a) -- outn
                   +-- S2 (p2) ---------------- outn
 vcm --> switched-capacitor CMFB --> OTA cmfb
 iref --> bias --> OTA, CMFB        clk --> clock generator --> p1, p1a, p2 and complements
 trim0..2 --> OTA (M5 segments and matching output segments)
```

In the sample phase (clk high) each hold capacitor is charged to its input while the OTA, in unity
gain through S1a, stores its own offset on the capacitor's other plate. S1a opens first (p1a),
so the sampled charge is set at that edge and S1's charge is not stored. In the hold phase (clk
low) S2 flips each capacitor across the OTA, and the outputs settle to the sampled difference.
The macro is drawn whole: each block by its own layout script, the top level by one more, with a
LEF abstract and a Verilog blackbox for placement (lef/).

## Pins

| pin | type | level and limits |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V (VDD less VSS); 0.86 to 0.88 uA typical (codes 0 and 7) with the clock running, reference included |
| inp, inn | analog in | common mode vdd/2; differential -0.5 to +0.5 V (1.0 Vpp) |
| outp, outn | analog out | outp - outn = held input; each drives 5 pF; common mode within 30 mV of vcm at mid-scale at the end of the hold (see below) |
| vcm | analog in | vdd/2, from a source of 1 kOhm or less; two 125 fF CMFB capacitors are refreshed from it in each phase, and the start-up detector compares the outputs with it |
| iref | current in | 100 nA into the pin from a source tied to VDD; at 70 nA an untrimmed part (code 0) misses the settling and gain-error limits at ss_hot; 130 nA ran in the crossings and in the strongest case |
| clk | digital in | CMOS levels (VSS, VDD); 20 kHz; high = sample; 30 to 70% duty and edges up to 500 ns tested; may be held low or high for any length of time (see Start-up and restarts) |
| trim0, trim1, trim2 | digital in, static | at VSS or VDD; code = 4 trim2 + 2 trim1 + trim0 |

The output common mode is held to vcm by the switched-capacitor CMFB, but it moves with the held
value: it rises with the output swing and jumps early in each hold, because outp slews up faster
than outn slews down. Over the ramp and the full-scale steps at the trimmed code (trimmed bench,
out_cm_hold_end_mv and out_cm_sar_start_mv, in the run of the results table) it lies within
25 mV of vcm at the end of every hold at every corner (24.5 mV at ff_hot, code 7, 6.1 mV below
vcm at ss_cold), but 11 us after the input is sampled, when the SAR may start, it lies up to
38.9 mV above vcm at ff_hot and 30.6 mV at ss_hot, beyond 30 mV at those two corners. After a
restart it is further off for a few periods (Start-up and restarts).

The input source sees the hold capacitor, 2 pF per side, through S1 (20 kOhm at most) for the
whole sample phase. When sampling starts the capacitor's plate moves from the previous held
output to the input, so the source must absorb a kickback of up to 2 pF x 0.5 V = 1 pC per side
after a full-scale reversal and settle again well inside the 25 us sample phase. The benches
drive every input, vcm and clk through 1 kOhm.

## Operating conditions and corners

Supply 1.62 to 1.98 V, temperature 0 to 70 C, input and output common mode vdd/2, 5 pF per
output. The figures below are taken at the corners of the sign-off:

| corner | process | supply | temperature | poly and MIM | stands for |
|---|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical | trim and power conditions |
| ss_cold | slow | 1.62 V | 0 C | high | least headroom |
| ss_hot | slow | 1.62 V | 70 C | high | slowest settling |
| ff_hot | fast | 1.98 V | 70 C | low | most leakage, highest supply |
| fs_cold | fast n, slow p | 1.62 V | 0 C | high | a skewed process at the lowest supply and temperature |
| strongest case (loops bench, from ff_hot's run) | fast | 1.98 V | 0 C | high, 130 nA into iref | the strongest positive feedback (largest L, least margin): make strongest sweeps supply and temperature |

The corners' crossings (process against passives, supply against temperature, reference current,
clock duty and edges) were run once outside the sign-off; doc/design_review.rst lists them.

## Results

Every transistor figure in this table is from the whole S/H with each of the five blocks
extracted from its layout (Magic, wiring capacitance) and the top level's wiring from its
schematic. Model figures come from the real-number model (model/spicla_sh.sv) with parameters
fitted at the same corner from block runs of that S/H. Held errors are also given in LSB of an
8-bit SAR (1 LSB = 3.9 mV). The drawn macro's own figures, with the top level's wiring
extracted as well, follow under "Layout and integration".

<!-- BEGIN RESULTS: generated by spicla/datasheet.py from a sign-off run; edit the script, not the table -->
Figures of `signoff run signoff/spicla.toml`, finished 2026-12-25 22:49 UTC, over the corners tt, ss_cold, ss_hot, ff_hot, fs_cold. Typ is tt; the supply row is judged at tt alone.

| Parameter | Limit | Min | Typ | Max | Unit | From | Status |
|---|---|---|---|---|---|---|---|
| INL after trim | <= 0.3 | 0.01 | 0.01 | 0.01 (0.02 LSB) | % FS | transistors, extracted leaves | met |
| Gain error after trim | +/-0.5 | -0.02 | -0.01 | -0.01 (0.03 LSB) | % | transistors, extracted leaves | met |
| Gain error at code 0, untrimmed | printed | -0.05 | -0.03 | -0.03 | % | transistors, extracted leaves | printed |
| Full-scale hold step, settling to 0.1% FS | <= 20 | 7.5 | 8.6 | 10.2 | us | transistors, extracted leaves | met |
| Phase margin, differential loop, every code, hold and reset | >= 60 | 81.0 | 84.2 | 86.5 | deg | transistors, extracted leaves | met |
| Phase margin, CMFB loop, every code, hold and reset | >= 60 | 89.5 | 89.6 | 89.9 | deg | transistors, extracted leaves | met |
| Pedestal at mid-scale, code 0, 20 mismatch runs at tt: mean -3 sigma, mean, mean +3 sigma | +/-4 | > -0.1 | < 0.1 | 0.1 (0.02 LSB) | mV | transistors, extracted leaves | met |
| Supply current, clock running, reference included, tt | <= 3 | 0.85 | 0.86 | 0.86 | uA | transistors, extracted leaves | met |
| SNDR, 1.0 Vpp sine, 1024-point coherent record | >= 48 | 67.5 | 68.4 | 69.1 | dB | model, parameters from the extracted S/H | met |
| Model against transistors, held outputs over the ramp and steps | <= 1 | 0.09 | 0.10 | 0.12 | mV | model, parameters from the extracted S/H | met |
| Held error over the ramp and full-scale steps, code 5, tt | <= 9.5 | 0.2 | 0.2 | 0.2 (0.04 LSB) | mV | transistors, extracted leaves | met |
| Held error over the ramp and full-scale steps, after trim | <= 9.5 | 0.2 | 0.2 | 0.2 (0.05 LSB) | mV | transistors, extracted leaves | met |
| Start-up: supply ramp to the first valid sample | <= 20 | 1 | 1 | 1 | clock cycles | transistors, extracted leaves | met |
| Input-referred noise of a held sample | <= 150 | 124 | 135 | 147 | uV rms | estimate from .noise, extracted leaves | met (stretch) |
| SFDR, same record | >= 60 | 85.8 | 86.6 | 87.3 | dB | model, parameters from the extracted S/H | met (stretch) |
<!-- END RESULTS -->

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis: the
noise of the sampling configuration frozen on the hold capacitors when p1a opens, and that of the
hold configuration, each integrated from 1 kHz to 1 GHz, referred to the input and added in
power, at code 5. The OTA makes 74% of the sampling part (the switches the rest) and 99% of the
hold part at ff_hot. The estimate meets the stretch limit of
150 uV rms at every corner: 147.4 uV at ff_hot, 142.5 at ss_hot, 135.1 at tt. The OTA's own 2.45 pF
output capacitors narrow the noise bandwidth; the noise grows with the positive feedback's
strength, which is one reason R1 = R2 stop at 780k (doc/design-notes.md, "Half the power").

A held value also moves with an input that changes during the hold: 80 to 90 uV for a 0.8 V step, -79
to -81 dB of feedthrough over the corners (trimmed bench in the run of the results table).

## Power and margins at half the current

The OTA and the bias run at half the current of the first design (IB1 = IB2 = 50 nA; 1.52 uA
before). The own rows of that revision, from the run of the results table and the macro's
sign-off in the same CI run (started 2026-12-25 22:09 UTC, commit f84421d), every leaf
extracted and, for the macro rows, the top level's wiring too:

| figure | target | worst | where |
|---|---|---|---|
| supply current, clock running, reference included, whole macro extracted | <= 0.9 uA | 0.876 uA (0.858 at code 0) | tt, code 7 |
| hold step settling to 0.1% of FS | <= 12 us | 10.23 us | ss_hot |
| differential phase margin, every code, hold and reset | >= 65 deg | 81.0 deg | fs_cold |
| differential phase margin, strongest case, every code | >= 65 deg | 72.5 deg | code 7, hold |
| the same, six mismatch seeds, code 7 | >= 60 deg | 70.3 deg | strongest case |
| L at code 7, six mismatch seeds, mean + 3 sigma | <= 0.8 | 0.52 | strongest case |
| step overshoot, every code / six seeds at code 7 | <= 5% | 0.05% / 1.03% | fs_cold / strongest case |
| gain error after trim | within 0.1% | -0.025% | ss_hot |
| held error after trim | <= 2 mV | 0.20 mV | ss_hot |
| noise estimate | <= 150 uV rms | 147.4 uV rms | ff_hot |
| OTA open-loop gain, code 7 less code 0 | >= 3 dB | 1.85 dB (open) | tt |
| wiring on X and on Y / X to Y / X against Y | <= 40 fF / <= 5 fF / within 3% | 38.4 fF / 2.3 fF / 0.74% | macro extraction |

The strongest case is fast devices, high-resistance poly and high MIM capacitance and a 130 nA
reference, at 1.98 V and 0 C, where a sweep of supply and temperature (make strongest, run of
06:43 UTC on commit 4c98774, before the start-up detector changed) finds L largest (0.420 at code
7, against 0.385 to 0.416 at the other eight points) and the margin least (72.6 deg then, 72.5
deg in the run above). L at code 7 is 0.28 at tt.

Supply current by block at tt (codes 0 and 7):

| block | code 0 (uA) | code 7 (uA) | planned (uA) | from |
|---|---|---|---|---|
| OTA, quiescent in hold at mid-scale | 0.538 | 0.558 | 0.56 | ota_hold at tt, nominal devices, run of 22:55 UTC on commit f84421d |
| bias, 100 nA reference included | 0.151 | 0.151 | 0.18 | bias_mirror, macro sign-off |
| clock generator at 20 kHz | 0.068 | 0.068 | 0.08 | clk_timing, macro sign-off |
| switches, CMFB and the charge of the loads (the rest) | 0.101 | 0.099 | 0.08 | macro total less the above |
| whole macro | 0.858 | 0.876 | 0.90 | supply, macro sign-off |

M4 carries more than twice IB1 when the PPFB's half units (0.5/4) share the load with M3's 0.5/2
units, so the OTA's current rises with the code; the CMFB's M7 takes the difference (53 to 63 nA
instead of 50 nA over the codes at tt, ota_loops, run of 22:55 UTC on commit f84421d).

X and Y each carry 38 fF of drawn wiring; with the devices on them (M4's gates, M5's gates, the
resistor bodies, M1A's and M3's drains) the X/Y pole lies at 716 kHz at code 7 and 859 kHz at code
0 at tt (ota_loops, same run), an effective C_XY of about 200 fF with R_XY = R / (1 - L). Its time
constant R_XY C_XY (222 ns at code 7) is 0.12 of the closed loop's (1.9 us, from the crossover at
83.7 kHz in the loops bench of the results table's run),
against 0.1 planned; it takes about 7 of the 8 deg that the loop's margin lacks of 90 (82.3 deg at
code 7, tt), and the step overshoots by at most 0.05%.

## Timing of a conversion

| event | time from clk falling |
|---|---|
| input sampled (p1a falls) | 17 ns (ff_hot) to 40 ns (ss_cold) |
| hold phase starts (p2 rises) | 142 ns (ff_hot) to 278 ns (ss_hot) |
| held output within 0.1% of full scale, at the trimmed code | at most 10.2 us after the hold starts (ss_hot), 10.5 us after clk falls |
| hold phase ends (p2 falls) | 9 to 15 ns after clk rises |

The edges were read at VDD/2 from the clock generator's phases in the DC-hold records of the model
bench in the CI run started 2026-12-25 06:18 UTC (transistors, every leaf extracted; the clock
generator and the switches it drives have not changed since), against the midpoint of clk's 10 ns
edges at the source, which drives clk through 1 kOhm. The settling time is the hold_settling row
of the run of the results table.

The table holds at the code that the trim chooses. The SAR may start its conversion 11 us after
clk falls (5 us later than at the earlier 1.5 uA, whose outputs settled in 5.1 us), about 0.5 us
after the slowest corner settles, and must finish
before clk rises: about 14 us at 20 kS/s and a 50% duty cycle. The outputs return to vcm during
the sample phase, so the SAR must not load them then. The model's output agrees with the
transistors' within 0.29 to 0.70 mV 6 us after clk falls on full-scale reversals, while the
outputs are still settling (model_trajectory_agreement, run of the results table); at 11 us the
two agree within their held values (model_agreement, 0.09 to 0.12 mV).

## Start-up and restarts

A detector in the OTA compares the outputs with vcm. While both outputs lie below its release
level, about 0.16 V under vcm, it pulls them up through two NMOS followers and holds the CMFB node
at VSS, so that neither the class AB output devices nor the CMFB devices can keep them low. In
operation one output is always at vcm or above, so the detector stays off and draws only its
5 nA tail. Its release level lies 122 to 145 mV below the lowest output common mode in operation
(vdd/2 - 30 mV) on nominal devices, 0.647 V at fs_cold to 0.815 V at ff_hot (startup_trip, run
of 21:04 UTC on the design of commit f84421d), and at least 96.5 mV below it over ten mismatch
seeds at ss_hot, the corner of least margin (startup_release_mismatch, run of the results
table).

The supply may ramp with the clock running, and the clock may stop, low or high, for any length
of time with the supply up and start again at any time. From a 100 us supply ramp with every node
discharged the first valid sample comes in the first clock cycle at every corner (startup row,
run of the results table).

After a clock stop the macro sits in whatever state leakage leaves. The restart bench starts the
whole macro's extraction, code 0, from four such states and counts the periods to the first of
three valid holds in a row (held error within 9.5 mV; period 1 is the sample phase that the clock
begins with and its hold). With clk held high the state hangs on the CMFB node alone, which only
leakage sets, so it is started at both rails:

| state at the restart | sign-off corners, and 1.98 V and 1.62 V crossings | 21 crossings of process, supply and temperature; codes 0, 3, 7; 70 and 130 nA |
|---|---|---|
| clk held low: the hold's DC operating point | 1 | 1 (2 with the simulator's gmin at 1e-14, tt, 1.98 V) |
| clk held low, outputs and summing nodes at VSS | 1, 3 on fast devices at 1.62 V | 1, up to 3 with fast NMOS at 70 C or at 1.62 V |
| clk held high, CMFB node at VSS (outputs resting high) | 3, 4 on fast devices | 3, up to 4 with fast NMOS at 70 C or at 1.62 V |
| clk held high, CMFB node at VDD (outputs resting low) | 1, 3 on fast devices at 1.62 V | 1 to 3 |

The first column is the restart rows of `signoff run signoff/spicla_sh.toml` in the CI run started
2026-12-25 22:09 UTC (limit 5 periods), the second `make restarts` of 21:32 UTC on the design of
commit f84421d, with a 250 ns step bound and gmin at 1e-14 at tt and ss_hot, 1.98 V, as well. From
the hold's operating point the output common mode is within 30 mV of vcm from period 2. From the
other states the detector's cmfb clamp or the leakage leaves the CMFB's sense capacitors charged
for a common mode 0.3 to 0.97 V above vcm, which the switched-capacitor CMFB removes a third at a
time in each phase: the common mode is within 30 mV of vcm from period 5 to 7 (CI run above). A
system that converts in the first periods after a restart must accept that common mode.

## Trim

The gain error is set by the OTA's loop gain, which the positive-feedback ratio alpha raises with
the code. Each die is trimmed once at 1.8 V and 27 C and the code is kept at every condition. The
tester holds two DC inputs (-0.4 and +0.4 V differential) at each code 0 to 7 in ascending order,
reads the held outputs and the overshoot of a full-scale hold step, and writes them in a log:

```
code,input_v,held_v,overshoot_pct
0,-0.4,-0.39981,0.00
0,0.4,0.39980,0.00
...
```

`python3 -m spicla.trim LOG.csv` prints each code's gain error and overshoot and, as its last line,
`code = N`: the least |gain error| among the codes that overshoot less than 10%, ties to the
lower code. A garbled, missing, non-finite, repeated or out-of-order reading stops it with a
message and exit status 2, and a part on which no code is eligible exits 1; it chooses nothing in
either case. Untrimmed (code 0) the gain error is already inside the 0.5% limit at every corner
of the sign-off at 100 nA, so trim is needed only where the system's error budget is tighter than
that. An untrimmed part also settles later than the timing table gives, because its loop gain is
lower at code 0, so its SAR must start later; no code-0 settling time is given here.

Each held_v in the log is the mean of several holds of its input, taken on holds during which
the input stays: the first hold after the input changes is left out, because a held value moves
with an input that steps during its hold (feedthrough, above). The trim moves the gain error by
little, so a reading needs many holds against the noise of a single one (124 to 147 uV rms, noise
row). No gain error per code is given: at tt the trimmed bench's own reading at code 0 (-0.018%)
is 1.4 times smaller in magnitude than its untrimmed row under the same conditions (-0.025%, run
of the results table), and the cause has not been traced, so neither the per-code gain errors
nor the number of holds a reading needs are given.

The OTA's open-loop gain and the PPFB's loop gain L at each code on the extracted OTA at tt
(ota_loops, run of 22:55 UTC on commit f84421d):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| OTA open-loop gain (dB) | 68.3 | 68.6 | 68.9 | 69.2 | 69.4 | 69.7 | 69.9 | 70.2 |
| L = gm5 (R ∥ r_eq) | 0.00 | 0.06 | 0.11 | 0.15 | 0.19 | 0.22 | 0.25 | 0.28 |

The gain rises with the code, so the procedure takes a high code unless that code overshoots 10%.
In the run of the results table it chose code 6 at tt and on the slow process and code 7 on the
fast and fs processes. No code overshoots more than 0.05% there, so overshoot never excludes a
code. The trim's range is printed, not targeted; a finer choice needs more authority than the
phase margin of the strongest case allows (signoff/pending, trim_authority and
ota:spec:ota_gain_rise).

## Layout and integration

The macro measures 183.50 x 478.72 um (87,845 um2) within its LEF outline. The five blocks are
stacked, each drawn by its own script, inside two concentric met4 supply rings, and wired by the
top level in a channel along the right edge:

| block | cell | size (um) | drawn by |
|---|---|---|---|
| clock generator | spicla_clkgen | 125.9 x 67.8 | layout/clkgen.py |
| CMFB | spicla_cmfb | 83.1 x 44.0 | layout/cmfb.py |
| sampler | spicla_sampler | 115.6 x 108.8 | layout/sampler.py |
| OTA | spicla_ota | 149.1 x 174.4 | layout/ota.py |
| bias | spicla_bias | 93.4 x 30.3 | layout/bias.py |

The hold capacitors lie in two common-centroid rows of four units each inside a ring of dummy
units tied to VSS. Every cell of the GDS is named spicla_* so that it cannot collide with other
IP in a merged GDS.

### Pins

Positions are from the origin of the LEF outline, in um.

| pin | use | side | layer | x | y | gate area (um2) | diffusion area (um2) |
|---|---|---|---|---|---|---|---|
| VDD | power | ring (outside) | met4 | 1.0 to 3.0 and 174.90 to 182.50 | 1.0 to 3.0 and 475.68 to 477.68 | | |
| VSS | ground | ring (inside) | met4 | 4.0 to 6.0 and 159.65 to 174.40 | 4.0 to 6.0 and 472.68 to 474.68 | | |
| outp | analog out | right | met3 | 182.50 to 183.50 | 7.14 | 1.000 | 7.226 |
| outn | analog out | right | met3 | 182.50 to 183.50 | 8.50 | 1.000 | 7.226 |
| vcm | analog in | right | met3 | 182.50 to 183.50 | 9.86 | 1.000 | 2.016 |
| iref | analog in | right | met3 | 182.50 to 183.50 | 11.22 | 16.000 | 1.000 |
| inp | analog in | right | met3 | 182.50 to 183.50 | 12.58 | | 1.200 |
| inn | analog in | right | met3 | 182.50 to 183.50 | 13.94 | | 1.200 |
| trim0 | digital in | right | met3 | 182.50 to 183.50 | 24.14 | 0.126 | 0.4225 |
| trim1 | digital in | right | met3 | 182.50 to 183.50 | 25.50 | 0.126 | 0.4225 |
| trim2 | digital in | right | met3 | 182.50 to 183.50 | 26.86 | 0.126 | 0.4225 |
| clk | digital in | right | met3 | 182.50 to 183.50 | 28.22 | 3.360 | 0.4225 |

The signal pins are 0.3 um tall on met3 tracks (0.68 um pitch, half a pitch from the origin), two
tracks apart, with 10 um between the analog and the digital group. The outline is a whole number
of met3 tracks tall, so the pins stay on tracks in a mirrored placement. Each ring side is 2 um
wide; the right sides widen into planes over the channel, VSS over the analog buses and VDD over
the clocks. Every input that reaches only gates (clk, trim0 to trim2) has its own 0.42 um2 diode
to the substrate, and the LEF gives every signal pin the gate and diffusion area on its net.

lef/spicla_sh.lef obstructs li1 to met2 over the whole macro, met3 but for the signal pins, met4
but for the rings, and met5 over the blocks inside the inner ring, 4 um clear of it: the hold
capacitors' top plates (met4) are the summing nodes, so no route may pass over them, while a met5
strap of a power grid can cross the rings and the planes. lef/spicla_sh.v is the blackbox, its
supply ports under `ifdef USE_POWER_PINS`.

### In a digital flow

The macro was placed, powered and routed in the kit's stock OpenROAD flow with a small
SystemVerilog top (tests/cases/integration: the macro and a 3-bit trim register shifted in from a
pin), by the bench integration of `signoff run signoff/spicla_sh.toml`. An integrator needs:

- the stock power grid as it is: its global connections match VDD and VSS, and its macro grid
  connects the met4 rings to the met5 straps. The rings are closed, so straps can land on them
  from any side; the run placed the macro at R0 with its right edge on the core's, so that the
  straps reached it from the left only, and tried no other orientation;
- DONT_BUFFER_PORTS, and dont_touch on inp, inn, outp, outn, vcm and iref, or the flow puts
  digital buffers on the analog nets;
- no routing halo of its own: the run used 1 um of placement halo (MACRO_PLACE_HALO) and the
  stock grid's 2 um macro halo.

In that run (.ci/run in a clean clone, started 2026-12-25 22:09 UTC, commit f84421d) the flow took
219 s (the test top 547 um tall for the macro's 478.7 um); the grid dropped 34 met4 to met5 vias on
each supply pin, the router left 0 violations, the flow's antenna check
found 0, Magic's antenna check of the merged GDS found 0, no cell landed on an analog net, and
every net was routed.

### Checks

Every check below is from `signoff run signoff/spicla_sh.toml` in that run: Magic and KLayout DRC,
netgen LVS and Magic extraction of the five blocks and of the top, and the LEF against the layout
all pass; Magic's antenna check reports 0 violations on every block and on the macro, and the
LEF's antenna areas agree with those of Magic's LEF writer; these rows hold on the flat
extraction of the whole macro (top wiring included) and on each extracted block at the four
corners of the specification:

| figure | limit | worst | at |
|---|---|---|---|
| held error over the ramp and full-scale steps, code 5 (mV) | <= 9.5 | 0.29 | ff_hot |
| supply current, clock running, reference included (uA) | <= 3, and <= 0.9 (own) | 0.876 | tt |
| pedestal at mid-scale, code 0, nominal devices (mV) | +/-4 | 0.12 | ff_hot |
| skew between a phase and its complement, whole macro (ns) | <= 2 | 0.86 | ss_cold |
| wiring of sump against sumn, outp against outn (%) | <= 1 | 0.60, 0.35 | |
| output to summing node coupling, same side less across (fF) | <= 2 | 0.45 | |
| clock coupling to sump less to sumn (fF) | <= 0.5 | 0.13 | |
| wiring of the OTA's X and Y (fF); X against Y (%); X to Y (fF) | <= 40; <= 3; <= 5 | 38.1, 38.4; 0.74; 2.31 | |
| copies of the OTA's IB1 and IB2 sources (nA) | 45 to 55 | 49.6 to 51.3, 47.4 to 54.5 | ff_hot, ss_cold |
| bias block current, reference included (uA) | <= 0.18 | 0.151 | ff_hot |
| switch on-resistance S1, S1a, S2, CMFB output side (kOhm) | <= 50, 130, 300, 300 | 20.4, 59.0, 59.0, 59.1 | ss_cold |
| CMFB common-mode sense gain | 0.8 to 1.0 | 0.875 to 0.898 | ff_hot, ss_cold |
| CMFB shift with a full-scale differential output (mV) | +/-2 | -1.14 | ff_hot |
| clock non-overlap, both ways, and p1a lead (ns) | 20 to 200 | 60.5 to 129.2 | ff_hot, ss_hot |
| skew between a phase and its complement, clock generator alone (ns) | <= 2 | 0.81 | ss_cold |
| clock generator current (uA) | <= 0.25 | 0.085 | ff_hot |
| periods from a restart to the first of three valid holds, four starts, code 0 | <= 5 | 4 | ff_hot, and fast devices at 1.62 V |

The OTA alone (`signoff run signoff/ota.toml`, same run) gives at least 67.0 dB of open-loop
gain at codes 0 and 7 (ss_hot; limit 52 dB), and its gain rises 1.85 dB from code 0 to code 7 at
tt against the own row's 3 dB (open, signoff/pending).

![Macro layout](spicla_sh_layout.png)

![OTA layout](ota_layout.png)

## Plots

Made by benches/plot_datasheet.py (`make datasheet`) from the model bench at tt in the CI run of
2026-12-25 22:09 UTC, the same run as the results table.

![Held error over the ramp](held_error_tt.png)

![Full-scale hold step](step_tt.png)

![Model spectrum](spectrum_tt.png)
