"""Crossings the four corners miss: block benches and the function deck, run once, with a table."""

import argparse
import concurrent.futures
import datetime
import math
import pathlib
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "spicla.toml"
WORK = ROOT / "build" / "crossings"
BENCHES = ("ota_window", "ota_loops", "switch_ron", "clk_timing", "function")

# CROSSINGS: process, vdd, temp, res and cap (None keeps the kit's typical passives)
CORNERS = {
    "ff_hot_rchigh": ("ff", 1.98, 70, "high"),
    "ss_cold_rclow": ("ss", 1.62, 0, "low"),
    "sf_room": ("sf", 1.8, 27, None),
    "fs_room": ("fs", 1.8, 27, None),
    "ss_cold_1v98": ("ss", 1.98, 0, None),
    "ff_hot_1v62": ("ff", 1.62, 70, None),
}

# Device probes (@m...) need the schematic's device names; every other bench runs the extracted leaves.
SCHEMATIC = ("ota_window",)

# BENCH CONDITIONS AT TT: deck line -> replacement, for the benches each one touches
IREF = "Iref vdd iref 100n"
CLK_FUNCTION = "Vck ck 0 pulse(0 {vdd} 0 10n 10n 24.99u 50u)"
CLK_TIMING = "Vclk ckin 0 pulse(0 {vdd} 12.5u 10n 10n 24.99u 50u)"
QUIET_P1 = "meas tran i_q1 avg i(Vidd) from=70u to=85u"
QUIET_P2 = "meas tran i_q2 avg i(Vidd) from=95u to=110u"
VARIANTS = {
    "iref70n": {b: {IREF: "Iref vdd iref 70n"} for b in ("ota_window", "ota_loops", "function")},
    "iref130n": {b: {IREF: "Iref vdd iref 130n"} for b in ("ota_window", "ota_loops", "function")},
    "duty30": {
        "clk_timing": {CLK_TIMING: CLK_TIMING.replace("24.99u", "14.99u"),
                       QUIET_P1: "meas tran i_q1 avg i(Vidd) from=66u to=76u"},
        "function": {CLK_FUNCTION: CLK_FUNCTION.replace("24.99u", "14.99u")},
    },
    "duty70": {
        "clk_timing": {CLK_TIMING: CLK_TIMING.replace("24.99u", "34.99u"),
                       QUIET_P2: "meas tran i_q2 avg i(Vidd) from=100u to=111u"},
        "function": {CLK_FUNCTION: CLK_FUNCTION.replace("24.99u", "34.99u")},
    },
    "edge500n": {
        "clk_timing": {CLK_TIMING: CLK_TIMING.replace("10n 10n 24.99u", "500n 500n 24.5u")},
        "function": {CLK_FUNCTION: CLK_FUNCTION.replace("10n 10n 24.99u", "500n 500n 24.5u")},
    },
}

# BUDGETS: figure, kind (max, min, abs or range), bound, source
BUDGETS = {
    "ota_window": [("window_low_v", "max", -0.30, "window -0.30 V"),
                   ("window_high_v", "min", 0.30, "window +0.30 V")],
    "ota_loops": [("ppfb_loop_gain", "max", 0.8, "L <= 0.8"),
                  ("fvf_pm_deg", "min", 60, "FVF PM >= 60 deg"),
                  ("fvf_to_main_ratio", "min", 5, "FVF >= 5x main crossover"),
                  ("out_cm_err_mv", "abs", 30, "|CM| <= 30 mV"),
                  ("ota_gain_db", "min", 51.8, "A beta >= 330 at beta 0.85")],
    "switch_ron": [("ron_s1_kohm", "max", 50, "S1 <= 50k"),
                   ("ron_s1a_kohm", "max", 130, "S1a <= 130k"),
                   ("ron_s2_kohm", "max", 300, "S2 <= 300k")],
    "clk_timing": [("nonoverlap_12_ns", "range", (20, 200), "20 to 200 ns"),
                   ("nonoverlap_21_ns", "range", (20, 200), "20 to 200 ns"),
                   ("p1a_lead_ns", "range", (20, 200), "20 to 200 ns"),
                   ("skew_ns", "max", 2, "skew <= 2 ns"),
                   ("rise_ns", "max", 20, "edge <= 20 ns"),
                   ("fall_ns", "max", 20, "edge <= 20 ns"),
                   ("idd_ua", "max", 0.25, "clkgen <= 0.25 uA")],
    "function": [("held_error_mv", "max", 9.5, "held error <= 9.5 mV")],
}


def cases():
    """(case, corner, bench, bench name in the throwaway configuration, replacements)."""
    out = [(c, c, b, b, None) for c in CORNERS for b in BENCHES]
    for variant, benches in VARIANTS.items():
        out += [(variant, "tt", b, f"{b}_{variant}", rep) for b, rep in benches.items()]
    return out


def configuration():
    """build/crossings/crossings.toml: the project's configuration plus the crossings."""
    with open(CONFIG, "rb") as handle:
        benches = {b["name"]: b for b in tomllib.load(handle)["bench"]}
    lines = ['include = "signoff/spicla.toml"', ""]
    for name, (process, vdd, temp, rescap) in CORNERS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        if rescap:
            lines += [f'res = "{rescap}"', f'cap = "{rescap}"']
        lines.append("")
    decks = WORK / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    for _, _, bench, name, replacements in cases():
        if replacements is None:
            continue
        entry = benches[bench]
        lines += ["[[bench]]", f'name = "{name}"']
        if "deck" in entry:
            text = (ROOT / entry["deck"]).read_text()
            for old, new in replacements.items():
                if text.count(old) != 1:
                    raise SystemExit(f"{entry['deck']}: '{old}' found {text.count(old)} times, once expected")
                text = text.replace(old, new)
            deck = decks / f"{name}.sp"
            deck.write_text(text)
            lines.append(f'deck = "{deck.relative_to(ROOT)}"')
            for key in ("post", "as_printed", "may_fail", "minutes"):
                if key in entry:
                    lines.append(f"{key} = {toml_value(entry[key])}")
        else:
            if list(replacements) != [IREF]:
                raise SystemExit(f"{bench}: only the reference current can be set on a command bench")
            iref = replacements[IREF].split()[-1]
            lines += [f'command = "python3 benches/crossings.py --ota-loops-iref {iref}"',
                      f'cell = {toml_value(entry["cell"])}']
        lines.append("")
    path = WORK / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(f'"{v}"' for v in value) + "]"
    if isinstance(value, (int, float)):
        return str(value)
    return f'"{value}"'


def ota_loops_at(iref):
    """The OTA block bench with another reference current."""
    sys.path.insert(0, str(ROOT / "benches" / "blocks"))
    import ota_loops  # noqa: E402

    ota_loops.main(iref)


def netlist(bench):
    return "OTA schematic" if bench in SCHEMATIC else "leaves extracted"


def run(config, case, corner, bench, name):
    out = WORK / "runs" / case / name
    # nominal devices only: the mismatch rows of a bench are the sign-off's, not the crossings'
    cmd = ["signoff", "sim", str(config.relative_to(ROOT)), name, "--corner", corner, "-j", "1",
           "--samples", "0", "--out", str(out.relative_to(ROOT))]
    if bench in SCHEMATIC:
        cmd.append("--schematic")
    begin = time.monotonic()
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - begin
    log = proc.stdout + proc.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(" ".join(cmd) + "\n" + log)
    return proc.returncode, log, seconds


def printed(log, name):
    """Figures of signoff sim's summary line 'NAME CORNER: a=1, b=2..3' as {a: [lo, hi]}.

    None when the line is missing or any item on it is not a figure (an error message).
    """
    for line in log.splitlines():
        if line.startswith(name + " ") and ": " in line:
            figures = {}
            for item in line.split(": ", 1)[1].split(", "):
                key, equals, value = item.partition("=")
                try:
                    figures[key.strip()] = [float(v) for v in value.split("..")]
                except ValueError:
                    return None
                if not equals or not key.strip():
                    return None
            return figures
    return None


def judge(bench, figures):
    """Worst figure against each budget of the bench: (text, passed)."""
    parts, ok = [], True
    for key, kind, bound, label in BUDGETS[bench]:
        if key not in figures:
            parts.append(f"{key} missing: FAIL")
            ok = False
            continue
        if not all(math.isfinite(v) for v in figures[key]):
            parts.append(f"{key} not finite: FAIL")
            ok = False
            continue
        lo, hi = min(figures[key]), max(figures[key])
        if kind == "range":
            shown, good = (f"{lo:.4g}" if lo == hi else f"{lo:.4g}..{hi:.4g}"), bound[0] <= lo and hi <= bound[1]
        elif kind == "max":
            shown, good = f"{hi:.4g}", hi <= bound
        elif kind == "min":
            shown, good = f"{lo:.4g}", lo >= bound
        else:
            worst = lo if abs(lo) > abs(hi) else hi
            shown, good = f"{worst:.4g}", abs(worst) <= bound
        ok &= good
        parts.append(f"{key} {shown} ({label}{'' if good else ': FAIL'})")
    return "; ".join(parts), ok


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ota-loops-iref", help="run the OTA block bench with this reference current")
    parser.add_argument("-j", type=int, default=3, help="benches at once, one ngspice thread each")
    args = parser.parse_args()
    if args.ota_loops_iref:
        ota_loops_at(args.ota_loops_iref)
        return

    config = configuration()
    start = datetime.datetime.now(datetime.timezone.utc)
    todo = cases()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        # longest benches first
        order = sorted(todo, key=lambda c: ("function", "ota_loops").index(c[2]) if c[2] in ("function", "ota_loops") else 2)
        futures = {pool.submit(run, config, case, corner, bench, name): (case, corner, bench, name)
                   for case, corner, bench, name, _ in order}
        results = {}
        for future in concurrent.futures.as_completed(futures):
            case, corner, bench, name = futures[future]
            results[(case, bench)] = (corner, name) + future.result()
            print(f"done {case} {bench} (exit {results[(case, bench)][2]})", flush=True)

    failed = 0
    lines = [f"crossings of {start:%Y-%m-%d %H:%M} UTC: make crossings (benches/crossings.py, "
             f"{config.relative_to(ROOT)})"]
    for name, (process, vdd, temp, rescap) in CORNERS.items():
        lines.append(f"  {name}: {process} devices, {vdd} V, {temp} C, res and cap {rescap or 'typical'}")
    lines.append("  tt variants: " + ", ".join(VARIANTS))
    lines.append(f"{'case':14s} {'bench':10s} {'netlist':13s} {'time':>7s} verdict")
    for case, corner, bench, name, _ in todo:
        _, _, code, log, seconds = results[(case, bench)]
        figures = printed(log, name)
        if code != 0 or figures is None:
            text, ok = f"bench failed (exit {code}), see {WORK.relative_to(ROOT)}/runs/{case}/{name}/sim.log", False
        else:
            text, ok = judge(bench, figures)
        failed += not ok
        lines.append(f"{case:14s} {bench:10s} {netlist(bench):13s} {seconds:5.0f} s {'pass' if ok else 'FAIL'}  {text}")
    summary = "\n".join(lines) + "\n"
    (WORK / "summary.txt").write_text(summary)
    raw = [next((line for line in results[(c, b)][3].splitlines() if line.startswith(n + " ")), f"{n}: no line")
           for c, _, b, n, _ in todo]
    (WORK / "figures.txt").write_text("\n".join(f"{c:14s} {line}" for (c, *_), line in zip(todo, raw)) + "\n")
    print(summary, end="")
    print(f"{failed} of {len(todo)} cases miss a budget or failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
