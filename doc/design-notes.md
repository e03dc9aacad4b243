# Design notes

Each entry is a failure met while designing, with its cause and the fix that went in. Figures come
from the schematic netlists unless an entry says otherwise.

## OTA

- **Input window closed with a PMOS input.** The paper's PMOS-input FVF needs VSG1C + VSG1D between
  about 1.2 V (ff_hot, lower edge) and 1.5 V (ss_cold, node C above the IB1 sink). The kit's pfet
  VSG spreads too far between those corners for any pair of flavours to fit. We moved to the
  complementary version (NMOS lvt input pair, PMOS load): nfet_01v8 VGS moves only about 0.1 V
  from ss_cold to ff_hot. The window bench (ota_window) now shows -0.35 V to +0.45 V at ss_cold.
- **Output common mode 35 mV low at ss_cold.** Mirrors with unequal finger widths (W = 1 against
  W = 2) were off by up to 8% from the narrow-width shift of the models, and M7 had to make up the
  difference. Every mirror now uses the same finger width, and M7 carries half of the PMOS output
  current, so a current error moves the common mode less. Error now within 21 mV at every corner.
- **Open-loop gain only 48 to 50 dB.** The simple output stage (M4 against M6 and M7) gave too
  little output resistance for A beta >= 330 with margin. We added weak-inversion cascodes on both
  output branches, biased from two 50 nA diodes inside the OTA. Gain is now 68 to 70 dB.
- **FVF loops at 55 degrees and only 2.6 times the main crossover.** The level shifter's source
  and node A were loaded by large gates (M1C at 4/4, M1A and M1B at 40/1). We shortened M1C, M6
  and the input devices at the same W/L and cut the compensation capacitor to 100 fF. The FVF
  loops now cross at about 2 MHz with 67 to 69 degrees, 9 to 13 times the main crossover.
- **Full-scale hold step overshot by 29% (code 0) to 46% (code 7).** The FVF pair's current is
  unbounded, the LCMFB resistors turn it into a large swing at X and Y, and M4 answers
  quadratically. The boost outlasts the slew, and the PPFB holds the imbalance longer. Shorter load
  devices and smaller R reduced it but cost gain. A 200 kOhm source resistor on each input device
  (and on each FVF device, so M1A keeps IB1) limits the peak current to a few uA. Overshoot is now
  below 0.1% at every code at tt and settling stays under 5 us.
- **Dead state at power-up.** The loops bench's first operating point sat with both outputs at
  0 V. In reset the inputs follow the outputs below the window, both FVFs turn off, node D rises and
  M6 holds the outputs down. The NMOS CMFB devices can only let go, not pull up. We added a
  detector (two nfets on the outputs against a 10 nA source) that turns on two PMOS pull-ups while
  both outputs are below about 0.55 V. In operation one output is always at vcm or above.

## OTA layout

Figures in this part are from the extracted OTA (Magic, wiring capacitance) in the S/H benches. A net's wiring
capacitance is the sum of its capacitors in build/extracted/ota.spice (`signoff extract
signoff/spicla.toml ota`) for the drawing of that entry; loop figures are from `signoff sim ...
ota_loops` on the same drawing.

- **Poly contact too near p+ diffusion.** The first drawing put each gate contact 0.17 um above
  the diffusion; Magic flagged licon.9 and psdm.5a on every PMOS. The gate contact now sits
  0.235 um above the diffusion on both device types.
- **Wiring capacitance at X and Y of 188 and 198 fF.** Every net that spanned channels ran on its
  channel's track to a met2 spine at the block's right edge, so X and Y (on five channels) and
  the FVF nodes crossed the whole 150 um width. The FVF loop fell to 57.8 deg at tt (66.9 on the
  schematic). Inner nets now rise on a met3 spine placed among their own pins, clear of every
  met2 landing and 1.5 um from the MIMs; only the ports keep spines at the edge. X and Y fell to
  127 and 142 fF, the FVF nodes D and A from about 57 to 23 and 13 fF, and the FVF loop came
  back to 62.5 deg (tt) and 61.0 deg (ff_hot).
- **X and Y unequal.** Y sat between X and P1 in each channel and took 25 fF from each. The
  tracks of X, P1, P2 and Y are now the lowest in every channel in that order, so X and Y never
  neighbour each other there, and each pair's second spine is placed beside the first's. A 10%
  difference remains from the neighbours each track has in its own row.
- **Step overshoot of 4 to 9% at code 7 on the extracted OTA.** With 133 and 148 fF of wiring at
  X and Y (the plan allowed 75 fF), a full-scale hold step at code 7 overshot 3.9% at tt and
  8.9% at fs, 1.62 V, 0 C, against the 5% budget; the schematic gave 0.0%. Deleting only the
  capacitances that touch X and Y from the extracted netlist brought it back to 0.0%, and halving
  them to 0.5%: after the class AB boost, X and Y recover with R/(1 - L) C_XY, which then outlasts
  the closed-loop settling. (These figures are from the trim-search deck of benches/trimmed.py run
  at code 7 on copies of the extracted netlist with those capacitances edited, on 2026-12-24; the
  copies and the script that ran them were throwaway and are not kept. The 3.9% is also what
  `signoff sim signoff/spicla.toml trimmed --corner tt` printed for code 7 that day.) The layout had been compacted already (entries above), so R1 = R2
  went from 350k to 250k: L at code 7 falls from 0.29 to 0.21 and R/(1 - L) by 30%. The step now
  overshoots under 0.01% at every code and corner, fs cold included (sign-off run of 08:06 UTC),
  and still 0.0% at fs cold with the X/Y wiring scaled by 1.5 (throwaway copy, as above). Open-loop gain falls by about 2 dB, to 66.7 to 67.9 dB at tt
  (A beta >= 330 needs 51.8 dB); the FVF crossover is now 9.7 to 12 times the OTA's (was 6.9).
  Two own rows now hold the 5% budget at every code and corner (step_overshoot_codes,
  step_overshoot_trimmed).
- **FVF loops thinner than on the schematic.** The level shifter's output D and node A carry
  18 and 15 fF of wiring, and the FVF margin is 63.2 deg at tt and 61.8 deg at ff_hot (65 to 69 on
  the schematic), above the 60 deg budget. Putting the FVF pairs, the input quad and the level
  shifters at the left of their row, under the degeneration resistors, took D from 23 to 18 fF and
  the margin up by 0.8 deg. Moving the IB1 sources next to node C's other devices lowered C's
  wiring but raised the FVF crossover and cost 1.5 deg, so they stay in the top PMOS row, where
  C's wiring adds to the 100 fF compensation capacitor.

The entries below are from the wiring bench (`signoff sim signoff/spicla_sh.toml wiring`) on the
whole macro's extraction of each drawing, 2026-12-25 between 04:20 and 05:50 UTC, and name their
own runs where they differ; X, Y and Z are xota_x1, xota_x2 and xota_z there.

- **X and Y at 137.6 and 152.5 fF on the shared row routing.** Each finger had its own gate pin,
  stub and channel track, and the rows interleaved X's devices with Y's, so both nets crossed the
  whole OTA on tracks beside P1, P2 and each other. Test cells drawn with the row primitives and
  extracted by Magic (throwaway, 2026-12-25 about 04:00 UTC) put a 0.5/2 finger's gate at 0.70 fF
  before any track (poly strap, contact, pin) and at 1.3 to 1.6 fF in a routed channel; X has 41
  gate fingers (M4 and M5) and 19 drains on today's sizes. The OTA now draws everything on X
  left of one axis and Y's mirror image right of it, each M3, M5 and M4 half is one gate bus (a
  poly bar of the least width joining the fingers' straps, one contact), and layout/ota.py routes
  X, Y and Z on met3 trunks beside and on the axis.
- **X and Y 3.3% apart on the first own routes.** That drawing gave X and Y 59.3 and 57.3 fF:
  the trim nets' spines, which the row module places near their middle pin, stood 1.5 um beside
  X's trunk (2.1 fF on X, 0.2 fF on Y), and the gates kept their full straps. Other nets' spines
  now keep out of the trunks' sidewall halo (Magic's 8 um), and the bars and the straps they join
  are 0.15 um of poly: 52.4 and 51.3 fF, 2.1% apart.
- **Summing nodes 1.0% apart with the mirrored input quad.** With each side's M1A and M1B (one
  input) on that side, inp's track to its port spine at the right edge ran about 11 um further
  than inn's: sump and sumn 162.96 and 164.61 fF on the macro, against the 1% row. Now X's side
  holds M1A of X with M1B of Y's side between its halves, the pair that ends on the same node A
  through equal resistors and so sets M1A's current (common centroid), and Y's side its mirror
  image: each input has gates on both sides, and the summing nodes are 0.24% apart.
- **P1 and P2 at 39.0 and 55.2 fF.** P2's spine was still paired beside P1's, so P2 crossed to
  X's side, with a trim track beside it. The cascodes and the IB1 sources are now mirrored under
  the M4 halves that feed them, the MIMs on the side of their node C, the degeneration resistors
  split into two mirrored arrays, and P1 and P2 each have a clear track on both sides: 35.8 and
  41.2 fF; the rest is the trim nets' spines, which stand beside P2's (open).
- **X and Y above 40 fF on today's sizes.** After the entries above, X and Y carry 51.5 and
  51.2 fF, 0.62% apart, with 2.1 fF between them (run of 05:18 UTC). Cut apart and extracted
  piece by piece, X's 51.5 fF are 24 fF of M4 gate bars (34 fingers, 0.7 fF each), 10 fF on M5
  (7 drains and the 7-finger bar of the other side), 7 fF on M3's 10 drains with their track,
  3.5 fF on M1A's two 10 um drains, 6 fF of trunk and 0.9 fF at R1's end. Trunks 1.0, 2.0, 2.5
  and 3.5 um from the axis changed X by under 0.7 fF, and a gate bar below the diffusion, which
  no source or drain crosses, faced the tap instead (38.71 against 38.68 fF on the trial netlist
  below). The floor is the unit finger's own poly: on a trial netlist with the revision's halved
  widths (M3 5 and M4 10 + 1 + 2 + 4 units of 0.5/2, M5 units of 0.5/4, M1A and M1B W = 10,
  resistors doubled; `signoff extract` of the OTA alone, 2026-12-25 about 05:10 UTC, the netlist
  a throwaway copy) the same script gives 37.8 and 38.2 fF, 1.1% apart, 2.3 fF between them.
  With the sizes of the revision in cells/ (entries below) the rows are met.
- **Outputs 1.18% apart with the output load capacitors side by side.** The revision's two
  2.45 pF MIMs (35 um square), drawn one beside the other at the end of the passive row, left outn's
  top plate 37 um nearer the port spines than outp's: outp and outn 319.35 and 315.62 fF on the
  macro (wiring bench on that drawing, 2026-12-25 05:39 UTC), against the 1%
  row. They now have a row of their own at the port spines, X's side's drawn mirrored so that both
  top plates come out side by side, and the PMOS and NMOS cascodes are interleaved on the axis:
  0.53%. The taller OTA then stopped the integration bench's grid (PDN-0179: an unrepairable
  channel 7.5 um tall above the macro); its top grew from 500 to 547 um tall, 16 um above the
  macro as before. A top of 560 um gave one Magic antenna violation on a trim register flop's
  met2 (ratio 2784.94 against 2783.32), its routes from the far edge being longer.
- **FVF nodes A and D unequal on the two sides.** With the shunts and level shifters still left in
  their row and the degeneration resistors split into mirrored arrays, A took 22.5 and 11.9 fF; with
  the shunts mirrored but the IB2 sinks left, D took 37.7 and 11.8 fF, and outp and outn 1.09%
  apart. Each side's IB2 sink, shunt, level shifter and M6 now lie under its own degeneration array,
  mirror images, with M7 and the NMOS cascodes interleaved between them, and those rows order their
  channels in pairs, the outputs side by side between clear tracks: A 8.0 and 8.0 fF, D 10.4 and
  10.7 fF, outp and outn 0.32% apart. Placing the degeneration nodes' spines each near its own
  pins, not beside its partner's, brought the summing nodes to 0.91% apart (0.61% paired), so they
  stay paired.
- **X and Y on the revision's sizes.** With M3 5 and M4 10 + 1 + 2 + 4 units of 0.5/2, M5 in
  units of 0.5/4, R1 = R2 = 813 um and the output load capacitors, X and Y carry 37.82 and
  38.39 fF, 1.5% apart, 2.31 fF between them, and Z 18.95 fF (run of 05:49 UTC), against 96.5 and
  98.8 fF with the shared routes on the same sizes (05:39 UTC). The OTA loops bench at tt
  (`signoff sim signoff/spicla.toml ota_loops --corner tt`, 05:59 UTC, every leaf extracted) puts
  the X/Y pole at 726 to 874 kHz over the codes, against 517 to 649 kHz on the shared routes
  (06:00 UTC), and the FVF loops' margin at 66.9 deg against 64.1.

## Macro layout

Every leaf is drawn by its own script in layout/ on the shared row placer and channel router
(layout/rows.py), and layout/spicla_sh.py places the five leaves by reference and wires them.
Wiring figures in this part are sums of the capacitors in the flat extraction of the macro
(`signoff extract signoff/spicla_sh.toml spicla_sh`) for the drawing of that entry; the wiring
bench (benches/wiring.py) prints the same sums in the sign-off.

- **Leaf ports wired by their own names.** The first top drawing connected each leaf's port
  spine to the bus of the same name. The OTA's inp and inn are the summing nodes (sumn, sump) in
  the S/H, so they landed on the macro's inputs. netgen found it at once ("port inp also has 2
  nfet_01v8_lvt gate"). The top script now reads cells/spicla_sh.spice and takes each leaf port's
  net from its instance there. The slip is kept as the planted fault
  tests/faults/top_port_wired_by_name.patch.
- **Summing nodes coupled to each other and to an output.** In the first drawing the sampler's
  capacitor channel ran sump and sumn side by side over 140 um (16 fF between them), and at the
  top the sumn bus lay beside the outp bus: 24 fF from sump to sumn in all, and 3.4 fF from outp
  to sumn against 0.5 fF to sump. An output coupled to a summing node carries no charge in the
  sample phase and joins CH in hold, a gain error of C / CH, and the two sides no longer cancel.
  The sampler's channel now runs sump, lp, ln, sumn (each summing node beside its own left plate,
  which is in parallel with its capacitor), and the three static trim buses lie between the
  summing-node buses and the outputs. sump to sumn fell to 12.4 fF, sump and sumn carry 152.74
  and 152.77 fF, and the output coupling nets to 0.47 fF per side. Four own rows hold these
  balances (summing_node_balance, output_balance, output_coupling, clock_coupling).
- **Sampler ports at the far end.** The switch rows started at the left edge like every row, so
  each port's track ran about 120 um to the port spines over the empty capacitor row. A row can
  now end under the widest row's end ("right" in its plan); the switch rows of the sampler and
  the CMFB sit next to their port spines.
- **Clock skew from the drawn wiring.** On the extracted clock generator the skew between each
  phase and its complement was 2.35 ns at ss_cold against the 2 ns budget (1.42 ns at tt; 0.1 ns
  on the schematic), with 13 to 40 fF of wiring on every inner node. The complements come from a
  transmission gate and the true phases from an inverter, matched for gate loads alone; the
  wiring slows the gate more. Lining up each stage's NMOS and PMOS halves took the skew to 1.73 ns
  at ss_cold; splitting the rows into two pairs, which narrows the macro by 45 um, took the inner
  nodes to 12 to 23 fF and left the skew at 1.72 ns. The drivers were resized later (below).
- **Summing nodes kicked past the OTA's window at the start of sampling.** p1a is gated from the
  p1 output net so that it rises after p1; on the schematic it did so 0.4 to 1 ns later. On the
  drawn clock generator the gate stages of that path carry 13 to 19 fF of wiring each, p1 and
  p1a about 35 fF, and p1a rises 3 to 6 ns after p1 (clk_timing's p1a_rise_lag_ns). For those nanoseconds S1 moves
  each capacitor's left plate while its summing node still floats, and after a full-scale
  reversal the summing node follows by up to 0.48 V (ss_cold; 0.26 to 0.29 V before) against the
  window's lower edge at -0.35 V, for about 1 ns while the OTA is in reset (trimmed bench's
  summing_excursion_v, sign-off run of 2026-12-24 18:00 UTC). Every held-error row still passes
  with 0.2 mV. Closing S1a ahead of S1 would still leave most of the kick, because S1a's 59 kOhm
  is larger than S1's 20 kOhm and the source's 1 kOhm, so the case was closed by analysis: the
  trimmed bench times the OTA's return to its reset level (within 1 mV) after the reversals and
  after the ramp's steps, and prints the held error without the reversals. After a reversal the
  output is back within 4.8 to 5.8 us, against 5.3 to 6.6 us after a ramp step, in a reset of
  24.9 us, and the held error is 0.22 to 0.25 mV with the reversals against 0.15 to 0.20 mV
  without (trimmed bench at the five corners, sign-off run of 2026-12-25 03:16 UTC). An own row
  (kick_recovery, at most 20 us) keeps it.

## Macro repairs for tape-out and integration

A review of the drawn macro as an integrator and a mask shop read it found the faults below.
Figures are from the runs named in each entry; the sign-off run is `.ci/run` in a clean clone,
started 2026-12-25 03:16 UTC.

- **Three trim nets over the antenna rule.** Magic's antenna check (`extract all`, `antennacheck
  debug`, `antennacheck`) found ratios of 735, 722 and 708 on met2 against the rule's 400 on
  trim0 to trim2 in the OTA, and the same three in the macro: each net's met1 tracks and its
  110 um port spine end on the two trim inverters' gates alone (0.126 um2). signoff checks no
  antennas, so its drc passed. Each trim pin, and clk, which reaches only the Schmitt trigger's
  gates, now has a 0.65 um square n+ diode to the substrate in its leaf (sizing/antenna.py):
  with 0.42 um2 of diffusion the met2 limit rises to about 2,770. Every cell reports 0
  violations; the slip is kept as tests/faults/ota_trim_diodes_left_out.patch.
- **Supply pins out of a power grid's reach.** vdd and vss were each one 2 um met2 square on the
  bottom edge under an obstruction of met1 to met5. With those names the stock flow's global
  connections (^VDD$, ^VSS$, VPWR, VGND) matched nothing, and the flow left the macro unpowered
  with only a warning (PDN-0231); its own power-grid check passed, since it looks at the shapes
  on the grid's nets. Named VDD and VSS, the same pins stopped the flow (PDN-0006, blocked by the
  met3 to met5 obstructions). The supplies are now two concentric met4 rings named VDD and VSS,
  whose right sides widen into planes over the channel, and the LEF blocks met5 over the leaves
  only (trial floorplans in the stock flow, 2026-12-24 23:00 to 23:20 UTC).
- **Grid straps stopped short of the inner ring.** With the macro against the core's right edge
  the flow's final check failed on VSS (PSM-0069): the grid cuts its met5 straps 3.6 um before
  a met5 blockage (the grid's 2 um halo and the 1.6 um met5 space), so straps from the left
  reached the outer ring at 1 to 3 um but not the inner one at 4 to 6 um. The leaves, and the
  met5 blockage, now keep 4 um inside the inner ring on every side (MET5_REACH).
- **Analog outputs buffered by the flow.** The first integration run put a clkdlybuf4s50 on each
  of outp and outn, because the flow buffers every port of a block. The datasheet now tells the
  integrator to set DONT_BUFFER_PORTS and dont_touch on the analog nets, and the integration
  bench holds the cells on analog nets to 0.
- **Global placement of the small top took four minutes.** With a dozen cells in a core the size
  of the macro, the placer ran 400 iterations over a fine bin grid (3_3_place_gp: 177 s of CPU).
  A 16 by 16 bin grid and no timing or routability loops bring the whole flow to 15 s.
- **Summing nodes 4.3% apart with the hold array in two rows.** The hold capacitors now lie in two
  common-centroid rows inside a ring of dummy units. In each row's channel sumn took the track
  next to the rail above, sump the one next to the pins: 7 fF more on sumn, 6.8 fF of it to
  VSS. The second row's channel now runs in the mirror order, and at the top the summing-node
  buses lie between two trim buses of one length (trim0 had lain beside sumn alone): 0.55%, then
  0.11% (wiring bench while drawing; 0.11% in the sign-off run).
- **No place for the left plates' spines.** With two rows of capacitors, lp and ln could not rise
  between the units (1.5 um apart against the 3.3 um a spine needs beside a MIM). The row router
  now looks up to 40 um beyond a net's pins for a spine, short of the port spines, where the top
  runs its stubs; lp and ln rise at the array's left edge.
- **Clock skew of 1.9 ns on the whole macro.** A bench on the flat extraction of the macro
  (benches/macro_clock.sp) read 1.94 ns between p2 and p2b at ss_cold: the drawn phases carry 75
  to 120 fF of wiring where the sizing had assumed 5 fF, and the minimum nfet drivers slowed the
  falling edges. The sizing now takes each phase's wiring from the macro's extraction and sizes
  the nfets for 1 ns edges. Pfets for equal currents (4.5 times as wide) left 1.64 ns, because
  the minimum stages ahead of the drivers then switch slowly; pfets twice the nfets give 0.86 ns
  (macro_clock at ss_cold, sign-off run; 0.25 to 0.72 ns at the other corners).
- **Leaf cells named like any other block.** The GDS held cells named bias, clkgen, cmfb, ota and
  sampler, which would collide with other IP in the SAR's merged GDS. They are now spicla_bias,
  spicla_clkgen, spicla_cmfb, spicla_ota and spicla_sampler, in the schematics too.

## Benches and measurements

- **Trim readings moved with the next input.** The trim bench read the held output of the last
  hold before the input changed, and the input changes in the middle of that hold: the held
  value moves by 80 uV for the 0.8 V step (-79 to -81 dB of feedthrough in hold). The tester
  reads each input now on a hold during which it stays, and the bench prints its own resolution
  of a reading from two such holds in a row (0.0002 to 0.0008% of gain error) and the
  feedthrough (trimmed bench at the five corners, sign-off run).
- **CI over 30 minutes with every leaf extracted.** The whole .ci/run took 43 min. The transient
  step bound now follows what each run reads: 500 ns where only held values, averages and the
  step's peak are read (within 1 uV, 0.1 nA and 0.01% of the 100 ns or 50 ns run), 100 ns where a
  settling time or a trajectory is read, and 50 ns where the model's settling is fitted; the
  supply bench averages two periods, the loops bench runs its codes and seeds side by side, and
  the three configurations run side by side in `make test`: 27 min 2 s (196 CPU minutes) in the
  sign-off run, with the antenna and integration benches.
- **Planted circuit faults no longer caught.** Once every leaf was drawn, the two circuit faults
  (the S2 PMOS on the wrong phase, the C4 capacitors ten times too large) patched cells/*.spice
  while the benches simulated the layouts drawn before the patch, so signoff found "no item went
  from pass to fail" for both. Each circuit fault now rebuilds the layouts (`build = "make
  layout"`), so the slip reaches the benches through the drawing as it would on a real die: held
  error 140 mV (limit 9.5) and model agreement 4.75 mV (limit 1) at tt (`signoff run
  signoff/spicla.toml --only faults` on the drawn leaves, 2026-12-24).
- **Crossings of the OTA block bench at another reference current did not run.** The crossings
  script copied a command bench's cell into its own configuration as a quoted string, which was
  a list once every leaf became a cell of that bench; signoff refused the configuration. It now
  writes the value as TOML.

- **Loop-break operating point at 0 V.** DC paths of 1 TOhm for the switched-capacitor nodes were
  no stronger than ngspice's gmin, so the summing nodes sat halfway to ground. The paths are now
  1 GOhm, and the AC sweep starts at 1 kHz, far above their corner.
- **Summing nodes pulled to the output common mode.** A DC path that tied each summing node to its
  output held the inputs at the output level in the +FS and -FS hold cases and found a false
  point. The paths now hold the summing nodes at vcm in common mode and only feed the differential
  error back.
- **Slow common-mode start in the transient benches.** With only the CMFB node set by `.ic`, the
  sense capacitors started far from their steady charge and the common mode was still 120 mV off
  after two periods. The benches now also start both outputs at vdd/2.
- **Input readings jumped by 0.6 mV between time points.** The trapezoidal rule rang on the input
  node (1 kOhm into the hold capacitor), so the sampled input alternated about its true value and
  the function row read 0.59 mV where the error was 0.17 mV. Every bench now runs with
  `method=gear`, and the input is read 20 ns before p1a falls, clear of that edge's kick through
  the source resistance.
- **Overshoot could not be read at the hold start.** The hold record begins a few ns after the
  interpolated p2 edge, so the step's start time fell outside it. Step figures now start at the
  record's first point and add the few ns back for settling time.
- **Start-up trip figures lost between sweeps.** In the detector deck each `meas` result lives in
  the plot of its own DC sweep, so after the next sweep the margin arithmetic found no vector and
  ngspice voided the run. The trip levels are now kept in control-block variables (`set`).
- **Detector sweeps on three dice.** The first start-up trip deck swept each output alone and both
  together on separate OTA instances, and under mismatch each instance draws its own devices. One
  OTA now takes all three sweeps; its second output follows a controlled source that either holds
  it at 0 V or ties it to the first.
- **Mismatch rows of the positive feedback away from its strongest case.** The loops bench ran
  its six fixed seeds at code 7 at ss_cold, taken as the corner of strongest PPFB (cold devices,
  high-resistance poly). But L = gm5 (R || r_eq) at code 7 was 0.20 to 0.21 at all four corners
  with R = 250k, and 0.252 at ff with high res and 0.262 with a 130 nA reference (crossings,
  design review P6-3): fast devices, high res and the largest reference current raise it, and
  no corner combines them. res_high_po's tc1 of about +0.5e-3/K lowers R when cold. The loops
  bench now builds that case from the ff_hot run: spicla/strongest.py swaps the header's low res
  and cap model files for the high ones (and refuses a header where any of the four is missing),
  sets the supply and temperature, and the bench feeds 130 nA, the iref pin's maximum. The sweep
  `make strongest` (benches/strongest.py, `signoff sim signoff/spicla.toml strongest --corner
  ff_hot`, every leaf extracted, 2026-12-25 04:38 UTC, 43 s) gives at code 7:

  | vdd (V) | temp (C) | L | differential PM (deg) | CMFB PM (deg) |
  |---|---|---|---|---|
  | 1.62 | 0 | 0.304 | 74.2 | 89.6 |
  | 1.62 | 27 | 0.299 | 74.5 | 89.6 |
  | 1.62 | 70 | 0.290 | 74.9 | 89.6 |
  | 1.80 | 0 | 0.317 | 73.0 | 89.6 |
  | 1.80 | 27 | 0.311 | 73.4 | 89.6 |
  | 1.80 | 70 | 0.301 | 73.9 | 89.5 |
  | 1.98 | 0 | 0.329 | 71.8 | 89.6 |
  | 1.98 | 27 | 0.322 | 72.3 | 89.5 |
  | 1.98 | 70 | 0.311 | 72.9 | 89.5 |

  L is largest, and the differential margin least, at 1.98 V and 0 C: the weak-inversion gm5
  rises as T falls by more than R falls. That point is the strongest case. There (`signoff sim
  signoff/spicla.toml loops --corner ff_hot`, 2026-12-25 04:47 UTC, 2 min 26 s) the differential
  margin is 71.8 to 82.3 deg over the eight codes (ff_hot itself: 81.5 to 84.9), crossing at up
  to 267 kHz against 150 kHz at ff_hot. Over signoff's six seeds at code 7, L is 0.317 to 0.358,
  mean + 3 sigma 0.379 (limit 0.8; the rows at ss_cold gave 0.21 to 0.24), the least margin
  69.2 to 72.8 deg and the step overshoot 0.35 to 1.98% (ss_cold: at most 0.08%). The three
  mismatch rows now run there from signoff's samples at ff_hot, L at mean + 3 sigma as the plan
  asks, and two own rows hold the revision's 65 deg at every code: pm_differential_strongest and
  pm_differential_revision (every corner).
  These figures are of the design at 100 nA with R = 250k. On the half-current design (R1 = R2 =
  780k, the OTA's own routes of X, Y and Z) the sweep (`make strongest`, 2026-12-25 06:43 UTC, on
  the CI run's commit 4c98774, 28 s) still finds the strongest point at 1.98 V and 0 C:

  | vdd (V) | temp (C) | L | differential PM (deg) | FVF PM (deg) | FVF / main crossover |
  |---|---|---|---|---|---|
  | 1.62 | 0 | 0.392 | 75.1 | 67.6 | 6.49 |
  | 1.62 | 27 | 0.390 | 75.4 | 67.7 | 6.50 |
  | 1.62 | 70 | 0.385 | 75.9 | 67.9 | 6.48 |
  | 1.80 | 0 | 0.406 | 73.9 | 67.5 | 6.14 |
  | 1.80 | 27 | 0.403 | 74.2 | 67.6 | 6.17 |
  | 1.80 | 70 | 0.397 | 74.8 | 67.8 | 6.17 |
  | 1.98 | 0 | 0.420 | 72.6 | 67.4 | 5.82 |
  | 1.98 | 27 | 0.416 | 73.0 | 67.5 | 5.86 |
  | 1.98 | 70 | 0.408 | 73.6 | 67.8 | 5.88 |

## Sampler and CMFB

- **Minimum-width switch Ron underestimated.** Scaling the Ron of a 1 um device down to 0.42 um
  gave 47 kOhm for S1a at ss_cold; the sweep at the real size gave 59 kOhm, because narrow devices
  have a higher threshold. The sizing script re-sweeps the chosen widths.
- **Grid rounding undid a minimum-size choice.** Rounding up to a 0.25 um grid moved S1a from
  0.42 um to 0.5 um. A switch whose need is below the minimum now stays at the minimum.
- **Worst-case selection failed to parse.** In an ngspice `.control` block, `>` inside `let` is
  read as output redirection. The bench uses `gt` and `ge`.

## Clock generator

- **Leakage at ff_hot.** Logic pfets at L = 0.15 drew 65 nA static. All logic pfets are L = 0.25
  (0.4 nA).
- **Model error at ss.** A 0.42/20 nfet stops the ss simulation (BSIM4 Pclm < 0). Long devices
  are 0.6 um wide.
- **Delay off by 2x.** A stack of three 0.6/20 devices had more channel capacitance than the 84 fF
  delay capacitor, so it acted as a distributed RC. One 0.6/20 device with a 250 fF capacitor now
  matches the equation within a few percent.
- **Edges under-resolved.** Default step control left 0.3 ns steps on 0.5 ns edges. The bench sets
  `trtol=1`.
- **Skew printed as zero.** `vector(a, b, ...)` does not build a list in ngspice, and a `define`
  whose argument was named like a node gave wrong values. A `larger()` helper with plain argument
  names is used.
- **Schmitt crowbar current on slow edges.** The first input stage used 12 pC a period with 2 us
  edges (about 0.25 uA). Input devices at L = 2 and feedback at L = 4 cut it to about 1 pC.
- **p1a rise order.** Gated from an internal node, p1a rose within 10 ps of p1 at ff_hot. It is
  now gated from the p1 output net and rises 0.4 to 1 ns after it.

## Sizing tables

- **gm/ID lookup lost rows of pfet_01v8.** The lookup stopped at the first point where gm/ID
  stopped falling, and the model's curve has a shoulder near |VGS| = 0.9 V. It now takes the first
  crossing above the gm/ID peak.
- **Gate capacitance 18% low.** BSIM4's cgg leaves out the overlap terms. The tables store cgg plus
  cgso, cgdo and cgbo, within 1% of an AC measurement.
- **Width scaling.** Figures scaled from W = 5 um are off by 16 to 31% at other widths because the
  models are binned. Final sizes are checked with operating points on the real netlist.

## Crossings

`make crossings` runs the short block benches and the function deck once where the specification's
ranges cross and the four corners do not reach (passives against devices, supply against
temperature, the reference current, the clock's duty cycle and edges). Figures here are from the
extracted OTA, except ota_window; the rerun with every leaf extracted (17:18 UTC) passed all 42
cases, and doc/design_review.rst lists it.

- **Supply crossings simulated with corner passives.** The crossings script gave the ss run at
  1.98 V and 0 C high-resistance poly and MIM, and the ff run at 1.62 V and 70 C low ones, so
  neither was the supply crossing it was named for. Both now keep the kit's typical res and cap.
  Only ff with high passives and ss with low ones move the passives against the devices.
- **Window bench unreadable on the extracted OTA.** ota_window reads operating points by device
  name (@m.xo.xmb1...), and the extraction renumbers the devices, so every measure failed. The
  crossings run it on the schematic, as `make blocks` does.
- **Thinnest crossing at ff with high passives (R1 = R2 = 350k).** Not a failure, but the least
  room: at ff, 70 C and 1.98 V with high res and cap, code 7 gave an FVF crossover only 5.2 times
  the OTA's (budget 5) and a differential phase margin of 66.2 deg in the S/H. R1 and R2 are 14%
  high there, so the PPFB loop gain rose from 0.27 to 0.35 and the OTA crossover by 16%, while the
  MIM compensation capacitors, 12% high, lowered the FVF crossover by 14%. The step overshoot that
  led to R1 = R2 = 250k (OTA layout, above) cured this too: the same case now gives L = 0.26 and a
  ratio of 7.4 (crossings of 08:52 UTC).

## Model and noise

The real-number model (model/spicla_sh.sv) takes its parameters at each corner from block runs of
the whole S/H with the extracted OTA (benches/model.py): DC holds at nine inputs for the transfer
and the pedestal, the two full-scale holds among them for slewing and settling, and the noise
estimate (spicla/noise.py) for the noise of a held sample.

- **Slew rate read from the charge-sharing jump.** The first settling fit took the steepest slope
  of the hold record and found 9.5 V/us at tt (a development run of the DC-hold transient, not
  kept). When S2 flips the hold capacitors across the OTA
  the differential output jumps about 10 mV within a few ns, and that jump set the figure. The
  slew rate is now the steepest slope over any 100 ns window: 1.2 V/us at tt, with the time
  constant 0.84 us from the decay between 10% and 0.3% of the step (model bench, sign-off run of
  11:57 UTC, extracted OTA).
- **The model lagged the transistors early in the hold.** With slewing then exponential settling
  the model was about 100 mV off 1 us after p2 rose and 0.4 to 1 mV at 6 us after clk fell, where
  the SAR may start: the transistors wait about 240 ns after p2, then slew, then settle faster
  than the small-signal time constant while the error is large (the class AB boost). The model's
  error now decays at (knee/tau) sinh(|e|/knee), capped at the slew rate, after a response
  delay, both fitted from the full-scale holds; the own row model_trajectory_agreement holds the
  difference at 6 us to 1 mV (0.02 to 0.07 mV at the five corners, sign-off run).
- **The noise estimate left the sampling phase out.** It added 4 kT/C for two phases on two
  sides, but closing S2 samples nothing, and the OTA noise frozen on the hold capacitors when p1a
  opens was missing: a .noise of the sampling configuration gives 104.6 uV at tt against the
  91 uV that the term added. The estimate is now the hold-phase .noise plus that second run, in
  power: 152.6 uV rms at tt (144.2 before), so the stretch row is missed at tt too (sign-off
  run).
- **Noise over the stretch limit at 70 C.** The estimate gives 156.1 uV rms at ss_hot and 155.8
  uV at ff_hot against 150 uV (sign-off run of 11:12 UTC, extracted OTA), and 155.7 and 154.9 uV
  with every leaf extracted (sign-off run of 18:00 UTC). kT/C of the two 2 pF capacitors is
  97 uV at 70 C, and the OTA's noise in hold 122 uV, where the budget allowed about 120 uV in all.
  The largest contributors are current sources whose noise goes straight into the output
  branches: M6 (15 to 19% of the output noise power), M7 (12 to 14%), the IB1 sources (12%) and
  R1, R2 (12%). Not mended: the hold capacitors are the specification's 2 pF, and lower noise
  needs longer M6, M7 and IB1 devices at the same current, so a new OTA layout. The row is a
  stretch row; signoff/pending lists it.

## Half the power

The OTA and the bias run at half their earlier currents (IB1 = IB2 = 50 nA). Unless an entry
names another run, its figures come from development runs of the schematic with `signoff sim
--schematic` on 2026-12-25 between 04:35 and 05:25 UTC (run folders build/try/xp_*, not kept).

- **Output common mode 25 mV low after the first halving.** The first cut halved each width, so
  that a W = 0.5 device mirrored a W = 1 one (IB2 against the bias diode, M7's replica against M7):
  the narrow-width shift of the models put M7 at 53 to 63 nA instead of 50 nA at tt and the common
  mode 16 to 26 mV below vcm at tt and 37 to 43 mV below at ss_cold (ota_loops). Every mirror is
  again built from equal fingers (0.5/8 in the IB1, IB2 and reference group, 0.5/4 for M1C and
  M6). Then -1.5 to +4.4 mV at ss_cold.
- **M1C and M6 at L = 8 left M1C 11 mV of margin at ss_cold.** Lengthened for M6's noise, M1C
  raised node C by 44 mV; the window's lower edge fell to -0.31 V and M1C's drain margin to 11 mV
  at ss_cold (ota_window). M1C and M6 are at L = 4: -0.33 V and 31 mV.
- **The cascode-bias diode at L = 32 had no model.** The kit's MOS models stop at L = 20 um;
  ngspice stops with "could not find a valid modelname". The NMOS cascode's diode is now a
  standard-Vt device at 0.42/8, which also keeps n1 at 0.15 V for M7.
- **The gain's rise over the codes and the phase margin of the strongest case exclude each
  other.** A rise of 3 dB from code 0 to code 7 at tt needs L near 0.4 there, R1 = R2 near 1.2
  MOhm. Three attempts, each meeting the rise (ota_loops, tt): R = 1.15 MOhm with the 400k
  degeneration rose 2.9 dB but overshot 15.6% at code 7 (trimmed, tt); R = 1.2 MOhm with 600k rose
  3.3 dB and overshot 8.4%; R = 1.2 MOhm with 1 MOhm rose 3.3 dB without overshoot at tt, but in
  the strongest case (ff devices, high res, 130 nA, 1.98 V, 0 C) its differential margin fell to
  45 deg at code 7, to 34.5 deg on one of the six mismatch seeds, L reached 0.80 at mean + 3
  sigma and the seeds' step overshot up to 13.2% (loops, ff_hot). L in the strongest case is 1.6
  to 1.9 times L at tt, so the strongest case's 65 deg, not C_XY, bounds R. R1 = R2 = 780k keeps
  74 deg there (67 deg on the worst seed, overshoot at most 3.9%) and gives L = 0.27 and a rise of
  1.4 dB at tt: the own row ota_gain_rise stays open (signoff/pending).
- **Noise rises with R.** At tt the noise estimate gave 148, 158, 175 and 197 uV rms with R1 = R2
  = 500k, 800k, 1.1M and 1.4M (400k degeneration), and with the 1 MOhm degeneration that stops the
  overshoot 201 uV at tt and 213 uV at ff_hot. The PPFB raises the current gain from X to M4 for
  the signal and for every source ahead of X alike (input pair, degeneration, R1, R2), while the
  bandwidth grows with it: the integrated noise grows with the current gain. Lengthening M6, M7 and
  IB1 at the same current moved the estimate from 165.9 (the earlier 100 nA design) to 162.4 uV at
  ff_hot with R = 500k: their gm/ID falls little until L is near the models' 20 um limit.
- **Noise: three attempts at ff_hot.** (1) Longer M6, M7, IB1 (M1C and M6 at L = 8, M7 and IB1
  at L = 8): 160.2 uV at R = 500k. (2) M7 at 0.84/20 and IB1 at 0.42/10 in strong inversion: 146.7
  uV with R = 700k and the output capacitors, 1.3% below the same design without it, but the
  operating point failed at ss_cold and ss_hot (IB1's source-drain headroom), so it was left out.
  (3) Output load capacitors: the noise bandwidth falls with the load, and the hold step's margin
  (3 to 5 us against 12 us) pays for it. With R = 650k to 830k and 1.9 to 2.45 pF per output the
  estimate gave 145 to 157 uV at ff_hot while the step settled in 10 to 14 us at ss_hot (trimmed);
  no pair met both 150 uV and 12 us. The design keeps 2.45 pF with R = 780k: 150.6 uV at ff_hot,
  139.3 at ss_hot, 135.0 at tt on the schematic, and 10.75 us at ss_hot. With every leaf
  extracted and X, Y and Z on the OTA's own routes the estimate is 124.3 to 147.3 uV rms over the
  five corners (147.3 at ff_hot) and the step settles in 10.25 us at ss_hot (CI run started
  2026-12-25 06:18 UTC, commit 4c98774): the stretch row is met.
- **The macro drew 0.906 uA at code 7.** With the output capacitors (which take about 25 nA of
  the outputs' charge each sample) the schematic drew 0.869 and 0.888 uA at codes 0 and 7 (supply
  bench, tt). The bias then mirrored its reference into the PMOS diode through one of four
  fingers (25 nA, feeding the IB1 sources at twice its size): 0.849 and 0.867 uA. With every leaf
  extracted the macro drew 0.885 and 0.906 uA (run of 05:22 UTC, build/try/ext1), over the 0.9 uA
  budget; the cascode-bias branches now run at 12.5 nA each instead of 25 nA: 0.858 and 0.876 uA
  (run of 05:27 UTC, build/try/ext2).
- **M5 at L = 4 moves the output common mode with the code.** Halving the load kept M3 and M4 at
  0.5/2 units but needs M5 in half units, drawn as 0.5/4. At equal VSG the L = 4 devices carry
  less than their W/L says, so X sits higher than M3's share alone would set it and M4 gives more:
  M7 carries 53 to 63 nA over the codes at tt (50 nA planned) and 62 to 80 nA at ff_hot, and the
  output common mode moves by up to 14 mV between codes 0 and 7 (ota_loops). Back at the earlier
  load (M3 ten 0.5/2 units, M5 1, 2, 4 units, M4 20 + 2, 4, 8 units, at half the current), M7
  stays within 54 to 55 nA at tt over the codes, but L rises by a fifth at the same R (0.33 at code
  7, tt, R = 780k), and the strongest case's six seeds then reached 56 deg and 9.6% overshoot; with
  R = 650k to bring L back, the hold step settled in 12.8 us at ss_hot. The half units at L = 4
  stay; the common-mode row with ten mismatch seeds at ss_cold gave -29.3 to +5.7 mV against 30
  mV with every leaf extracted (ota_hold, run of 05:38 UTC, build/try/ext7).
- **The class AB swing of X is 0.36 V, not 0.2 V.** With R = 780k and the 400k degeneration the
  voltage across R1 and R2 on the full-scale steps reaches 0.363 V at tt (trimmed, x_swing_v,
  every leaf extracted, run of 05:36 UTC). The plan scaled the degeneration with R to hold it
  near 0.2 V; the step's overshoot that this was to prevent stays under 0.05% at tt and under 5%
  on the strongest case's seeds, while a degeneration of 700k would add about 7% to the noise
  estimate at ff_hot (the degeneration resistors make 11% of it), so the degeneration stays at
  400k.
- **R_XY C_XY is 0.12 of the closed loop's time constant, not 0.1.** At code 7 and tt the X/Y
  pole of the extracted OTA lies at 724 kHz (ota_loops, block run of 06:43 UTC on commit 4c98774)
  and the differential loop crosses at 83.7 kHz (loops, CI run): 220 ns against 1.9 us. The limit
  of 0.1 stood for the point at which the step began to overshoot on the earlier drawing; here the
  step overshoots at most 0.05% at every code and corner and 0.72% on the strongest case's six
  seeds, so R1 = R2 stay at 780k, which the noise estimate (147.3 uV at ff_hot against 150) leaves
  no room to raise in any case.
- **Finger lists written out by hand kept the old counts.** After the halving, layout/ota.py still
  listed two M4A fingers and four M4B fingers a side and one finger for each IB2 sink, and
  layout/bias.py one finger of the reference diode against its new four: LVS of the OTA failed
  (XM4A1 drawn W = 1 against 0.5 in the schematic), and with the bias block drawn on the old list
  the extracted macro drew 1.84 uA, IB1 at about 100 nA (supply and ota_loops, tt, run of about
  05:20 UTC). The OTA's groups now come from each device's own finger count (units), and the
  bias block's rows list the new counts, which LVS of signoff/spicla_sh.toml holds to the
  schematic.

## Restarts

Figures in this part are from the restart bench (benches/restart.py) on the whole macro's flat
extraction, code 0, the input alternating -0.4 and +0.4 V, unless an entry says otherwise.

- **The untrimmed macro stayed dead after a long clock stop at 1.98 V.** From the hold's DC
  operating point (supply up, clk held low) at tt, 1.98 V, 27 C, the first of three valid holds
  came in period 5 with a 500 ns step bound, 10 with 100 ns and 11 with gmin at 1e-14; from both
  outputs and summing nodes at vss in period 5, 4 and 13 (runs of 18:49 to 19:02 UTC). At ss,
  1.98 V, 70 C, high res and cap, with the leaves' schematics, neither start gave one within 30
  periods (run of 18:57 UTC). The detector released at a fixed level near 0.5 V, so it held the
  outputs there, 0.5 V below vcm: the OTA came alive in the sample phase, but each hold start
  flipped that common-mode error onto the summing nodes, below the input window, the FVFs died
  and M6 pulled the outputs down again, while the switched-capacitor CMFB, whose sense capacitors
  held the wrong charge, took several periods to bring cmfb back. At 1.62 V the band between the
  release level and vcm is 0.18 V narrower, and still neither start gave three valid holds within
  4 periods at 1.62 V on typical devices, at ss_hot, or on fast devices at 70 C (run of 20:08 UTC).
  The detector now compares the outputs with vcm (a new OTA pin): an lvt sense pair against a
  standard-Vt reference and a 1:2 mirror release it at vcm - 0.14 to 0.18 V, inside the window at
  every supply (startup_trip, 19:33 UTC: 0.647 V at fs_cold to 0.815 V at ff_hot). While it fires,
  an inverter drives two NMOS followers onto the outputs and holds cmfb at vss, so that neither
  M6 nor M7 can keep the outputs down. From the hold's operating point the first hold is now
  valid at every corner and at 1.62 and 1.98 V, and from vss too but for fast devices at 1.62 V
  and 70 C (period 3); CI run started 2026-12-25 22:09 UTC, commit f84421d.
- **A comparator that drove the pull-ups directly regulated the outputs at its trip.** With the
  comparator's output on the old PMOS pull-ups, the outputs rang about the release level in the
  first sample phase and M7, still held on by the high cmfb, spoiled the first hold: periods 2
  and 3 at tt, 1.98 V (runs of 19:02 UTC). The cmfb clamp needs a logic-level signal, hence the
  inverter.
- **Pull-ups at 50 uA overshot to the supply.** From outputs at vss the PMOS pull-ups (0.42/0.5,
  fully on) lifted the outputs past the release level in under 1 us, while the comparator's output,
  35 fF of wiring charged by its 5 nA tail, needed about 7 us to turn them off: the outputs reached
  1.45 V, the clamp had charged the sense capacitors to that level, and the common mode stayed
  0.86 V above vcm through the first hold (period 3 at tt, 1.98 V and at ff_hot, runs of 19:17
  UTC). Raising the tail to about 100 nA while firing made the detector bistable, and ngspice's
  operating point no longer converged. NMOS followers of 0.42/4 on the inverter's output pull up
  slowly enough for the 5 nA comparator and never above vdd - VT.
- **Without the clamp the followers balance M7.** With the followers alone, the detector held the
  outputs at its trip until the CMFB had drained cmfb: periods 1 to 3 from the hold's operating
  point and from vss, 3 to 4 from clk held high with cmfb at vdd, at the four corners and at 1.62
  and 1.98 V (run of 20:41 UTC), against 1 with the clamp but for fast devices at 1.62 V and 70 C,
  which take 3 (run of 20:37 UTC). The clamp stays.
- **The operating point with clk held high did not converge at ff_hot.** There the operating
  point hangs on cmfb alone, whose only DC paths are junctions and gmin, and ngspice's gmin and
  source stepping failed at ff_hot with and without the clamp. The bench starts that case from
  both rails instead (cmfb at vss, outputs resting high; cmfb at vdd, outputs resting low). From
  cmfb at vss only the CMFB brings the outputs back, a third of the error each phase: the first
  valid hold comes in period 3, or 4 at ff_hot (run of 20:37 UTC), which sets the rows' limit of 5
  periods.
- **The OTA's own gain row read 49.5 dB.** The OTA-alone benches (ota_gain, ota_window, ota_loops)
  held cmfb through 1 TOhm from their common-mode stand-in, and gmin across the clamp's drain
  pulled it 0.6 V off: the output common mode sat 0.63 V above vcm. The stand-ins are now 1 GOhm,
  as in the loops bench (out_cm_err_mv 5.9 and 13.7 mV at tt, 67.0 to 70.2 dB over the corners,
  run of 19:43 UTC).
- **The outputs 3.4% apart.** The followers first sat at the two ends of the FVF row, so outn's
  track crossed the whole row: outp and outn drew 3.4% apart against 1% (wiring, macro sign-off of
  20:22 UTC). They now sit side by side at the row's middle: 0.35%.
- **CI at 43 minutes.** With the restart rows (four starts of seven periods at nine points of
  signoff/spicla_sh.toml) `make test` took 2,579 s in the CI run started 2026-12-25 22:09 UTC,
  against 1,418 s before, over the 30 minutes CI aims at; signoff/spicla.toml, which runs beside
  the macro's configuration, took 2,348 s for its rows. Not yet shortened.
