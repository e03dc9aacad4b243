Design review table
===================

The plan was reviewed before any circuit was drawn (findings R1 to R9), and a second reading of
the plan added two cases (C1, C2). The review of the first whole S/H added M2-1 to M2-6, the
review of the drawn macro L1 to L6, a review of the model, the noise estimate and the trim M4-1 to
M4-5, a review of the drawn macro as an integrator and a mask shop read it M5-1 to M5-6, a
review of the revision at half the power P6-1 to P6-5 (the plan's review of that revision), and
a review of the half-power macro P6-6 and P6-7. Each line names the bench or test that covers
the finding and its latest result, and every figure names its netlist. The runs are:

- "Restart run": ``.ci/run`` in a clean clone with an empty HOME, started 2026-12-25 22:09 UTC,
  commit f84421d, with the start-up detector that compares the outputs with vcm. signoff/spicla.toml
  and signoff/spicla_sh.toml give SIGNOFF PASS, signoff/ota.toml SIGNOFF OPEN on ota_gain_rise.
  Lines P6-6, P6-7 and M2-6 and the start-up mismatch row give its figures.

- "Revision run": ``.ci/run`` in a fresh clone with an empty HOME, started 2026-12-25 06:18 UTC,
  commit 4c98774, on the revision at half the current (IB1 = IB2 = 50 nA, R1 = R2 = 780k, the
  OTA's own routes of X, Y and Z). signoff/spicla.toml and signoff/spicla_sh.toml give SIGNOFF
  PASS, signoff/ota.toml SIGNOFF OPEN on ota_gain_rise. Lines P6-1 to P6-5 give its figures, with
  two runs on the same commit after it: the OTA block bench at every corner ("block run",
  ``signoff sim signoff/spicla.toml ota_loops``, ended 06:43 UTC) and ``make strongest`` (06:43 UTC).
  The other lines keep the figures of the runs below, made on the design at 100 nA.
- "Repair run": ``.ci/run`` in a fresh clone with an empty HOME, started 2026-12-25 03:16 UTC, on
  the drawn macro as repaired for M4 and M5 (leaves renamed spicla_*, hold capacitors in two rows
  inside dummy units, supply rings, met3 pins, antenna diodes, resized clock drivers). All three
  configurations give SIGNOFF PASS. Lines M4-1 to M5-6, C1, C2, L6 and M2-1 give its figures;
  the other lines keep those of the runs below, which the repairs changed by little (the
  datasheet's results table is from this run).

- "Sign-off run": ``signoff run signoff/spicla.toml`` of 2026-12-24 18:00 UTC, inside ``.ci/run``
  in a fresh clone. Every S/H row simulates the five leaves extracted from their layouts (Magic,
  wiring capacitance) under the top level's schematic. Corners tt, ss_cold, ss_hot, ff_hot and
  the own corner fs_cold.
- "Macro sign-off": ``signoff run signoff/spicla_sh.toml`` of 2026-12-24 18:07 UTC, same CI run:
  DRC, LVS and extraction of the leaves and the top, the LEF, rows on the flat extraction of the
  whole macro and on each extracted leaf at the four specification corners.
- "OTA sign-off": ``signoff run signoff/ota.toml`` of 2026-12-24 18:05 UTC, same CI run (DRC, LVS,
  extraction, the OTA's own row, the layout fault).
- "OTA-only run": ``signoff run signoff/spicla.toml`` of 2026-12-24 08:06 UTC, before the other
  leaves were drawn: the extracted OTA with the other blocks as schematics with estimated wire
  loads. "Schematic run": ``make schematic`` of 08:27 UTC, the same rows with the OTA's schematic.
  Neither was repeated with the drawn leaves.
- "Block runs": ``make blocks`` of 2026-12-24 08:42 UTC at the four corners: ota_loops on the
  extracted OTA, ota_window on the schematic (it reads device operating points by name). The
  OTA has not changed since; switch_ron and clk_timing now run as rows of the macro sign-off.
- "Crossings": ``make crossings`` of 17:18 UTC with every leaf extracted (table below).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 22 30

   * - #
     - finding and failing case
     - severity
     - fix
     - covered by
     - latest result
   * - R1
     - The FVF input stack has no headroom at vcm = vdd/2 with standard PMOS; node C leaves the IB1 sink in triode.
     - critical
     - Complementary OTA: lvt NMOS input pair, standard NMOS level shifter and M1C, whose VGS spread over corners is about 0.1 V.
     - benches/blocks/ota_window.sp: node-voltage table and unity-gain DC sweep of the input level with VDS - VDsat of M1B, M1C, M1A and the IB1 source.
     - Block runs (schematic): window (from vcm) -0.45/+0.45 V at tt and ff_hot, -0.35/+0.45 V at ss_cold, -0.41/+0.45 V at ss_hot (sweep ends at +/-0.45 V); least margin over vcm +/- 0.3 V is M1C at 45 mV (ss_cold). Crossings (schematic): -0.355/+0.45 V at worst (ss, 1.62 V, 0 C, low passives).
   * - R2
     - PPFB stability judged by alpha; L = gm5 (R || r_eq) decides latch-up.
     - high
     - R = 250k (350k until the drawn X/Y wiring made the step overshoot); L printed per code and corner; the transient rows prove the load works.
     - benches/blocks/ota_loops.py (L per code by a DC-closed break of the M5 gates); own row ppfb_loop_gain_mismatch.
     - Block runs (extracted): L at code 7 is 0.21 (tt), 0.21 (ss_cold), 0.21 (ss_hot), 0.20 (ff_hot) with R = 250k. Six mismatch seeds at code 7, ss_cold (sign-off run): 0.19 to 0.23 (OTA-only run 0.17 to 0.25, schematic run 0.16 to 0.22). Crossings: 0.26 at most (reference at 130 nA; ff with high passives 0.25).
   * - R3
     - The trim code moves the output stage's balance.
     - high
     - M4 segmented on the trim pins with M5 (I4 = 2 IB1 at every code); every mirror of equal finger width; M7 takes half of I4.
     - ota_loops (output common mode and M7 current per code); supply at codes 0 and 7; pedestal at code 0.
     - Block runs (extracted): output common mode -4.6 to +19.6 mV from vcm over all codes and corners (limit +/-30 mV), M7 83 to 147 nA. Sign-off run: supply 1.51 uA at tt; pedestal -0.02 to +0.07 mV (mean +/- 3 sigma); own row ota_hold_cm_mismatch -22 mV worst of 10 seeds (ss_cold).
   * - R4
     - No overshoot budget; the trim has nothing to choose if every code overshoots 10%.
     - high
     - 200 kOhm source degeneration on the input and FVF devices; R1 = R2 = 250k against the drawn X/Y wiring; NoEligibleCode when no code is eligible.
     - trimmed prints overshoot per code; tests/test_trim.py (no eligible code, 10% not eligible); own rows step_overshoot_codes and step_overshoot_trimmed (5% at every code and corner) and step_overshoot_mismatch.
     - Sign-off run: overshoot at most 0.08% at every code and corner (own rows step_overshoot_codes and step_overshoot_trimmed, limit 5%; under 0.01% in the OTA-only run); before R = 250k the extracted OTA overshot 3.9% at tt and 8.9% at fs_cold, code 7 (design notes). Mismatch at code 7, ss_cold: at most 0.08%.
   * - R5
     - The simple output stage cannot reach the gain budget.
     - high
     - Weak-inversion cascodes on both output branches; PPFB raises the gain with the code.
     - ota_loops (open-loop gain per code); trimmed gain error.
     - Block runs (extracted): 66.0 to 67.9 dB over codes and corners, rising with the code. OTA sign-off: own row ota_open_loop_gain 66.0 dB at worst (limit 52). Sign-off run: gain error after trim -0.01 to -0.02%.
   * - R6
     - FVF local loops have almost no phase margin.
     - high
     - IB2 = IB1, 100 fF at node C, small gates on nodes A and D.
     - ota_loops (Middlebrook injection at the gate of M1C).
     - Block runs (extracted): 61.8 deg (ff_hot) to 64.9 deg (ss_cold), crossing 1.3 to 1.7 MHz, 9.0 to 12 times the main crossover; on the schematic 65 to 69 deg. Crossings: 61.8 deg at worst (ss, low passives), at least 7.5 times the main crossover (ff, high passives).
   * - R7
     - Transmission gates have a dead band near vdd/2 at ss_cold; the reset loop was not checked.
     - critical
     - lvt transmission gates; loops in reset and at +/-FS.
     - benches/blocks/switch_ron.sp (own rows sampler_s1_ron, sampler_s1a_ron, sampler_s2_ron, cmfb_output_ron); loops (reset and hold at +/-FS).
     - Macro sign-off, extracted sampler and CMFB at ss_cold: S1 20.4 kOhm (budget 50), S1a 58.9 (130), S2 58.9 (300), CMFB output side 59.1 (300). Sign-off run: least differential margin 79.4 deg (fs_cold), reset included.
   * - R8
     - Full-scale hold step taken as 0.5 V per side.
     - minor
     - 0.5 V differential step, both polarities.
     - trimmed (steps of both signs).
     - Sign-off run: settling 3.8 to 5.0 us (OTA-only run 3.2 to 4.9 us, schematic run 4.6 to 5.4 us).
   * - R9
     - Output swing rule centred on 0.9 V.
     - minor
     - Rule around vdd/2 at 1.62 V.
     - trimmed INL at ss_cold and ss_hot.
     - Sign-off run: INL 0.008% FS at ss_cold, ss_hot and fs_cold, 0.0095% at worst (ff_hot); the benches resolve about 0.1 mV.
   * - C1
     - Mismatch was run only at code 0; a trimmed part with 15% more IB1 could lose its margin when cold.
     - high in the plan
     - Nominal L is 0.21 at code 7 (not 0.8) and the degeneration removes the overshoot; the case was run as suggested.
     - loops bench in the strongest case (ff, high res and cap, 130 nA, 1.98 V, 0 C, from ff_hot's models; ss_cold until 2026-12-25): six fixed mismatch seeds at code 7, with own rows ppfb_loop_gain_mismatch (L <= 0.8 at mean + 3 sigma), pm_differential_mismatch (>= 60 deg) and step_overshoot_mismatch (<= 5%).
     - Sign-off run (loops at ss_cold): L 0.19 to 0.23, least margin 79.1 deg, overshoot at most 0.08%.
   * - C2
     - A full-scale reversal drives the OTA inputs about twice as far as the window allows for.
     - high in the plan
     - trimmed steps from +FS to -FS and back on consecutive samples at every corner and includes them in held_error_mv; it also prints the largest summing-node excursion.
     - trimmed (summing_excursion_v); ota_window.
     - Sign-off run: excursion 0.45 to 0.48 V, past the window's -0.35 V edge at ss_cold for about 1 ns at the start of sampling (OTA-only run 0.26 to 0.29 V): the drawn clock generator closes S1a 3 to 6 ns after S1. Repair run: excursion 0.42 to 0.46 V; the OTA is back within 1 mV of its reset level 4.8 to 5.8 us after a reversal, against 5.3 to 6.6 us after a ramp step (own row kick_recovery, at most 20 us, in a 24.9 us reset), and the held error is 0.22 to 0.25 mV with the reversals against 0.15 to 0.20 mV without: closed by this analysis (M5-5).
   * - M2-1
     - ``make sim`` failed on a fresh machine: only ``make test`` built the Python environment.
     - high
     - The Makefile builds build/venv (numpy, pytest, matplotlib, gdstk) for every target that needs it; ``.ci/run`` only checks the system packages and tools.
     - ``make sim`` and ``.ci/run`` in a clean clone with an empty HOME.
     - Repair run: 27 min 2 s on 8 cores (196 CPU minutes) with the antenna and integration benches, after the step bounds of the transients were set by what each run reads, the loops bench ran its codes and seeds side by side and ``make test`` ran the three configurations side by side (design notes). Before, ``.ci/run`` in a fresh clone with an empty HOME, started 17:22 UTC: all three configurations SIGNOFF PASS, in 43 min 31 s on 8 cores (``make test`` 2,611 s; 310 CPU minutes). That is over the 30 minutes CI aims at: the spicla rows took 35 min, because each transient on the five extracted leaves costs 12 to 31% more CPU than with the OTA alone extracted (trimmed, loops, supply and startup at tt, timed side by side), and the macro's own configuration adds 3 min. Two more fresh clones after layout-script changes that left every GDS the same, started 19:18 and 20:04 UTC, passed in 40 min 12 s and 44 min 50 s with the same figures in every values file. ``make sim`` in a fresh clone was last run before the leaves were drawn (1 min 21 s then).
   * - M2-2
     - The function plot's title said "tt" whatever corner was run.
     - minor
     - benches/plot_function.py reads the corner, supply and temperature from the run's deck and the netlist kind from its cells file.
     - tests/test_plot_title.py (extracted and schematic runs, a run without a corner line).
     - 5 tests pass (every leaf extracted, the whole macro extracted added); doc/function_tt.png reads "tt (1.8 V, 27 C), extracted bias, clkgen, sampler, OTA, cmfb, top level schematic".
   * - M2-3
     - Hold INL is defined on the extracted OTA, but was met on the schematic.
     - high
     - The OTA is drawn (layout/ota.py), passes DRC and LVS, and its extracted netlist replaces the schematic in every S/H bench (``[[cell]] ota`` with ``parasitics = "c"``).
     - Sign-off run (hold_inl at five corners, extracted); OTA sign-off.
     - Sign-off run: INL 0.0095% FS at worst with every leaf extracted; OTA sign-off: DRC, LVS and extraction pass; 137.7 x 121.8 um.
   * - M2-4
     - The four corners miss the crossings of passives against devices, of supply against temperature, and the bench's reference, duty cycle and edges.
     - medium
     - ``make crossings`` runs the short benches and the function deck once at each crossing; the fs, 1.62 V, 0 C case is kept as the own corner fs_cold.
     - benches/crossings.py, tests/test_crossings.py; table "Crossings" below.
     - All 42 cases pass their budgets with every leaf extracted (table below).
   * - M2-5
     - Mismatch of supply current and held error was not run: the class AB quiescent current rests on the input quad's and M3/M4's matching.
     - medium
     - Own rows with fixed seeds: supply_current_mismatch (20 seeds, tt), function_mismatch (10 seeds, tt), ota_hold_cm_mismatch and ota_hold_current_mismatch (10 seeds, ss_cold).
     - Sign-off run; table "Mismatch rows" below.
     - Sign-off run: supply 1.63 uA at worst (limit 3.0); held error 0.21 mV (9.5); hold common mode -22 mV (+/-30); OTA current 1.13 uA (2.4).
   * - M2-6
     - The start-up detector's single-device trip lies above the lowest output in operation (vdd/2 - 0.25 V at full scale).
     - medium
     - No change: the detector fires only while both outputs are low, so its worst point in operation is both outputs at the lowest common mode. Own row startup_release_mismatch (10 seeds, ss_hot, the corner of least margin) holds that margin to 50 mV.
     - benches/startup_trip.sp (single-device trips and the release level of both together, one OTA).
     - Restart run: release margin 96.5 mV at worst over the seeds; nominal 122 to 145 mV over the corners, a single device alone trips about 25 mV above the pair (run of 21:04 UTC). Start-up row: 1 cycle at every corner.
   * - L1
     - The hard macro was not drawn: only the OTA had a layout, the other blocks were schematics with estimated wire loads, and no LEF existed for placement.
     - high
     - Each leaf drawn by its own script on shared primitives and a shared row placer and channel router (layout/primitives.py, layout/rows.py), the top by layout/spicla_sh.py with its LEF and Verilog blackbox (lef/, held equal to the built ones); the leaves' wire loads removed from their schematics; every S/H bench of signoff/spicla.toml simulates the extracted leaves.
     - signoff/spicla_sh.toml: DRC, LVS and extraction of the five leaves and the top, lef and rebuilt checks, own rows on the whole macro (macro_function at every corner, macro_supply_current, macro_pedestal) and on each leaf (bias, sampler, CMFB and clock generator rows).
     - Macro sign-off: SIGNOFF PASS; outline 173.6 x 327.1 um; held error 0.29 mV at worst (ff_hot), supply 1.52 uA, pedestal 0.12 mV at worst on the whole extracted macro. The new leaves end each matched row in dummy fingers (shorted, so LVS drops them); the OTA's MOS rows have none, only its resistor arrays.
   * - L2
     - In the first top drawing the summing nodes coupled to each other by 24 fF and outp to sumn by 3.4 fF (0.5 fF to sump): an output to summing node capacitance is a gain error of C / CH, and the two sides no longer cancelled.
     - medium
     - Sampler channel in the order sump, lp, ln, sumn; the static trim buses between the summing-node buses and the outputs at the top.
     - benches/wiring.py on the macro's extraction (spicla/wiring.py, tests/test_wiring.py): own rows summing_node_balance, output_balance, output_coupling, clock_coupling.
     - Macro sign-off: sump and sumn 0.02% apart, outp and outn 0.60%, output coupling 0.47 fF per side (limit 2), clock coupling difference 0.11 fF (0.5). X and Y of the OTA stay 10.6% apart (printed, no row; design notes, OTA layout).
   * - L3
     - The extracted clock generator's skew between a phase and its complement was 2.35 ns at ss_cold against the 2 ns budget (0.1 ns on the schematic).
     - medium
     - Each stage's NMOS and PMOS halves lined up; rows in two pairs.
     - clk_timing on the extracted clock generator: own rows clkgen_skew, clkgen_nonoverlap_12, clkgen_nonoverlap_21, clkgen_p1a_lead, clkgen_current; crossings.
     - Macro sign-off: skew 1.72 ns at ss_cold, the thinnest margin of the leaf rows; non-overlap and p1a lead 60.5 to 128.6 ns (20 to 200). Crossings: skew 1.72 ns at worst.
   * - L4
     - The first top drawing wired each leaf port to the bus of its own name, so the OTA's inp and inn landed on the macro's inputs instead of the summing nodes.
     - high
     - The top script takes each leaf port's net from cells/spicla_sh.spice.
     - LVS of the top; planted fault tests/faults/top_port_wired_by_name.patch.
     - Macro sign-off: LVS passes; the fault is caught by lvs:spicla_sh ("port inp also has 2 nfet_01v8_lvt gate").
   * - L5
     - With the leaves drawn, the planted circuit faults patched ``cells/*.spice`` while the benches simulated the layouts drawn before the patch: neither fault was caught.
     - high
     - Each circuit fault rebuilds the layouts (``build = "make layout"``), so the slip reaches the extracted netlist through the drawing.
     - The two circuit faults of signoff/spicla.toml.
     - Sign-off run: both caught (table "Model, noise and planted faults").
   * - L6
     - A route above the macro would couple into the summing nodes, which are the hold capacitors' top plates on met4.
     - medium
     - The LEF obstructs li1 to met2 over the whole macro, met3 but for the pins, met4 but for the supply rings, and met5 over the leaves inside the inner ring; the VSS and VDD planes (met4) cover the channel; the datasheet says so (M5-2 opened met5 over the rings).
     - lef check of signoff/spicla_sh.toml; integration bench.
     - Repair run: lef passes (3 of 3 items); a grid's met5 straps land on the rings (30 vias on each supply pin in the integration bench).

   * - M4-1
     - The trim is nearly inert: at tt the gain error moved by 0.005% over the eight codes, and codes 6 and 7 differed by 0.07 uV, below what one tester reading (about 145 uV of noise) or the bench resolves.
     - serious
     - The trimmed bench prints each code's gain error with the resolution of its readings, the trim's range and smallest step, and the hold-mode feedthrough; each input is read on a hold during which it stays; the datasheet gives the range at each corner and the averaging a tester needs, and defines held_v as that mean. The design fix (a stronger positive feedback, both output halves driven from X and Y) belongs to the revision at half the power.
     - trimmed (trim_range_pct, trim_step_pct, trim_resolution_pct, feedthrough_db); open item trim_authority in signoff/pending.
     - Repair run: range 0.0050% (tt) to 0.0074% (fs), smallest step 0.00005% at tt (codes 6 and 7), resolution 0.0002 to 0.0008%, feedthrough -79 to -81 dB; a tester needs about 120 averaged holds per reading to resolve the range at tt and 1.1 million for the step between codes 6 and 7 (datasheet).
   * - M4-2
     - The model's agreement compared settled values only: a model 3.6 times slower in settling and 5 times in slewing agreed within 0.15 mV, yet was 83 mV off 6 us after clk falls, when the SAR starts.
     - serious
     - The model bench also compares the differential outputs on the full-scale reversals 1, 2 and 4 us after p2 rises and 6 us after clk falls (trajectory_mv); the model's settling law gained the class AB onset and a response delay, both fitted.
     - Own row model_trajectory_agreement (at most 1 mV at every corner); tests/test_model.py (the slower model misses the new row and passes the old one).
     - Repair run: 0.02 to 0.07 mV. tests/test_model.py: the slower model gives 50.2 mV against 0.10 mV of agreement.
   * - M4-3
     - The noise estimate added 4 kT/C for two phases, but S2 samples nothing and the OTA noise frozen when p1a opens was missing: a .noise of the sampling configuration gave 106 uV against the 91 uV added.
     - medium
     - A second .noise of the sampling configuration replaces the kT/C term, added in power to the hold phase's.
     - noise bench; tests/test_noise.py (the sum in both orders, garbled and missing runs).
     - Repair run: 144.1 to 165.5 uV rms (152.6 at tt), missed at tt, ss_hot and ff_hot (stretch row; open item noise_input).
   * - M4-4
     - The OTA's input quad and its M3 and M4 rows ended without dummy fingers.
     - minor
     - A dummy finger, its terminals on the row's rail, at each end of those rows.
     - LVS of the OTA (shorted dummies dropped); the S/H rows on the redrawn OTA.
     - Repair run: OTA sign-off passes; the OTA grew from 137.7 to 144.5 um wide.
   * - M4-5
     - X and Y carry 133 and 148 fF of wiring, 11% apart, with 28 fF between them, which pushed R1 and R2 down to 250k.
     - medium
     - X's devices and Y's drawn as mirror images about one axis, each M3, M5 and M4 half one gate bus, and X, Y and Z routed by the OTA's own script (layout/ota.py; design notes, OTA layout).
     - wiring bench: own rows x_wiring and y_wiring (40 fF), xy_balance (3%) and xy_coupling (5 fF) of signoff/spicla_sh.toml.
     - Repair run: X and Y carry 137.6 and 152.5 fF, 10.2% apart. Own routes on the revision's sizes (wiring bench, 2026-12-25 05:49 UTC): 37.82 and 38.39 fF, 1.5% apart, 2.31 fF between them (96.5 and 98.8 fF with the shared routes on those sizes).
   * - M5-1
     - Magic's antenna check found ratios of 735, 722 and 708 on met2 (limit 400) on trim0 to trim2 in the OTA and the macro; signoff checks no antennas, and the LEF gave no antenna areas.
     - serious
     - A 0.42 um2 diode on each trim pin and on clk, which also reaches only gates; the LEF gives each signal pin its gate and diffusion area.
     - Command bench antenna of signoff/spicla_sh.toml (own rows antenna_violations and lef_antenna_areas); planted fault ota_trim_diodes_left_out; tool: row antenna in signoff/pending.
     - Repair run: 0 violations on every cell and the macro; the LEF's areas agree with Magic's; the fault is caught (3 violations).
   * - M5-2
     - The supplies were one 2 um met2 square each under an obstruction of met1 to met5, named vdd and vss: the stock flow's grid matched neither name and left the macro unpowered with a warning, and named VDD and VSS the pins stopped the flow (PDN-0006). Twelve pins lay in 21 um at one corner, clk 3 um from inn, and the blackbox declared the supplies as plain ports.
     - serious
     - VDD and VSS as two met4 rings, the right sides widened into planes over the channel, met5 blocked over the leaves only and 4 um clear of the rings, leaf supplies on via arrays; signal pins on met3 tracks at the right edge, the analog group 10 um below the digital one; supply ports under USE_POWER_PINS.
     - Command bench integration of signoff/spicla_sh.toml (a SystemVerilog top with a trim register in the stock OpenROAD flow; own rows integration_ports, integration_supply, integration_route, integration_antenna, integration_magic_antenna, integration_analog_nets, integration_unrouted); planted fault lef_met5_over_rings.
     - Repair run: 0 port mismatches, 0 unconnected supply pins (30 vias on each), 0 route, 0 flow antenna and 0 Magic antenna violations, 0 cells on analog nets, 0 unrouted nets; the flow took 116 s; the fault is caught (the grid refuses VDD).
   * - M5-3
     - The GDS held cells named bias, clkgen, cmfb, ota and sampler, which collide with other IP in a merged GDS.
     - medium
     - Cells, schematics and configurations renamed spicla_bias, spicla_clkgen, spicla_cmfb, spicla_ota, spicla_sampler.
     - LVS of signoff/spicla_sh.toml and signoff/ota.toml.
     - Repair run: LVS passes (6 of 6 cells).
   * - M5-4
     - The clock generator's skew was judged on lumped loads of 30 and 60 fF, while the drawn macro puts 80 to 105 fF of wiring on p1, p1b, p2 and p2b: 1.86 ns between p2 and p2b at ss_cold on the macro.
     - medium
     - A skew bench on the flat extraction of the whole macro; the drivers sized from the macro's extracted wiring for 1 ns edges, pfets twice the nfets.
     - Own row macro_clock_skew (at most 2 ns at every corner); clkgen_skew on the leaf.
     - Repair run: 0.86 ns at ss_cold, 0.25 ns at ff_hot on the macro (1.94 ns before the resizing, on the repaired drawing); 0.81 ns on the leaf.
   * - M5-5
     - The summing-node kick (C2) was left open; closing S1a before S1 would still leave about 0.37 V of kick, since S1a's 59 kOhm exceeds S1's 20 kOhm and the source's 1 kOhm (an estimate).
     - medium
     - Closed by analysis: the OTA's recovery after the reversals and the held error with and without them at every corner.
     - trimmed (kick_recovery_us, ramp_recovery_us, held_error_ramp_mv); own row kick_recovery.
     - Repair run: see C2; the pending row is gone.
   * - M5-6
     - The BUSES comment in layout/spicla_sh.py said that no other stub crosses the summing-node buses; sampler and OTA stubs do.
     - minor
     - The comment says so; the buses now lie between two trim buses.
     - Reading of layout/spicla_sh.py.
     - Comment corrected.
   * - P6-1
     - The X/Y pole fails the phase margin at high L: with C_XY about 150 fF the strongest PPFB needs R near 1.5 MOhm for L = 0.6, and the X/Y pole falls near the crossover (35 deg at code 7 estimated on the drawing then).
     - serious
     - X, Y and Z drawn by explicit, mirror-symmetric routes in layout/ota.py with a supply track between X and Y; R1 = R2 chosen from the margin of the strongest case (ff devices, high res and cap, 130 nA, 1.98 V, 0 C): 780k.
     - Own rows x_wiring, y_wiring, xy_balance, xy_coupling (signoff/spicla_sh.toml, wiring bench); pm_differential_revision (at least 65 deg, every code and corner) and pm_differential_strongest (loops); ota_loops' X/Y pole (xy_pole_khz).
     - Revision run: X and Y carry 37.8 and 38.4 fF of wiring, 1.50% apart, with 2.31 fF between them (137.6 and 152.5 fF, 10.2% apart, in the repair run); the differential margin is at least 81.0 deg at every code and corner (fs_cold); 72.6 deg at code 7 in the strongest case. Block run: X/Y pole 724 kHz at code 7 and 871 kHz at code 0 at tt, 8.7 times the loop's 83.7 kHz crossover at code 7 (06:43 UTC, same commit).
   * - P6-2
     - Without cascodes the gain targets do not close: about 47 dB at code 0 with L = 0.6.
     - serious
     - Cascodes kept, their bias branches at 12.5 nA each (25 nA planned; halved again for the 0.9 uA budget); no gain-error authority target.
     - ota_open_loop_gain (signoff/ota.toml); hold_gain_error_trimmed (at most 0.1% after trim, every corner).
     - Revision run: the OTA alone gives 67.0 to 70.2 dB at codes 0 and 7 over the corners (limit 52); gain error after trim -0.010 to -0.025% (within 0.1%).
   * - P6-3
     - The strongest corner was named wrongly (ss_cold) and L <= 0.8 under mismatch could not hold with L = 0.6 at tt.
     - serious
     - The strongest case is ff devices, high res and cap and a 130 nA reference, at the supply and temperature of a sweep (make strongest: 1.98 V, 0 C); the six mismatch seeds run there; R sized so that L stays far below 0.8.
     - Command bench strongest (sweep, make strongest); loops at ff_hot runs the strongest case: own rows ppfb_loop_gain_mismatch (mean + 3 sigma), pm_differential_mismatch, step_overshoot_mismatch, pm_differential_strongest.
     - make strongest (06:43 UTC, same commit): L at code 7 is 0.420 at 1.98 V and 0 C, the largest of nine points (0.385 at 1.62 V, 70 C), and the margin least there (72.6 deg). Revision run: over the six seeds L is 0.55 at mean + 3 sigma, the margin at least 71.7 deg and the step overshoot at most 0.72%.
   * - P6-4
     - The FVF loops lose their margin when IB2 drops and Gm rises.
     - serious
     - IB2 = IB1 = 50 nA; currents scaled together with widths, so the main crossover falls with the FVF's.
     - ota_loops (FVF margin and FVF-to-main ratio at every code) on the extracted OTA; the strongest-case sweep prints both.
     - Block run: FVF margin 66.2 to 68.3 deg and 8.2 to 13.4 times the main crossover at every code and corner (06:43 UTC, same commit); sweep: 67.4 deg and 5.8 times in the strongest case.
   * - P6-5
     - A much larger R undoes the degeneration: the class AB swing R I_id / 2 grows and the step overshoots.
     - serious
     - R held at 780k by the strongest case; the degeneration at 400k (not scaled with R: the noise estimate would rise about 7% at ff_hot), the swing printed.
     - step_overshoot_codes, step_overshoot_trimmed, step_overshoot_mismatch; trimmed prints x_swing_v.
     - Revision run: step overshoot at most 0.05% at every code and corner, 0.72% on the six seeds of the strongest case; the swing across R1 and R2 on the full-scale steps is 0.27 to 0.43 V (ff_hot to ss_cold), against about 0.2 V planned (doc/design-notes.md, 'Half the power').
   * - P6-6
     - After a long clock stop at 1.98 V, code 0, no hold was valid for many periods.
     - high
     - Detector against vcm; followers; cmfb clamp.
     - restart rows, signoff/spicla_sh.toml.
     - Restart run: valid from period 1 from the hold's point, at most 4.
   * - P6-7
     - Datasheet claims on common mode, timing, iref and per-code gain error exceeded the runs.
     - medium
     - Claims narrowed; per-code gain error withdrawn.
     - Datasheet.
     - Restart run figures in doc/datasheet.md.

Mismatch rows
-------------

Each own mismatch row runs signoff's fixed seeds (sample k runs with ``.option seed=k``), and every
sample must hold, except ppfb_loop_gain_mismatch, which judges mean + 3 sigma. Figures are from the sign-off run (every leaf extracted); the schematic run's
worst sample (OTA schematic, other blocks with estimated wire loads) is in brackets.

.. list-table::
   :header-rows: 1
   :widths: 18 16 10 30 26

   * - row
     - figure, bound
     - seeds, corner
     - covers
     - leaves out
   * - ``supply_current_mismatch``
     - supply.idd_ua <= 3.0 uA; 1.63 uA (1.56)
     - 20, tt
     - Whole S/H supply current at codes 0 and 7, clock running, full-scale input, reference included: class AB quiescent current set by the input quad, FVF and M3/M4 matching, and the bias mirrors.
     - Other corners (the specification sets supply current at 1.8 V, 27 C only); codes 1 to 6; error of the reference current itself.
   * - ``function_mismatch``
     - function.held_error_mv <= 9.5 mV; 0.21 mV = 0.05 LSB (0.27)
     - 10, tt
     - Held error over the 16-step ramp and the full-scale reversals at code 5, whole S/H: offset storage in reset, charge-injection imbalance, hold-capacitor mismatch in the gain.
     - Corners other than tt (the trimmed bench judges them, nominal devices); the trim search under mismatch; the pedestal statistic (its own locked row).
   * - ``ota_hold_cm_mismatch``
     - ota_hold.out_cm_mv within +/-30 mV; -22 mV (-13)
     - 10, ss_cold
     - Output common mode against vcm in hold at mid-scale, codes 7 and 0, switched-capacitor CMFB running: M7 against its bias replica, M4 against M3 and M5 (R3).
     - Codes 1 to 6 (ota_loops prints them nominal); the common-mode excursion during a step; other corners.
   * - ``ota_hold_current_mismatch``
     - ota_hold.ota_iq_ua <= 2.4 uA; 1.13 uA (1.14)
     - 10, ss_cold
     - OTA quiescent current in hold at mid-scale, codes 7 and 0; the bound is the 3.0 uA supply row less the bias (0.35 uA) and clock generator (0.25 uA) budgets.
     - Peak class AB current in a step; the sample phase; other corners.
   * - ``startup_release_mismatch``
     - startup_trip.release_margin_mv >= 50 mV; 96.5 mV (restart run)
     - 10, ss_hot
     - Start-up detector (lvt sense pair XSU1, XSU2 against XSUR at vcm, inverter, followers, cmfb clamp): lowest output common mode in operation (vdd/2 - 30 mV) less the level at which both outputs together release it, the detector's worst point in operation.
     - The start-up transient itself (the locked startup row, every corner); the release level at sf hot, where start-up is hardest (the startup row passes there at 1.62 and 1.98 V, run once).
   * - ``ppfb_loop_gain_mismatch``, ``pm_differential_mismatch``, ``step_overshoot_mismatch``
     - L <= 0.8 at mean + 3 sigma: 0.379 (largest seed 0.358); margin >= 60 deg: 69.2 deg; overshoot <= 5%: 1.98% (loops at ff_hot, `signoff sim`, 2026-12-25 04:47 UTC; at ss_cold before: 0.23, 79.1 deg, 0.08%)
     - 6, ff_hot (the strongest case built from its models: ff, high res and cap, 130 nA, 1.98 V, 0 C)
     - The PPFB loop, the differential loop and the step at code 7, where the positive feedback is strongest (make strongest, design notes).
     - Other codes and corners under mismatch; the FVF loops under mismatch.

Loop figures and their netlists
-------------------------------

- pm_differential and pm_cmfb (locked rows) and the three loop mismatch rows: benches/loops.py on
  the extracted leaves inside the whole S/H, at the five corners (mismatch rows at ss_cold).
- PPFB loop gain L, FVF margin and crossover, open-loop gain, output common mode and M7 current
  (block figures, R2, R3, R5, R6): benches/blocks/ota_loops.py on the extracted OTA (block runs)
  and on every extracted leaf (crossings). Its loop
  breaks find M5 (gate on one of X and Y, a source or drain on the other) and M1C (gate on D, a
  source or drain on A) and M7 (gate on cmfb, a source or drain on N) by their nets, so the same
  edits hold on the schematic and on the extracted OTA (spicla/netlist.py, tests/test_netlist.py).
- The OTA's own row (open-loop gain, OTA sign-off): benches/blocks/ota_gain.sp on the extracted
  OTA alone, its bias from the bench.
- The input window (R1): benches/blocks/ota_window.sp on the schematic only, as it reads device
  operating points by name.

Crossings
---------

``make crossings`` (benches/crossings.py) of 2026-12-24 17:18 UTC, 42 cases, one nominal run each
(no mismatch samples): the short block benches and the function deck where the specification's
ranges cross and the four corners do not reach. Cases: ff devices at 1.98 V, 70 C with high
resistance and MIM (``ff_hot_rchigh``); ss devices at 1.62 V, 0 C with low ones
(``ss_cold_rclow``); sf and fs at 1.8 V, 27 C (``sf_room``, ``fs_room``); ss at 1.98 V, 0 C
(``ss_cold_1v98``); ff at 1.62 V, 70 C (``ff_hot_1v62``), these four with typical passives; and at
tt the reference at 70 and 130 nA, the bench clock at 30% and 70% duty cycle and with 500 ns edges.
Each figure is the worst of the bench's printed values against the budget of the row or plan
figure it bears on; ota_window runs on the OTA's schematic (it reads devices by name), the other
benches on the extracted leaves. All 42 cases pass, as they did in the run of 08:52 UTC with only
the OTA extracted; none needed a mend, so no crossing became a
corner of its own (fs_cold, the own corner, came from the start-up detector's case). The lines are
those of the run's summary (build/crossings/summary.txt), rounded to what the benches resolve.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 6 62

   * - case
     - bench
     - netlist
     - verdict
     - worst figures (budget)
   * - ``ff_hot_rchigh``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``ff_hot_rchigh``
     - ota_loops
     - leaves extracted
     - pass
     - ppfb_loop_gain 0.252 (L <= 0.8); fvf_pm_deg 64.8 (FVF PM >= 60 deg); fvf_to_main_ratio 7.49 (FVF >= 5x main crossover); out_cm_err_mv 18.7 (common mode within +/-30 mV); ota_gain_db 67.5 (A beta >= 330 at beta 0.85)
   * - ``ff_hot_rchigh``
     - switch_ron
     - leaves extracted
     - pass
     - ron_s1_kohm 3.81 (S1 <= 50k); ron_s1a_kohm 4.72 (S1a <= 130k); ron_s2_kohm 9.13 (S2 <= 300k)
   * - ``ff_hot_rchigh``
     - clk_timing
     - leaves extracted
     - pass
     - nonoverlap_12_ns 65.0 (20 to 200 ns); nonoverlap_21_ns 66.4 (20 to 200 ns); p1a_lead_ns 60.5 (20 to 200 ns); skew_ns 0.58 (skew <= 2 ns); rise_ns 1 (edge <= 20 ns); fall_ns 0.89 (edge <= 20 ns); idd_ua 0.0841 (clkgen <= 0.25 uA)
   * - ``ff_hot_rchigh``
     - function
     - leaves extracted
     - pass
     - held_error_mv 0.184 (held error <= 9.5 mV)
   * - ``ss_cold_rclow``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.355 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``ss_cold_rclow``
     - ota_loops
     - leaves extracted
     - pass
     - ppfb_loop_gain 0.161 (L <= 0.8); fvf_pm_deg 61.8 (FVF PM >= 60 deg); fvf_to_main_ratio 12.7 (FVF >= 5x main crossover); out_cm_err_mv -5.07 (common mode within +/-30 mV); ota_gain_db 65.5 (A beta >= 330 at beta 0.85)
   * - ``ss_cold_rclow``
     - switch_ron
     - leaves extracted
     - pass
     - ron_s1_kohm 20.4 (S1 <= 50k); ron_s1a_kohm 59.0 (S1a <= 130k); ron_s2_kohm 59.0 (S2 <= 300k)
   * - ``ss_cold_rclow``
     - clk_timing
     - leaves extracted
     - pass
     - nonoverlap_12_ns 113.1 (20 to 200 ns); nonoverlap_21_ns 116.2 (20 to 200 ns); p1a_lead_ns 100.8 (20 to 200 ns); skew_ns 1.72 (skew <= 2 ns); rise_ns 1.9 (edge <= 20 ns); fall_ns 1.55 (edge <= 20 ns); idd_ua 0.0581 (clkgen <= 0.25 uA)
   * - ``ss_cold_rclow``
     - function
     - leaves extracted
     - pass
     - held_error_mv 0.223 (held error <= 9.5 mV)
   * - ``sf_room``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``sf_room``
     - ota_loops
     - leaves extracted
     - pass
     - ppfb_loop_gain 0.21 (L <= 0.8); fvf_pm_deg 63.5 (FVF PM >= 60 deg); fvf_to_main_ratio 10 (FVF >= 5x main crossover); out_cm_err_mv 2.1 (common mode within +/-30 mV); ota_gain_db 66.8 (A beta >= 330 at beta 0.85)
   * - ``sf_room``
     - switch_ron
     - leaves extracted
     - pass
     - ron_s1_kohm 8.57 (S1 <= 50k); ron_s1a_kohm 6.97 (S1a <= 130k); ron_s2_kohm 18.8 (S2 <= 300k)
   * - ``sf_room``
     - clk_timing
     - leaves extracted
     - pass
     - nonoverlap_12_ns 80.1 (20 to 200 ns); nonoverlap_21_ns 81.8 (20 to 200 ns); p1a_lead_ns 73.7 (20 to 200 ns); skew_ns 0.86 (skew <= 2 ns); rise_ns 1.4 (edge <= 20 ns); fall_ns 1.01 (edge <= 20 ns); idd_ua 0.0671 (clkgen <= 0.25 uA)
   * - ``sf_room``
     - function
     - leaves extracted
     - pass
     - held_error_mv 0.168 (held error <= 9.5 mV)
   * - ``fs_room``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``fs_room``
     - ota_loops
     - leaves extracted
     - pass
     - ppfb_loop_gain 0.205 (L <= 0.8); fvf_pm_deg 62.9 (FVF PM >= 60 deg); fvf_to_main_ratio 9.42 (FVF >= 5x main crossover); out_cm_err_mv 10.7 (common mode within +/-30 mV); ota_gain_db 66.5 (A beta >= 330 at beta 0.85)
   * - ``fs_room``
     - switch_ron
     - leaves extracted
     - pass
     - ron_s1_kohm 8.16 (S1 <= 50k); ron_s1a_kohm 18.7 (S1a <= 130k); ron_s2_kohm 20.7 (S2 <= 300k)
   * - ``fs_room``
     - clk_timing
     - leaves extracted
     - pass
     - nonoverlap_12_ns 80.9 (20 to 200 ns); nonoverlap_21_ns 83.0 (20 to 200 ns); p1a_lead_ns 73.2 (20 to 200 ns); skew_ns 1.13 (skew <= 2 ns); rise_ns 1.2 (edge <= 20 ns); fall_ns 1.26 (edge <= 20 ns); idd_ua 0.0681 (clkgen <= 0.25 uA)
   * - ``fs_room``
     - function
     - leaves extracted
     - pass
     - held_error_mv 0.211 (held error <= 9.5 mV)
   * - ``ss_cold_1v98``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``ss_cold_1v98``
     - ota_loops
     - leaves extracted
     - pass
     - ppfb_loop_gain 0.209 (L <= 0.8); fvf_pm_deg 63.1 (FVF PM >= 60 deg); fvf_to_main_ratio 9.76 (FVF >= 5x main crossover); out_cm_err_mv 1.73 (common mode within +/-30 mV); ota_gain_db 67.5 (A beta >= 330 at beta 0.85)
   * - ``ss_cold_1v98``
     - switch_ron
     - leaves extracted
     - pass
     - ron_s1_kohm 8.84 (S1 <= 50k); ron_s1a_kohm 12.5 (S1a <= 130k); ron_s2_kohm 23.0 (S2 <= 300k)
   * - ``ss_cold_1v98``
     - clk_timing
     - leaves extracted
     - pass
     - nonoverlap_12_ns 71.9 (20 to 200 ns); nonoverlap_21_ns 73.5 (20 to 200 ns); p1a_lead_ns 65.2 (20 to 200 ns); skew_ns 1.04 (skew <= 2 ns); rise_ns 1.1 (edge <= 20 ns); fall_ns 1.17 (edge <= 20 ns); idd_ua 0.0745 (clkgen <= 0.25 uA)
   * - ``ss_cold_1v98``
     - function
     - leaves extracted
     - pass
     - held_error_mv 0.161 (held error <= 9.5 mV)
   * - ``ff_hot_1v62``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``ff_hot_1v62``
     - ota_loops
     - leaves extracted
     - pass
     - ppfb_loop_gain 0.206 (L <= 0.8); fvf_pm_deg 63.5 (FVF PM >= 60 deg); fvf_to_main_ratio 9.43 (FVF >= 5x main crossover); out_cm_err_mv 13.8 (common mode within +/-30 mV); ota_gain_db 65.7 (A beta >= 330 at beta 0.85)
   * - ``ff_hot_1v62``
     - switch_ron
     - leaves extracted
     - pass
     - ron_s1_kohm 8.03 (S1 <= 50k); ron_s1a_kohm 10.0 (S1a <= 130k); ron_s2_kohm 18.2 (S2 <= 300k)
   * - ``ff_hot_1v62``
     - clk_timing
     - leaves extracted
     - pass
     - nonoverlap_12_ns 91.5 (20 to 200 ns); nonoverlap_21_ns 93.7 (20 to 200 ns); p1a_lead_ns 83.9 (20 to 200 ns); skew_ns 0.85 (skew <= 2 ns); rise_ns 1.4 (edge <= 20 ns); fall_ns 1.09 (edge <= 20 ns); idd_ua 0.0619 (clkgen <= 0.25 uA)
   * - ``ff_hot_1v62``
     - function
     - leaves extracted
     - pass
     - held_error_mv 0.231 (held error <= 9.5 mV)
   * - ``iref70n``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``iref70n``
     - ota_loops
     - leaves extracted
     - pass
     - ppfb_loop_gain 0.154 (L <= 0.8); fvf_pm_deg 64.2 (FVF PM >= 60 deg); fvf_to_main_ratio 11.1 (FVF >= 5x main crossover); out_cm_err_mv 7.39 (common mode within +/-30 mV); ota_gain_db 65.6 (A beta >= 330 at beta 0.85)
   * - ``iref70n``
     - function
     - leaves extracted
     - pass
     - held_error_mv 0.225 (held error <= 9.5 mV)
   * - ``iref130n``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``iref130n``
     - ota_loops
     - leaves extracted
     - pass
     - ppfb_loop_gain 0.262 (L <= 0.8); fvf_pm_deg 62.4 (FVF PM >= 60 deg); fvf_to_main_ratio 8.58 (FVF >= 5x main crossover); out_cm_err_mv 5.02 (common mode within +/-30 mV); ota_gain_db 67.5 (A beta >= 330 at beta 0.85)
   * - ``iref130n``
     - function
     - leaves extracted
     - pass
     - held_error_mv 0.151 (held error <= 9.5 mV)
   * - ``duty30``
     - clk_timing
     - leaves extracted
     - pass
     - nonoverlap_12_ns 79.5 (20 to 200 ns); nonoverlap_21_ns 81.4 (20 to 200 ns); p1a_lead_ns 72.6 (20 to 200 ns); skew_ns 0.9 (skew <= 2 ns); rise_ns 1.3 (edge <= 20 ns); fall_ns 1.1 (edge <= 20 ns); idd_ua 0.0675 (clkgen <= 0.25 uA)
   * - ``duty30``
     - function
     - leaves extracted
     - pass
     - held_error_mv 0.184 (held error <= 9.5 mV)
   * - ``duty70``
     - clk_timing
     - leaves extracted
     - pass
     - nonoverlap_12_ns 79.5 (20 to 200 ns); nonoverlap_21_ns 81.4 (20 to 200 ns); p1a_lead_ns 72.5 (20 to 200 ns); skew_ns 0.95 (skew <= 2 ns); rise_ns 1.3 (edge <= 20 ns); fall_ns 1.11 (edge <= 20 ns); idd_ua 0.0675 (clkgen <= 0.25 uA)
   * - ``duty70``
     - function
     - leaves extracted
     - pass
     - held_error_mv 0.179 (held error <= 9.5 mV)
   * - ``edge500n``
     - clk_timing
     - leaves extracted
     - pass
     - nonoverlap_12_ns 79.5 (20 to 200 ns); nonoverlap_21_ns 81.4 (20 to 200 ns); p1a_lead_ns 76.3 (20 to 200 ns); skew_ns 0.95 (skew <= 2 ns); rise_ns 1.3 (edge <= 20 ns); fall_ns 1.11 (edge <= 20 ns); idd_ua 0.0764 (clkgen <= 0.25 uA)
   * - ``edge500n``
     - function
     - leaves extracted
     - pass
     - held_error_mv 0.181 (held error <= 9.5 mV)

Model, noise and planted faults
-------------------------------

The model rows and the noise row come from the sign-off run of 2026-12-24 18:00 UTC
(``signoff run signoff/spicla.toml``). At each corner the model bench (benches/model.py) runs the
trim search, then block runs of the whole S/H with every leaf extracted at the chosen code: DC holds
at nine inputs from -0.5 to +0.5 V (transfer, pedestal, and slewing and settling from the two
full-scale holds), and the noise estimate. It fits the parameters, writes them beside the run,
and runs the model in Icarus on the ramp and full-scale steps (noise off) and on a 1024-point
coherent sine, 31 cycles at 1.0 Vpp, with noise on (seed 1). The transistor ramp that the model
is compared with is a separate run; no parameter is fitted to it.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 14 14 14

   * - corner
     - trim code
     - SNDR (dB)
     - SFDR (dB)
     - agreement (mV)
     - noise (uV rms)
   * - tt
     - 6
     - 67.9
     - 86.2
     - 0.10
     - 144.2
   * - ss_cold
     - 7
     - 68.3
     - 86.5
     - 0.09
     - 137.9
   * - ss_hot
     - 7
     - 67.2
     - 85.5
     - 0.09
     - 155.7 (missed)
   * - ff_hot
     - 7
     - 67.3
     - 85.5
     - 0.11
     - 154.9 (missed)
   * - fs_cold
     - 7
     - 68.2
     - 86.4
     - 0.09
     - 139.5

The noise column is the noise bench's, at code 5; the model draws its noise from the same
estimate at the trimmed code. The SNDR lies 3.9 to 4.2 dB below the kT/C limit of the 2 pF hold
capacitors at each corner's temperature (71.2 to 72.2 dB, from 87 to 97 uV rms), because the OTA
and switch noise of the hold phase (107 to 122 uV) is larger than the kT/C itself; distortion adds
nothing visible (SFDR above 85 dB).
In the OTA-only run the model agreed with the transistors within 1.3 uV; with every leaf extracted
the ramp's inner samples still agree within 8 uV at tt, and the difference of 0.09 to 0.11 mV sits
on the full-scale samples: the transistor run held +0.499862 V at +FS where the model's DC holds
give +0.499963 V, and its three -FS samples spread over 0.1 mV (-0.499913, -0.499821,
-0.499921 V), which is about what the transient benches resolve (reltol 1e-4 of 0.5 V is 50 uV).
The row's limit is 1 mV. The repair run traced that spread to hold-mode feedthrough instead: the
middle -FS sample is held while the input steps to +FS, and a held value moves by 80 uV for a
0.8 V step during its hold (-80 dB; M4-1).

In the repair run the model bench gives an SNDR of 66.7 to 67.9 dB, an SFDR of 84.9 to 86.2 dB,
agreement within 0.09 to 0.12 mV and trajectories within 0.02 to 0.07 mV 6 us after clk falls,
with code 7 at every corner; the noise it draws from the estimate now includes the sampling phase
(144.1 to 165.5 uV rms).
tests/test_model.py checks that a model whose parameters are all zero misses the agreement row on
a transistor ramp (tests/cases/model_ramp_tt.txt), and that the model and its parameter reader
refuse a missing, garbled, reordered or incomplete parameter file.

Planted faults, each a patch that signoff applies to a copy:

.. list-table::
   :header-rows: 1
   :widths: 28 40 16 16

   * - patch
     - slip
     - caught by
     - result
   * - tests/faults/s2_pmos_on_true_phase.patch
     - the PMOS of one flip switch on p2 instead of p2b
     - function_typical
     - caught (sign-off run, layouts redrawn from the patched schematic): 140 mV at tt; 140.6 mV in the repair run
   * - tests/faults/cmfb_sense_cap_decimal.patch
     - C4 sense capacitors drawn 77.6 um square instead of 7.76 um: 24 pF on each output
     - model_agreement_typical
     - caught (sign-off run, layouts redrawn from the patched schematic): 4.75 mV at tt; 4.0 mV with only the OTA drawn; 3.43 mV in the repair run
   * - tests/faults/layout_dummy_resistor_floating.patch
     - a dummy resistor with one head open in the drawn OTA
     - lvs:spicla_ota
     - caught (OTA sign-off; repair run)
   * - tests/faults/top_port_wired_by_name.patch
     - the top level wires each leaf port to the bus of its own name: the OTA's inp and inn on the macro's inputs
     - lvs:spicla_sh
     - caught (macro sign-off; repair run)
   * - tests/faults/ota_trim_diodes_left_out.patch
     - the trim pins' antenna diodes left out of the OTA, schematic and layout alike, so that LVS still matches
     - antenna_violations
     - caught (repair run): 3 violations
   * - tests/faults/lef_met5_over_rings.patch
     - the LEF blocks met5 over the whole macro, rings included, as L6 first had it
     - integration_supply
     - caught (repair run): the stock flow's grid refuses VDD (PDN-0006)

With the C4 slip (OTA-only run) the outputs settle with a 4.3 us time constant instead of
0.84 us, and in the sample phase they no longer return fully to the common mode, so a held value depends on the one
before it: the same input held 1.6 mV nearer its target after a full-scale reversal than on the
ramp. The model carries the slower settling (its SNDR falls to 54.6 dB and its SFDR to 56.5 dB)
but has no memory between samples, so the agreement row catches the slip. Four slips aimed at the
output cascodes' bias, so that the outputs would leave saturation at the ends of the swing, were
tried first and moved no model figure: the PMOS cascode's bias diode as a standard instead of an
lvt device, its current sink ten times wide, the NMOS cascode's current source with W and L
swapped, and the CMFB sensing outp alone so that outn swings twice as far. The DC holds at tt and
ss_cold gave a cubic term of at most 0.0034 /V^2 (0.4 mV at full scale, third harmonic below -80
dBc), because the weak-inversion cascodes keep more than 0.2 V of margin at each end of the swing.
These were development runs of the DC-hold transient alone, not kept.
