"""Sweep for the strongest positive feedback: ff devices, high res and cap, 130 nA into iref.

Runs from the ff_hot corner's run (signoff sim signoff/spicla.toml strongest --corner ff_hot), whose
header spicla/strongest.py turns into ff with high passives at each supply and temperature. At each
point, code 7: the OTA block bench's PPFB loop gain L (benches/blocks/ota_loops.py) and the S/H's
least differential and CMFB phase margins over hold and reset (benches/loops.py). Prints a table and
the point of largest L, which the loops bench must use as its strongest case (spicla/strongest.py
VDD and TEMP); exits non-zero when they differ. No row judges it.
"""

import datetime
import sys
import time

import loops
import sh_bench as sh

from spicla import kit, strongest

sys.path.insert(0, str(sh.ROOT / "benches" / "blocks"))
import ota_loops  # noqa: E402

CODE = 7  # largest alpha, the strongest PPFB
VDDS = (1.62, 1.8, 1.98)
TEMPS = (0, 27, 70)


def point(env, vdd, temp):
    """The work folder and header of one (vdd, temp) point."""
    return env.run / f"v{vdd:g}_t{temp:g}", strongest.header(env.header, vdd, temp)


def main():
    env = sh.environment()
    if env.corner != strongest.CORNER:
        raise SystemExit(f"strongest: runs from the {strongest.CORNER} corner's models, not {env.corner}")
    if strongest.mismatched(env.header):
        raise SystemExit("strongest: nominal devices only, not a mismatch sample")
    start = datetime.datetime.now(datetime.timezone.utc)
    begin = time.monotonic()
    cells = env.leaves
    points = [(vdd, temp) for vdd in VDDS for temp in TEMPS]

    def job(item):
        kind, vdd, temp = item
        work, header = point(env, vdd, temp)
        if kind == "ota":
            kit.run_deck(ota_loops.deck(header, cells, CODE, strongest.IREF), work / "ota")
            return ota_loops.analyse(work / "ota")
        kit.run_deck(loops.loops_deck(header, cells, CODE, vdd, strongest.IREF, "strongest sweep"),
                     work / "loops")
        margins = [loops.loop_margins(work / "loops", name) for name, _, _ in loops.CASES]
        return {"pm_diff_deg": min(m[0][0] for m in margins), "pm_cmfb_deg": min(m[1][0] for m in margins)}

    items = [(kind, vdd, temp) for vdd, temp in points for kind in ("ota", "loops")]
    results = dict(zip(items, sh.parallel(job, items)))

    rows = []
    for vdd, temp in points:
        block, sh_loops = results[("ota", vdd, temp)], results[("loops", vdd, temp)]
        rows.append((vdd, temp, block["ppfb_loop_gain"], sh_loops["pm_diff_deg"], sh_loops["pm_cmfb_deg"],
                     block["fvf_pm_deg"], block["fvf_to_main_ratio"]))
    lines = [f"strongest-case sweep, {start:%Y-%m-%d %H:%M} UTC, {time.monotonic() - begin:.0f} s: "
             f"ff devices, high res and cap, iref {strongest.IREF}, code {CODE}, "
             f"from the {env.corner} run in {env.run}",
             f"{'vdd V':>6s} {'temp C':>6s} {'L':>6s} {'PM diff':>8s} {'PM CMFB':>8s} {'FVF PM':>7s} {'FVF/main':>8s}"]
    for vdd, temp, gain, pm_diff, pm_cm, fvf_pm, ratio in rows:
        lines.append(f"{vdd:6.2f} {temp:6g} {gain:6.3f} {pm_diff:8.1f} {pm_cm:8.1f} {fvf_pm:7.1f} {ratio:8.2f}")
    top = max(rows, key=lambda r: r[2])
    thin = min(rows, key=lambda r: r[3])
    lines.append(f"largest L {top[2]:.3f} at {top[0]:g} V, {top[1]:g} C; "
                 f"least differential margin {thin[3]:.1f} deg at {thin[0]:g} V, {thin[1]:g} C")
    agree = (top[0], top[1]) == (strongest.VDD, strongest.TEMP)
    lines.append(f"loops bench's strongest case (spicla/strongest.py): {strongest.VDD:g} V, {strongest.TEMP:g} C"
                 + (": agrees" if agree else ": DIFFERS from the sweep's largest L"))
    table = "\n".join(lines) + "\n"
    (env.run / "table.txt").write_text(table)
    print(table, end="")
    for vdd, temp, gain, pm_diff, pm_cm, *_ in rows:
        print(f"ppfb_loop_gain = {gain:.4g}")
        print(f"pm_diff_deg = {pm_diff:.4g}")
        print(f"pm_cmfb_deg = {pm_cm:.4g}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
