Design review table
===================

The plan was reviewed before any circuit was drawn (findings R1 to R9), and a second reading of
the plan added two cases (C1, C2). Each line names the bench or test that covers the finding and
its latest result. Every figure is from the schematic netlists. "Sign-off run" means ``signoff run
signoff/spicla.toml`` of 2026-12-24 03:59 UTC; "block runs" means ``signoff sim`` of the named block
bench at the four corners on 2026-12-24 04:10 UTC; "crossings" means the same benches at ff 70 C
1.62 V and ss 0 C 1.98 V (``--at vdd=...``) on 2026-12-24 03:55 UTC.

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
     - Block runs: window (from vcm) -0.45/+0.45 V at tt and ff_hot, -0.35/+0.45 V at ss_cold, -0.41/+0.45 V at ss_hot (sweep ends at +/-0.45 V); least margin over vcm +/- 0.3 V is M1C at 45 mV (ss_cold). Crossings: +/-0.45 V.
   * - R2
     - PPFB stability judged by alpha; L = gm5 (R || r_eq) decides latch-up.
     - high
     - R = 350k; L printed per code and corner; the transient rows prove the load works.
     - benches/blocks/ota_loops.py (L per code by a DC-closed break of the M5 gates); own row ppfb_loop_gain_mismatch.
     - Block runs: L at code 7 is 0.279 (tt), 0.275 (ss_cold), 0.277 (ss_hot), 0.266 (ff_hot). Six mismatch seeds at code 7, ss_cold: 0.226 to 0.301.
   * - R3
     - The trim code moves the output stage's balance.
     - high
     - M4 segmented on the trim pins with M5 (I4 = 2 IB1 at every code); every mirror of equal finger width; M7 takes half of I4.
     - ota_loops (output common mode and M7 current per code); supply at codes 0 and 7; pedestal at code 0.
     - Block runs: output common mode -2.5 to +16.6 mV from vcm over all codes and corners (limit +/-30 mV), M7 92 to 134 nA. Sign-off run: 1.481 / 1.486 uA at codes 0 / 7; pedestal -0.031 / +0.032 mV.
   * - R4
     - No overshoot budget; the trim has nothing to choose if every code overshoots 10%.
     - high
     - 200 kOhm source degeneration on the input and FVF devices; NoEligibleCode when no code is eligible.
     - trimmed prints overshoot per code; tests/test_trim.py (no eligible code, 10% not eligible); own row step_overshoot_mismatch.
     - Sign-off run: 0.00% at every code at 1.8 V, 27 C on all four processes (29 to 46% before the fix, design notes). Mismatch at code 7, ss_cold: at most 0.06%.
   * - R5
     - The simple output stage cannot reach the gain budget.
     - high
     - Weak-inversion cascodes on both output branches; PPFB raises the gain with the code.
     - ota_loops (open-loop gain per code); trimmed gain error.
     - Block runs: 68.6 to 70.5 dB (tt), 67.9 to 69.7 dB (ss_cold), rising with the code at every corner. Sign-off run: gain error after trim -0.031 to -0.035%.
   * - R6
     - FVF local loops have almost no phase margin.
     - high
     - IB2 = IB1, 100 fF at node C, small gates on nodes A and D.
     - ota_loops (Middlebrook injection at the gate of M1C).
     - Block runs: 65.2 to 68.9 deg, crossing 1.8 to 2.4 MHz, 8.9 to 14 times the main crossover. Crossings: 65.2 and 68.6 deg.
   * - R7
     - Transmission gates have a dead band near vdd/2 at ss_cold; the reset loop was not checked.
     - critical
     - lvt transmission gates; loops in reset and at +/-FS.
     - benches/blocks/switch_ron.sp; loops (reset and hold at +/-FS).
     - Block runs, ss_cold: S1 20.4 kOhm (budget 50), S1a 58.9 (130), S2 58.9 (300). Sign-off run: least differential margin 80.4 deg (ss_cold), reset included.
   * - R8
     - Full-scale hold step taken as 0.5 V per side.
     - minor
     - 0.5 V differential step, both polarities.
     - trimmed (steps of both signs).
     - Sign-off run: settling 2.84 to 3.35 us.
   * - R9
     - Output swing rule centred on 0.9 V.
     - minor
     - Rule around vdd/2 at 1.62 V.
     - trimmed INL at ss_cold and ss_hot.
     - Sign-off run: 0.00017% and 0.00025% FS.
   * - C1
     - Mismatch was run only at code 0; a trimmed part with 15% more IB1 could lose its margin when cold.
     - high in the plan
     - Nominal L is 0.28 at code 7 (not 0.8) and the degeneration removes the overshoot; the case was run as suggested.
     - loops bench at ss_cold: six fixed mismatch seeds at code 7, with own rows ppfb_loop_gain_mismatch (L <= 0.8), pm_differential_mismatch (>= 60 deg) and step_overshoot_mismatch (<= 5%).
     - Sign-off run (loops at ss_cold): L 0.226 to 0.301, least margin 78.6 deg, overshoot at most 0.06%.
   * - C2
     - A full-scale reversal drives the OTA inputs about twice as far as the window allows for.
     - high in the plan
     - trimmed steps from +FS to -FS and back on consecutive samples at every corner and includes them in held_error_mv; it also prints the largest summing-node excursion.
     - trimmed (summing_excursion_v); ota_window.
     - Sign-off run: excursion 0.298 to 0.306 V (inside the -0.35/+0.45 V window at ss_cold); held error with the reversals 0.157 to 0.178 mV.
