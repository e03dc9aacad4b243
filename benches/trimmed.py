"""After-trim figures of the whole S/H: trim search at 1.8 V and 27 C, then ramp and steps."""

import math

import sh_bench as sh
from sh_bench import FS, RAMP, REVERSALS, TRIM_INPUTS, WARMUP

from spicla import measure, shrecord


def main():
    env = sh.environment()
    cells = sh.with_cells(env.leaves, sh.SH_CELLS)

    result, tester = sh.trim_search(env, cells)
    # a gain error rests on two readings: their worst repeatability on each, over the span
    span = TRIM_INPUTS[1] - TRIM_INPUTS[0]
    resolution = 100 * 2 * max(tester.repeatability(code) for code in result.gain_error_pct) / span
    errors = result.gain_error_pct
    for code in sorted(errors):
        print(f"code {code}: gain error {errors[code]:+.5f} % (resolution {resolution:.5f} %), "
              f"overshoot {result.overshoot_pct[code]:.2f} %, "
              f"input feedthrough in hold {20 * math.log10(tester.feedthrough(code)):.1f} dB")
        print(f"overshoot_pct = {result.overshoot_pct[code]:.4g}")
        print(f"trim_gain_error_pct = {errors[code]:.5g}")
    # what a tester has to tell apart: the trim's range and its smallest step between codes
    steps = [abs(errors[code + 1] - errors[code]) for code in sorted(errors)[:-1]]
    print(f"trim_range_pct = {max(errors.values()) - min(errors.values()):.4g}")
    print(f"trim_step_pct = {min(steps):.4g}")
    print(f"trim_resolution_pct = {resolution:.4g}")
    print(f"feedthrough_db = {20 * math.log10(max(tester.feedthrough(code) for code in errors)):.4g}")
    print(f"trim_code = {result.code}")

    levels = [0.0] * WARMUP + RAMP + REVERSALS
    untrimmed_levels = [0.0] * WARMUP + list(TRIM_INPUTS)
    record, untrimmed = sh.parallel(lambda run: run(), [
        lambda: sh.simulate(env.header, cells, levels, result.code, False, env.run / "corner",
                            tmax=sh.TMAX_WAVE),
        lambda: sh.simulate(env.header, cells, untrimmed_levels, 0, False, env.run / "untrimmed",
                            tmax=sh.TMAX_HELD),
    ])
    untrimmed = untrimmed.judged(untrimmed_levels)
    judged = record.judged(levels)
    ramp = judged[:len(RAMP)]
    steps = judged[len(RAMP):]
    for sample in judged:
        print(f"sample at {sample.t_sample * 1e6:8.2f} us: vin {sample.vin:+.5f} V, held {sample.held:+.5f} V")
    vin = [s.vin for s in ramp]
    held = [s.held for s in ramp]
    settle = max(sh.settle_time(record, s) for s in steps)
    corner_overshoot = max(sh.step_overshoot(record, s) for s in steps)

    print(f"inl_pct = {measure.inl_pct(vin, held, fs=2 * FS):.4g}")
    print(f"gain_error_pct = {measure.gain_error_pct(vin, held):.4g}")
    print(f"gain_error_untrimmed_pct = "
          f"{measure.gain_error_pct([s.vin for s in untrimmed], [s.held for s in untrimmed]):.4g}")
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"step_overshoot_pct = {corner_overshoot:.4g}")
    # the class AB swing of X and Y on the full-scale steps (R I_id / 2; about 0.2 V planned)
    print(f"x_swing_v = {max(record.lcmfb_swing(s) for s in steps):.4g}")
    # the OTA input window must cover these (full-scale reversals included)
    print(f"summing_excursion_v = {record.summing_excursion(judged[0].t_sample - sh.PERIOD_US * 1e-6):.4g}")
    # the output common mode over the ramp and the steps: at the end of each hold, and when the
    # SAR may start, SAR_START_US after the input is sampled
    ends = [s.t_end - shrecord.GUARD_S for s in judged]
    starts = [s.t_sample + sh.SAR_START_US * 1e-6 for s in judged]
    print(f"out_cm_hold_end_mv = {record.out_cm_extreme(ends) * 1e3:.4g}")
    print(f"out_cm_sar_start_mv = {record.out_cm_extreme(starts) * 1e3:.4g}")
    print(f"held_error_mv = "
          f"{measure.held_error_mv([s.vin for s in judged], [s.held for s in judged]):.4g}")

    # THE KICK: a full-scale reversal drives the summing nodes furthest at the start of the
    # reset; the OTA's recovery in reset after the reversals against after the ramp's steps, and
    # the held error without the reversals
    recovery = [sh.reset_recovery(record, before, after) for before, after in zip(judged, judged[1:])]
    print(f"ramp_recovery_us = {max(recovery[:len(RAMP) - 1]) * 1e6:.4g}")
    print(f"kick_recovery_us = {max(recovery[len(RAMP) - 1:]) * 1e6:.4g}")
    print(f"held_error_ramp_mv = {measure.held_error_mv(vin, held):.4g}")


if __name__ == "__main__":
    main()
