Design review table
===================

The plan was reviewed before any circuit was drawn (findings R1 to R9), and a second reading of
the plan added two cases (C1, C2). The review of the first whole S/H added M2-1 to M2-6. Each line
names the bench or test that covers the finding and its latest result, and every figure names its
netlist. The runs are:

- "Sign-off run": ``signoff run signoff/spicla.toml`` of 2026-12-24 08:06 UTC. Every S/H row
  simulates the extracted OTA (layout/ota.py, Magic, wiring capacitance); the other blocks are
  schematics with their estimated wire loads. Corners tt, ss_cold, ss_hot, ff_hot and the own
  corner fs_cold.
- "Schematic run": ``make schematic`` of 2026-12-24 08:27 UTC, the same rows with the OTA's
  schematic (no wiring).
- "OTA sign-off": ``signoff run signoff/ota.toml`` of 2026-12-24 08:43 UTC (DRC, LVS, extraction,
  the OTA's own row, the layout fault).
- "Block runs": ``make blocks`` of 2026-12-24 08:42 UTC at the four corners: ota_loops on the
  extracted OTA, ota_window on the schematic (it reads device operating points by name),
  switch_ron and clk_timing (no OTA).
- "Crossings": ``make crossings`` (table below).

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
     - Block runs (schematic): window (from vcm) -0.45/+0.45 V at tt and ff_hot, -0.35/+0.45 V at ss_cold, -0.41/+0.45 V at ss_hot (sweep ends at +/-0.45 V); least margin over vcm +/- 0.3 V is M1C at 45 mV (ss_cold). Crossings (schematic): -0.35/+0.45 V at worst (ss, 1.62 V, 0 C, low passives).
   * - R2
     - PPFB stability judged by alpha; L = gm5 (R || r_eq) decides latch-up.
     - high
     - R = 250k (350k until the drawn X/Y wiring made the step overshoot); L printed per code and corner; the transient rows prove the load works.
     - benches/blocks/ota_loops.py (L per code by a DC-closed break of the M5 gates); own row ppfb_loop_gain_mismatch.
     - Block runs (extracted): L at code 7 is 0.21 (tt), 0.21 (ss_cold), 0.21 (ss_hot), 0.20 (ff_hot) with R = 250k. Six mismatch seeds at code 7, ss_cold (sign-off run, extracted): 0.17 to 0.25 (schematic run 0.16 to 0.22). Crossings (extracted): 0.26 at most (reference at 130 nA; ff with high passives 0.26).
   * - R3
     - The trim code moves the output stage's balance.
     - high
     - M4 segmented on the trim pins with M5 (I4 = 2 IB1 at every code); every mirror of equal finger width; M7 takes half of I4.
     - ota_loops (output common mode and M7 current per code); supply at codes 0 and 7; pedestal at code 0.
     - Block runs (extracted): output common mode -4.6 to +19.6 mV from vcm over all codes and corners (limit +/-30 mV), M7 83 to 147 nA. Sign-off run: supply 1.49 uA at tt; pedestal within +/-0.05 mV; own rows ota_hold_cm_mismatch -21 mV worst of 10 seeds (ss_cold).
   * - R4
     - No overshoot budget; the trim has nothing to choose if every code overshoots 10%.
     - high
     - 200 kOhm source degeneration on the input and FVF devices; R1 = R2 = 250k against the drawn X/Y wiring; NoEligibleCode when no code is eligible.
     - trimmed prints overshoot per code; tests/test_trim.py (no eligible code, 10% not eligible); own rows step_overshoot_codes and step_overshoot_trimmed (5% at every code and corner) and step_overshoot_mismatch.
     - Sign-off run (extracted): overshoot under 0.01% at every code and corner (own rows step_overshoot_codes and step_overshoot_trimmed, limit 5%); before R = 250k the extracted OTA overshot 3.9% at tt and 8.9% at fs_cold, code 7 (design notes). Mismatch at code 7, ss_cold: at most 0.03%.
   * - R5
     - The simple output stage cannot reach the gain budget.
     - high
     - Weak-inversion cascodes on both output branches; PPFB raises the gain with the code.
     - ota_loops (open-loop gain per code); trimmed gain error.
     - Block runs (extracted): 66.0 to 67.9 dB over codes and corners, rising with the code. OTA sign-off: own row ota_open_loop_gain 66.0 dB at worst (limit 52). Sign-off run: gain error after trim -0.04 to -0.05%.
   * - R6
     - FVF local loops have almost no phase margin.
     - high
     - IB2 = IB1, 100 fF at node C, small gates on nodes A and D.
     - ota_loops (Middlebrook injection at the gate of M1C).
     - Block runs (extracted): 61.8 deg (ff_hot) to 64.9 deg (ss_cold), crossing 1.3 to 1.7 MHz, 9.0 to 12 times the main crossover; on the schematic 65 to 69 deg. Crossings (extracted): 61.9 deg at worst (ss, low passives), at least 7.4 times the main crossover (ff, high passives).
   * - R7
     - Transmission gates have a dead band near vdd/2 at ss_cold; the reset loop was not checked.
     - critical
     - lvt transmission gates; loops in reset and at +/-FS.
     - benches/blocks/switch_ron.sp; loops (reset and hold at +/-FS).
     - Block runs, ss_cold: S1 20.4 kOhm (budget 50), S1a 58.9 (130), S2 58.9 (300). Sign-off run (extracted): least differential margin 78.3 deg (fs_cold), reset included.
   * - R8
     - Full-scale hold step taken as 0.5 V per side.
     - minor
     - 0.5 V differential step, both polarities.
     - trimmed (steps of both signs).
     - Sign-off run (extracted): settling 3.2 to 4.9 us (schematic run 4.6 to 5.4 us).
   * - R9
     - Output swing rule centred on 0.9 V.
     - minor
     - Rule around vdd/2 at 1.62 V.
     - trimmed INL at ss_cold and ss_hot.
     - Sign-off run (extracted): INL under 0.01% FS at ss_cold, ss_hot and fs_cold (the benches resolve about 0.1 mV).
   * - C1
     - Mismatch was run only at code 0; a trimmed part with 15% more IB1 could lose its margin when cold.
     - high in the plan
     - Nominal L is 0.28 at code 7 (not 0.8) and the degeneration removes the overshoot; the case was run as suggested.
     - loops bench at ss_cold: six fixed mismatch seeds at code 7, with own rows ppfb_loop_gain_mismatch (L <= 0.8), pm_differential_mismatch (>= 60 deg) and step_overshoot_mismatch (<= 5%).
     - Sign-off run (loops at ss_cold, extracted): L 0.17 to 0.25, least margin 78.8 deg, overshoot at most 0.03%.
   * - C2
     - A full-scale reversal drives the OTA inputs about twice as far as the window allows for.
     - high in the plan
     - trimmed steps from +FS to -FS and back on consecutive samples at every corner and includes them in held_error_mv; it also prints the largest summing-node excursion.
     - trimmed (summing_excursion_v); ota_window.
     - Sign-off run (extracted): excursion 0.26 to 0.29 V (inside the -0.35/+0.45 V window at ss_cold); held error with the reversals 0.23 to 0.24 mV.
   * - M2-1
     - ``make sim`` failed on a fresh machine: only ``make test`` built the Python environment.
     - high
     - The Makefile builds build/venv (numpy, pytest, matplotlib, gdstk) for every target that needs it; ``.ci/run`` only checks the system packages and tools.
     - ``make sim`` and ``.ci/run`` in a clean clone with an empty HOME.
     - Fresh clones with an empty HOME on 2026-12-24: ``make sim`` built the environment, printed the 18 held samples and wrote build/sim/function_tt.png (1 min 21 s); ``.ci/run`` passed in 16 min 20 s on 8 cores (signoff/spicla.toml OPEN on the two model rows only, signoff/ota.toml PASS).
   * - M2-2
     - The function plot's title said "tt" whatever corner was run.
     - minor
     - benches/plot_function.py reads the corner, supply and temperature from the run's deck and the netlist kind from its cells file.
     - tests/test_plot_title.py (extracted and schematic runs, a run without a corner line).
     - 3 tests pass; doc/function_tt.png reads "tt (1.8 V, 27 C), extracted OTA, other cells schematic".
   * - M2-3
     - Hold INL is defined on the extracted OTA, but was met on the schematic.
     - high
     - The OTA is drawn (layout/ota.py), passes DRC and LVS, and its extracted netlist replaces the schematic in every S/H bench (``[[cell]] ota`` with ``parasitics = "c"``).
     - Sign-off run (hold_inl at five corners, extracted); OTA sign-off.
     - INL under 0.01% FS at every corner on the extracted OTA (0.0003% as printed); DRC, LVS and extraction pass; 137.7 x 121.8 um.
   * - M2-4
     - The four corners miss the crossings of passives against devices, of supply against temperature, and the bench's reference, duty cycle and edges.
     - medium
     - ``make crossings`` runs the short benches and the function deck once at each crossing; the fs, 1.62 V, 0 C case is kept as the own corner fs_cold.
     - benches/crossings.py, tests/test_crossings.py; table "Crossings" below.
     - All cases pass their budgets (table below).
   * - M2-5
     - Mismatch of supply current and held error was not run: the class AB quiescent current rests on the input quad's and M3/M4's matching.
     - medium
     - Own rows with fixed seeds: supply_current_mismatch (20 seeds, tt), function_mismatch (10 seeds, tt), ota_hold_cm_mismatch and ota_hold_current_mismatch (10 seeds, ss_cold).
     - Sign-off run; table "Mismatch rows" below.
     - Supply 1.54 uA at worst (limit 3.0); held error 0.26 mV (9.5); hold common mode -21 mV (+/-30); OTA current 1.09 uA (2.4).
   * - M2-6
     - The start-up detector's single-device trip spreads to 0.57 V (fs, cold), above the lowest output in operation (0.56 V at fs, 1.62 V, 0 C).
     - medium
     - No change: the detector fires only while both outputs are low, and with outp + outn fixed its sense current is least at zero differential, so its worst point in operation is both outputs at the lowest common mode. Own row startup_release_mismatch (10 seeds, fs_cold) holds that margin to 50 mV.
     - benches/startup_trip.sp (single-device trips and the release level of both together, one OTA); own corner fs_cold.
     - Release margin 201 mV at worst (extracted; 195 mV on the schematic); a single device alone trips 37 to 59 mV above the lowest output, which is why the margin is taken on both together. Start-up row: 1 cycle at every corner, fs_cold included.

Mismatch rows
-------------

Each own mismatch row runs signoff's fixed seeds (sample k runs with ``.option seed=k``), and every
sample must hold. Figures are from the sign-off run (extracted OTA); the schematic run's worst
sample is in brackets.

.. list-table::
   :header-rows: 1
   :widths: 18 16 10 30 26

   * - row
     - figure, bound
     - seeds, corner
     - covers
     - leaves out
   * - ``supply_current_mismatch``
     - supply.idd_ua <= 3.0 uA; 1.54 uA (1.56)
     - 20, tt
     - Whole S/H supply current at codes 0 and 7, clock running, full-scale input, reference included: class AB quiescent current set by the input quad, FVF and M3/M4 matching, and the bias mirrors.
     - Other corners (the specification sets supply current at 1.8 V, 27 C only); codes 1 to 6; error of the reference current itself.
   * - ``function_mismatch``
     - function.held_error_mv <= 9.5 mV; 0.26 mV = 0.07 LSB (0.27)
     - 10, tt
     - Held error over the 16-step ramp and the full-scale reversals at code 5, whole S/H: offset storage in reset, charge-injection imbalance, hold-capacitor mismatch in the gain.
     - Corners other than tt (the trimmed bench judges them, nominal devices); the trim search under mismatch; the pedestal statistic (its own locked row).
   * - ``ota_hold_cm_mismatch``
     - ota_hold.out_cm_mv within +/-30 mV; -21 mV (-13)
     - 10, ss_cold
     - Output common mode against vcm in hold at mid-scale, codes 7 and 0, switched-capacitor CMFB running: M7 against its bias replica, M4 against M3 and M5 (R3).
     - Codes 1 to 6 (ota_loops prints them nominal); the common-mode excursion during a step; other corners.
   * - ``ota_hold_current_mismatch``
     - ota_hold.ota_iq_ua <= 2.4 uA; 1.09 uA (1.14)
     - 10, ss_cold
     - OTA quiescent current in hold at mid-scale, codes 7 and 0; the bound is the 3.0 uA supply row less the bias (0.35 uA) and clock generator (0.25 uA) budgets.
     - Peak class AB current in a step; the sample phase; other corners.
   * - ``startup_release_mismatch``
     - startup_trip.release_margin_mv >= 50 mV; 201 mV (195)
     - 10, fs_cold
     - Start-up detector (XSU1, XSU2 against XSUP, inverter, pull-ups): lowest output common mode in operation (vdd/2 - 30 mV) less the level at which both outputs together release the pull-ups, the detector's worst point in operation.
     - The start-up transient itself (the locked startup row, every corner); the release level at sf hot, where start-up is hardest (the startup row passes there at 1.62 and 1.98 V, run once).
   * - ``ppfb_loop_gain_mismatch``, ``pm_differential_mismatch``, ``step_overshoot_mismatch``
     - L <= 0.8: 0.25 (0.22); margin >= 60 deg: 78.8 deg (82.0); overshoot <= 5%: 0.03% (0.03)
     - 6, ss_cold
     - The PPFB loop, the differential loop and the step at code 7, where the positive feedback is strongest.
     - Other codes and corners under mismatch; the FVF loops under mismatch.

Loop figures and their netlists
-------------------------------

- pm_differential and pm_cmfb (locked rows) and the three loop mismatch rows: benches/loops.py on
  the extracted OTA inside the whole S/H, at the five corners (mismatch rows at ss_cold).
- PPFB loop gain L, FVF margin and crossover, open-loop gain, output common mode and M7 current
  (block figures, R2, R3, R5, R6): benches/blocks/ota_loops.py on the extracted OTA. Its loop
  breaks find M5 (gate on one of X and Y, a source or drain on the other) and M1C (gate on D, a
  source or drain on A) and M7 (gate on cmfb, a source or drain on N) by their nets, so the same
  edits hold on the schematic and on the extracted OTA (spicla/netlist.py, tests/test_netlist.py).
- The OTA's own row (open-loop gain, OTA sign-off): benches/blocks/ota_gain.sp on the extracted
  OTA alone, its bias from the bench.
- The input window (R1): benches/blocks/ota_window.sp on the schematic only, as it reads device
  operating points by name.

Crossings
---------

``make crossings`` (benches/crossings.py) of 2026-12-24 08:52 UTC, 42 cases, one nominal run each
(no mismatch samples): the short block benches and the function deck where the specification's
ranges cross and the four corners do not reach. Cases: ff devices at 1.98 V, 70 C with high
resistance and MIM (``ff_hot_rchigh``); ss devices at 1.62 V, 0 C with low ones
(``ss_cold_rclow``); sf and fs at 1.8 V, 27 C (``sf_room``, ``fs_room``); ss at 1.98 V, 0 C
(``ss_cold_1v98``); ff at 1.62 V, 70 C (``ff_hot_1v62``), these four with typical passives; and at
tt the reference at 70 and 130 nA, the bench clock at 30% and 70% duty cycle and with 500 ns edges.
Each figure is the worst of the bench's printed values against the budget of the row or plan
figure it bears on; ota_window runs on the OTA's schematic (it reads devices by name), ota_loops
and function on the extracted OTA. All 42 cases pass; none needed a mend, so no crossing became a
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
     - OTA extracted
     - pass
     - ppfb_loop_gain 0.26 (L <= 0.8); fvf_pm_deg 64.7 (FVF PM >= 60 deg); fvf_to_main_ratio 7.4 (FVF >= 5x main crossover); out_cm_err_mv 18.6 (common mode within +/-30 mV); ota_gain_db 67.5 (A beta >= 330 at beta 0.85)
   * - ``ff_hot_rchigh``
     - switch_ron
     - no OTA
     - pass
     - ron_s1_kohm 3.8 (S1 <= 50k); ron_s1a_kohm 4.7 (S1a <= 130k); ron_s2_kohm 9.1 (S2 <= 300k)
   * - ``ff_hot_rchigh``
     - clk_timing
     - no OTA
     - pass
     - nonoverlap_12_ns 52.5 (20 to 200 ns); nonoverlap_21_ns 52.5 (20 to 200 ns); p1a_lead_ns 53.2 (20 to 200 ns); skew_ns 0.1 (skew <= 2 ns); rise_ns 0.6 (edge <= 20 ns); fall_ns 0.5 (edge <= 20 ns); idd_ua 0.05 (clkgen <= 0.25 uA)
   * - ``ff_hot_rchigh``
     - function
     - OTA extracted
     - pass
     - held_error_mv 0.2 (held error <= 9.5 mV)
   * - ``ss_cold_rclow``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.35 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``ss_cold_rclow``
     - ota_loops
     - OTA extracted
     - pass
     - ppfb_loop_gain 0.16 (L <= 0.8); fvf_pm_deg 61.9 (FVF PM >= 60 deg); fvf_to_main_ratio 12.8 (FVF >= 5x main crossover); out_cm_err_mv -5.0 (common mode within +/-30 mV); ota_gain_db 65.5 (A beta >= 330 at beta 0.85)
   * - ``ss_cold_rclow``
     - switch_ron
     - no OTA
     - pass
     - ron_s1_kohm 20.4 (S1 <= 50k); ron_s1a_kohm 59.0 (S1a <= 130k); ron_s2_kohm 59.0 (S2 <= 300k)
   * - ``ss_cold_rclow``
     - clk_timing
     - no OTA
     - pass
     - nonoverlap_12_ns 84.5 (20 to 200 ns); nonoverlap_21_ns 84.5 (20 to 200 ns); p1a_lead_ns 85.3 (20 to 200 ns); skew_ns 0.1 (skew <= 2 ns); rise_ns 1.1 (edge <= 20 ns); fall_ns 0.9 (edge <= 20 ns); idd_ua 0.03 (clkgen <= 0.25 uA)
   * - ``ss_cold_rclow``
     - function
     - OTA extracted
     - pass
     - held_error_mv 0.3 (held error <= 9.5 mV)
   * - ``sf_room``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``sf_room``
     - ota_loops
     - OTA extracted
     - pass
     - ppfb_loop_gain 0.20 (L <= 0.8); fvf_pm_deg 64.1 (FVF PM >= 60 deg); fvf_to_main_ratio 10.3 (FVF >= 5x main crossover); out_cm_err_mv 2.4 (common mode within +/-30 mV); ota_gain_db 66.7 (A beta >= 330 at beta 0.85)
   * - ``sf_room``
     - switch_ron
     - no OTA
     - pass
     - ron_s1_kohm 8.6 (S1 <= 50k); ron_s1a_kohm 7.0 (S1a <= 130k); ron_s2_kohm 18.8 (S2 <= 300k)
   * - ``sf_room``
     - clk_timing
     - no OTA
     - pass
     - nonoverlap_12_ns 62.8 (20 to 200 ns); nonoverlap_21_ns 62.9 (20 to 200 ns); p1a_lead_ns 63.6 (20 to 200 ns); skew_ns 0.1 (skew <= 2 ns); rise_ns 0.9 (edge <= 20 ns); fall_ns 0.6 (edge <= 20 ns); idd_ua 0.04 (clkgen <= 0.25 uA)
   * - ``sf_room``
     - function
     - OTA extracted
     - pass
     - held_error_mv 0.2 (held error <= 9.5 mV)
   * - ``fs_room``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``fs_room``
     - ota_loops
     - OTA extracted
     - pass
     - ppfb_loop_gain 0.22 (L <= 0.8); fvf_pm_deg 62.3 (FVF PM >= 60 deg); fvf_to_main_ratio 9.2 (FVF >= 5x main crossover); out_cm_err_mv 10.4 (common mode within +/-30 mV); ota_gain_db 66.6 (A beta >= 330 at beta 0.85)
   * - ``fs_room``
     - switch_ron
     - no OTA
     - pass
     - ron_s1_kohm 8.2 (S1 <= 50k); ron_s1a_kohm 18.7 (S1a <= 130k); ron_s2_kohm 20.7 (S2 <= 300k)
   * - ``fs_room``
     - clk_timing
     - no OTA
     - pass
     - nonoverlap_12_ns 63.5 (20 to 200 ns); nonoverlap_21_ns 63.5 (20 to 200 ns); p1a_lead_ns 64.3 (20 to 200 ns); skew_ns 0.2 (skew <= 2 ns); rise_ns 0.7 (edge <= 20 ns); fall_ns 0.8 (edge <= 20 ns); idd_ua 0.04 (clkgen <= 0.25 uA)
   * - ``fs_room``
     - function
     - OTA extracted
     - pass
     - held_error_mv 0.2 (held error <= 9.5 mV)
   * - ``ss_cold_1v98``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``ss_cold_1v98``
     - ota_loops
     - OTA extracted
     - pass
     - ppfb_loop_gain 0.21 (L <= 0.8); fvf_pm_deg 63.3 (FVF PM >= 60 deg); fvf_to_main_ratio 9.8 (FVF >= 5x main crossover); out_cm_err_mv 1.8 (common mode within +/-30 mV); ota_gain_db 67.4 (A beta >= 330 at beta 0.85)
   * - ``ss_cold_1v98``
     - switch_ron
     - no OTA
     - pass
     - ron_s1_kohm 8.8 (S1 <= 50k); ron_s1a_kohm 12.5 (S1a <= 130k); ron_s2_kohm 23.0 (S2 <= 300k)
   * - ``ss_cold_1v98``
     - clk_timing
     - no OTA
     - pass
     - nonoverlap_12_ns 56.5 (20 to 200 ns); nonoverlap_21_ns 56.5 (20 to 200 ns); p1a_lead_ns 57.1 (20 to 200 ns); skew_ns 0.2 (skew <= 2 ns); rise_ns 0.8 (edge <= 20 ns); fall_ns 0.7 (edge <= 20 ns); idd_ua 0.04 (clkgen <= 0.25 uA)
   * - ``ss_cold_1v98``
     - function
     - OTA extracted
     - pass
     - held_error_mv 0.2 (held error <= 9.5 mV)
   * - ``ff_hot_1v62``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``ff_hot_1v62``
     - ota_loops
     - OTA extracted
     - pass
     - ppfb_loop_gain 0.21 (L <= 0.8); fvf_pm_deg 63.4 (FVF PM >= 60 deg); fvf_to_main_ratio 9.4 (FVF >= 5x main crossover); out_cm_err_mv 13.7 (common mode within +/-30 mV); ota_gain_db 65.7 (A beta >= 330 at beta 0.85)
   * - ``ff_hot_1v62``
     - switch_ron
     - no OTA
     - pass
     - ron_s1_kohm 8.0 (S1 <= 50k); ron_s1a_kohm 10.0 (S1a <= 130k); ron_s2_kohm 18.2 (S2 <= 300k)
   * - ``ff_hot_1v62``
     - clk_timing
     - no OTA
     - pass
     - nonoverlap_12_ns 72.2 (20 to 200 ns); nonoverlap_21_ns 72.2 (20 to 200 ns); p1a_lead_ns 73.1 (20 to 200 ns); skew_ns 0.1 (skew <= 2 ns); rise_ns 0.9 (edge <= 20 ns); fall_ns 0.7 (edge <= 20 ns); idd_ua 0.04 (clkgen <= 0.25 uA)
   * - ``ff_hot_1v62``
     - function
     - OTA extracted
     - pass
     - held_error_mv 0.3 (held error <= 9.5 mV)
   * - ``iref70n``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``iref70n``
     - ota_loops
     - OTA extracted
     - pass
     - ppfb_loop_gain 0.15 (L <= 0.8); fvf_pm_deg 64.2 (FVF PM >= 60 deg); fvf_to_main_ratio 11.1 (FVF >= 5x main crossover); out_cm_err_mv 7.4 (common mode within +/-30 mV); ota_gain_db 65.6 (A beta >= 330 at beta 0.85)
   * - ``iref70n``
     - function
     - OTA extracted
     - pass
     - held_error_mv 0.3 (held error <= 9.5 mV)
   * - ``iref130n``
     - ota_window
     - OTA schematic
     - pass
     - window_low_v -0.45 (window -0.30 V); window_high_v 0.45 (window +0.30 V)
   * - ``iref130n``
     - ota_loops
     - OTA extracted
     - pass
     - ppfb_loop_gain 0.26 (L <= 0.8); fvf_pm_deg 62.4 (FVF PM >= 60 deg); fvf_to_main_ratio 8.6 (FVF >= 5x main crossover); out_cm_err_mv 5.0 (common mode within +/-30 mV); ota_gain_db 67.5 (A beta >= 330 at beta 0.85)
   * - ``iref130n``
     - function
     - OTA extracted
     - pass
     - held_error_mv 0.2 (held error <= 9.5 mV)
   * - ``duty30``
     - clk_timing
     - no OTA
     - pass
     - nonoverlap_12_ns 62.5 (20 to 200 ns); nonoverlap_21_ns 62.5 (20 to 200 ns); p1a_lead_ns 63.2 (20 to 200 ns); skew_ns 0.1 (skew <= 2 ns); rise_ns 0.8 (edge <= 20 ns); fall_ns 0.7 (edge <= 20 ns); idd_ua 0.04 (clkgen <= 0.25 uA)
   * - ``duty30``
     - function
     - OTA extracted
     - pass
     - held_error_mv 0.2 (held error <= 9.5 mV)
   * - ``duty70``
     - clk_timing
     - no OTA
     - pass
     - nonoverlap_12_ns 62.5 (20 to 200 ns); nonoverlap_21_ns 62.5 (20 to 200 ns); p1a_lead_ns 63.2 (20 to 200 ns); skew_ns 0.1 (skew <= 2 ns); rise_ns 0.8 (edge <= 20 ns); fall_ns 0.7 (edge <= 20 ns); idd_ua 0.04 (clkgen <= 0.25 uA)
   * - ``duty70``
     - function
     - OTA extracted
     - pass
     - held_error_mv 0.2 (held error <= 9.5 mV)
   * - ``edge500n``
     - clk_timing
     - no OTA
     - pass
     - nonoverlap_12_ns 62.5 (20 to 200 ns); nonoverlap_21_ns 62.5 (20 to 200 ns); p1a_lead_ns 66.0 (20 to 200 ns); skew_ns 0.1 (skew <= 2 ns); rise_ns 0.9 (edge <= 20 ns); fall_ns 0.7 (edge <= 20 ns); idd_ua 0.05 (clkgen <= 0.25 uA)
   * - ``edge500n``
     - function
     - OTA extracted
     - pass
     - held_error_mv 0.2 (held error <= 9.5 mV)

Model, noise and planted faults
-------------------------------

The model rows and the noise row come from the sign-off run of 2026-12-24 11:12 UTC
(``signoff run signoff/spicla.toml``). At each corner the model bench (benches/model.py) runs the
trim search, then block runs of the whole S/H with the extracted OTA at the chosen code: DC holds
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
     - agreement (uV)
     - noise (uV rms)
   * - tt
     - 6
     - 67.9
     - 86.1
     - 0.7
     - 144.8
   * - ss_cold
     - 7
     - 68.3
     - 86.5
     - 1.3
     - 138.1
   * - ss_hot
     - 7
     - 67.2
     - 85.4
     - 0.6
     - 156.1 (missed)
   * - ff_hot
     - 7
     - 67.2
     - 85.5
     - 1.0
     - 155.8 (missed)
   * - fs_cold
     - 7
     - 68.0
     - 86.3
     - 0.8
     - 141.5

The noise column is the noise bench's, at code 5; the model draws its noise from the same
estimate at the trimmed code. The SNDR lies 3.9 to 4.2 dB below the kT/C limit of the 2 pF hold
capacitors at each corner's temperature (71.2 to 72.2 dB, from 87 to 97 uV rms), because the OTA
and switch noise of the hold phase (107 to 122 uV) is larger than the kT/C itself; distortion adds
nothing visible (SFDR above 85 dB).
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
     - caught (sign-off run)
   * - tests/faults/cmfb_sense_cap_decimal.patch
     - C4 sense capacitors drawn 77.6 um square instead of 7.76 um: 24 pF on each output
     - model_agreement_typical
     - agreement 4.0 mV at tt (``signoff sim ... model --corner tt`` on the patched copy)
   * - tests/faults/layout_dummy_resistor_floating.patch
     - a dummy resistor with one head open in the drawn OTA
     - lvs:ota
     - caught (OTA sign-off)

With the C4 slip the outputs settle with a 4.3 us time constant instead of 0.84 us, and in the
sample phase they no longer return fully to the common mode, so a held value depends on the one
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
