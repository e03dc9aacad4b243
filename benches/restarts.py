"""Restarts at the crossings of process, supply and temperature, codes and references: a table."""

import argparse
import concurrent.futures
import datetime
import itertools
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from crossings import printed  # noqa: E402

CONFIG = ROOT / "signoff" / "spicla_sh.toml"
WORK = ROOT / "build" / "restarts"
LIMIT = 5  # periods, the restart rows' limit
STARTS = ("hold", "low", "sample_cmfb_low", "sample_cmfb_high")  # as benches/restart.py prints them
PERIODS = 7  # a count up to 5 can be read

# CROSSINGS: every process at both ends of the supply and temperature ranges, the passives that
# go with it (high with slow devices, low with fast), and the two cases that stayed dead
PASSIVES = {"ss": "high", "ff": "low"}
CORNERS = {f"{p}_{t}_{v}": (p, vdd, temp, PASSIVES.get(p))
           for p in ("tt", "ss", "ff", "sf", "fs")
           for (v, vdd), (t, temp) in itertools.product((("1v62", 1.62), ("1v98", 1.98)), (("cold", 0), ("hot", 70)))}
CORNERS["tt_room_1v98"] = ("tt", 1.98, 27, None)

# CASES: (name, corners, bench arguments beyond the row's)
SUPPLY_ENDS = ("ss_cold_1v62", "ss_hot_1v98", "ff_hot_1v98", "ff_hot_1v62", "tt_room_1v98")
CASES = [
    ("code0", list(CORNERS), "--code 0"),
    ("code7", SUPPLY_ENDS, "--code 7"),
    ("code3", SUPPLY_ENDS, "--code 3"),
    ("iref70n", SUPPLY_ENDS, "--code 0 --iref 70n"),
    ("iref130n", SUPPLY_ENDS, "--code 0 --iref 130n"),
    # the dead state's count once moved with the simulator's settings
    ("step250n", ("tt_room_1v98", "ss_hot_1v98"), "--code 0 --tmax 250n"),
    ("gmin1e-14", ("tt_room_1v98", "ss_hot_1v98"), "--code 0 --gmin 1e-14"),
]


def bench_name(case):
    return f"restart_{case.replace('-', '_')}"


def configuration():
    """build/restarts/restarts.toml: the macro's configuration, the crossings and a bench a case."""
    lines = [f'include = "{CONFIG.relative_to(ROOT)}"', ""]
    for name, (process, vdd, temp, rescap) in CORNERS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if rescap:
            lines += [f'res = "{rescap}"', f'cap = "{rescap}"']
        lines.append("")
    for case, _, arguments in CASES:
        lines += ["[[bench]]", f'name = "{bench_name(case)}"',
                  f'command = "python3 benches/restart.py --periods {PERIODS} {arguments}"',
                  'cell = "spicla_sh"', ""]
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / "restarts.toml"
    path.write_text("\n".join(lines))
    return path


def run(config, case, corner):
    bench = bench_name(case)
    out = WORK / "runs" / case / corner
    cmd = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "-j", "1",
           "--samples", "0", "--out", str(out.relative_to(ROOT))]
    begin = time.monotonic()
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    log = proc.stdout + proc.stderr
    (out / "sim.log").write_text(" ".join(cmd) + "\n" + log)
    figures = printed(log, bench)
    if proc.returncode != 0 or figures is None or not {f"{s}_cycles" for s in STARTS} <= figures.keys():
        return None, time.monotonic() - begin
    return tuple(figures[f"{s}_cycles"][0] for s in STARTS), time.monotonic() - begin


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=4, help="cases at once, an ngspice thread for each start")
    args = parser.parse_args()

    config = configuration()
    start = datetime.datetime.now(datetime.timezone.utc)
    todo = [(case, corner) for case, corners, _ in CASES for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        results = dict(zip(todo, pool.map(lambda item: run(config, *item), todo)))

    lines = [f"restarts of {start:%Y-%m-%d %H:%M} UTC: make restarts (benches/restarts.py, "
             f"{config.relative_to(ROOT)}), the whole macro extracted; periods to the first of three "
             f"valid holds from each start of benches/restart.py, limit {LIMIT}",
             f"{'case':10s} {'corner':14s} " + " ".join(f"{s:>16s}" for s in STARTS) + f" {'time':>6s}"]
    failed = 0
    for case, corner in todo:
        counts, seconds = results[(case, corner)]
        if counts is None:
            verdict = f"FAIL: bench failed, see {(WORK / 'runs' / case / corner).relative_to(ROOT)}"
            shown = ["-"] * len(STARTS)
        else:
            verdict = "pass" if max(counts) <= LIMIT else "FAIL"
            shown = [f"{c:g}" for c in counts]
        failed += verdict != "pass"
        lines.append(f"{case:10s} {corner:14s} " + " ".join(f"{c:>16s}" for c in shown)
                     + f" {seconds:5.0f} s {verdict}")
    lines.append(f"{failed} of {len(todo)} cases over the limit or failed")
    summary = "\n".join(lines) + "\n"
    (WORK / "summary.txt").write_text(summary)
    print(summary, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
