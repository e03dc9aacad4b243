"""Restarts of the whole S/H with the supply up: clock cycles to the first run of valid holds."""

import argparse
import re

import sh_bench as sh

from spicla import kit, shrecord, startup

TOL_MV = 9.5  # the function rows' held error
RUN = 3  # valid holds in a row
INPUT = 0.4  # differential, alternating in sign from one period to the next

# STARTS: the state that leakage leaves after a clock stop of any length, with the supply up.
# With clk held low (hold, low) it is the DC operating point, the second with both outputs and
# summing nodes at vss. With clk held high the operating point hangs on cmfb alone, a node that
# only leakage sets, so both ends are started from: cmfb at vss (the outputs rest high) and at
# vdd (they rest low). Each start is the clock's source and the deck's initial conditions; every
# start runs the same clock from t = 0, a sample phase and then the hold of period 1.
CLOCK_LOW = sh.CLOCK
CLOCK_HIGH = "Vck ck 0 pulse({vdd} 0 25u 10n 10n 24.99u 50u)"
STARTS = {
    "hold": (CLOCK_LOW, ""),
    "low": (CLOCK_LOW, ".ic v(outp)=0 v(outn)=0 v(xdut.sump)=0 v(xdut.sumn)=0\n"),
    "sample_cmfb_low": (CLOCK_HIGH, ".ic v(xdut.cmfb)=0\n"),
    "sample_cmfb_high": (CLOCK_HIGH, ".ic v(xdut.cmfb)={vdd}\n"),
}

# Where gmin and source stepping both fail, ngspice falls back to a transient operating point,
# which is not the state asked for.
OP_FAILED = re.compile(r"source stepping failed|transient op started", re.I)


def deck(env, cells, start, code, periods, iref, tmax, options):
    levels = [-INPUT if k % 2 == 0 else INPUT for k in range(periods)]
    stop = sh.PERIOD_US * periods + 1
    clock, extra = STARTS[start]
    return f"""* restart bench, start {start}, code {code}
{env.header}{cells}
{sh.drive(levels, code, iref, clock)}{extra}{options}.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.p1a) v(xdut.p2) v(vcm)
tran 10n {stop:g}u 0 {tmax}
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let outcm = (v(outp) + v(outn))/2 - v(vcm)
set wr_singlescale
wrdata wave.txt vin vout v(xdut.p1a) v(xdut.p2) outcm
.endc
.end
"""


def restart(env, cells, start, code, periods, iref, tmax, options):
    work = env.run / start
    log = kit.run_deck(deck(env, cells, start, code, periods, iref, tmax, options), work)
    if OP_FAILED.search(log):
        raise SystemExit(f"{start}: the operating point failed to converge, see {work / 'run.log'}")
    wave, samples = shrecord.read(work / "wave.txt", env.vdd)
    out_cm = wave.values[:, 4]
    first = startup.first_valid_run(samples, 0.0, sh.PERIOD_US * 1e-6, periods, TOL_MV * 1e-3, RUN)
    lines = [f"start {start}: output common mode {out_cm[0] * 1e3:+.1f} mV from vcm at t = 0"]
    for k, sample in enumerate(samples, 1):
        cm = shrecord.values_at(wave.scale, out_cm, [sample.t_end - shrecord.GUARD_S])[0]
        lines.append(f"  period {k:2d}: vin {sample.vin:+.4f} V, held - vin "
                     f"{(sample.held - sample.vin) * 1e3:+9.3f} mV, output common mode {cm * 1e3:+7.1f} mV")
    return first, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--periods", type=int, default=8, help="clock periods simulated after the start")
    parser.add_argument("--code", type=int, default=0, help="trim code")
    parser.add_argument("--iref", default=sh.IREF, help="reference current into the iref pin")
    parser.add_argument("--tmax", default=sh.TMAX_HELD, help="transient step bound")
    parser.add_argument("--gmin", help="the simulator's gmin, where not its default")
    args = parser.parse_args()

    env = sh.environment()
    leaves = env.leaves
    # the whole macro's extraction holds the top; over the leaves alone it comes from cells/
    cells = leaves if re.search(r"^\.subckt\s+spicla_sh\s", leaves, re.M | re.I) else sh.with_cells(leaves, sh.SH_CELLS)
    options = f".option gmin={args.gmin}\n" if args.gmin else ""
    print(f"code {args.code}, {args.iref} into iref, {env.vdd} V, {env.temp} C, step bound {args.tmax}"
          + (f", gmin {args.gmin}" if args.gmin else ""))
    results = sh.parallel(lambda start: restart(env, cells, start, args.code, args.periods, args.iref,
                                                args.tmax, options), list(STARTS))
    for start, (first, lines) in zip(STARTS, results):
        print("\n".join(lines))
        if first is None:
            # over any limit that the record could show: the count is at least periods - RUN + 2
            first = args.periods - RUN + 2
            print(f"start {start}: no {RUN} valid holds in a row within {args.periods} periods, "
                  f"printed as {first}")
        else:
            print(f"start {start}: {RUN} valid holds in a row from period {first}")
        print(f"{start}_cycles = {first}")
        print(f"valid_after_cycles = {first}")


if __name__ == "__main__":
    main()
