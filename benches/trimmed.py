"""After-trim figures of the whole S/H: trim search at 1.8 V and 27 C, then ramp and steps."""

import sh_bench as sh
from sh_bench import FS, RAMP, REVERSALS, TRIM_INPUTS, WARMUP

from spicla import measure


def main():
    env = sh.environment()
    cells = sh.with_cells(env.leaves, sh.SH_CELLS)

    result = sh.trim_search(env, cells)
    for code in sorted(result.gain_error_pct):
        print(f"code {code}: gain error {result.gain_error_pct[code]:+.4f} %, "
              f"overshoot {result.overshoot_pct[code]:.2f} %")
        print(f"overshoot_pct = {result.overshoot_pct[code]:.4g}")
        print(f"trim_gain_error_pct = {result.gain_error_pct[code]:.4g}")
    print(f"trim_code = {result.code}")

    levels = [0.0] * WARMUP + RAMP + REVERSALS
    record = sh.simulate(env.header, cells, levels, result.code, False, env.run / "corner")
    judged = record.judged(levels)
    ramp = judged[:len(RAMP)]
    steps = judged[len(RAMP):]
    for sample in judged:
        print(f"sample at {sample.t_sample * 1e6:8.2f} us: vin {sample.vin:+.5f} V, held {sample.held:+.5f} V")
    vin = [s.vin for s in ramp]
    held = [s.held for s in ramp]
    settle = max(sh.settle_time(record, s) for s in steps)
    corner_overshoot = max(sh.step_overshoot(record, s) for s in steps)

    untrimmed_levels = [0.0] * WARMUP + list(TRIM_INPUTS)
    untrimmed = sh.simulate(env.header, cells, untrimmed_levels, 0, False,
                            env.run / "untrimmed").judged(untrimmed_levels)

    print(f"inl_pct = {measure.inl_pct(vin, held, fs=2 * FS):.4g}")
    print(f"gain_error_pct = {measure.gain_error_pct(vin, held):.4g}")
    print(f"gain_error_untrimmed_pct = "
          f"{measure.gain_error_pct([s.vin for s in untrimmed], [s.held for s in untrimmed]):.4g}")
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"step_overshoot_pct = {corner_overshoot:.4g}")
    # the OTA input window must cover these (full-scale reversals included)
    print(f"summing_excursion_v = {record.summing_excursion(judged[0].t_sample - sh.PERIOD_US * 1e-6):.4g}")
    print(f"held_error_mv = "
          f"{measure.held_error_mv([s.vin for s in judged], [s.held for s in judged]):.4g}")


if __name__ == "__main__":
    main()
