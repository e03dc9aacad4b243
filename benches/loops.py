"""Phase margins of the S/H's differential and CMFB loops, broken at the OTA's pins.

At ff_hot the bench also runs the case of strongest positive feedback (spicla/strongest.py: ff
devices, high res and cap, the sweep's supply and temperature, 130 nA into iref) from that
corner's models: every code in the nominal run, and code 7 in each mismatch sample, whose header
signoff writes with the sample's seed.
"""

import re
import sys

import sh_bench as sh

from spicla import kit, loopgain, strongest

CASES = (("hold_mid", 0, 0.0), ("hold_pfs", 0, 0.5), ("hold_nfs", 0, -0.5), ("reset", 1, 0.0))
STRONG_TEXT = (f"ff devices, high res and cap, {strongest.VDD:g} V, {strongest.TEMP:g} C, "
               f"iref {strongest.IREF}")


# The clock is held static (clk low: hold, clk high: reset). Both loops are opened with
# Middlebrook's voltage and current injections: the differential loop between each summing node
# and its OTA input, driven antiphase, and the CMFB loop at the OTA's cmfb pin.
def circuit(code, iref=sh.IREF):
    return f"""
Vdd vdd 0 {{vdd}}
Iref vdd iref {iref}
{sh.trim_sources(code, ("t0", "t1", "t2"))}Vck clk 0 dc 0
Vcm vcm 0 {{vdd/2}}
Rip vcm inp 1k
Rin vcm inn 1k
Xbias vdd 0 iref vbn vbp vbcm spicla_bias
Xclk vdd 0 clk p1 p1b p1a p1ab p2 p2b spicla_clkgen
Xsh vdd 0 inp inn sump sumn outp outn p1 p1b p1a p1ab p2 p2b spicla_sampler
Xota vdd 0 rn rp outp outn vbn vbp cmr vcm t0 t1 t2 spicla_ota
Xcm vdd 0 outp outn vcm vbcm cmd p1 p1b p2 p2b spicla_cmfb
Clp outp 0 5p
Cln outn 0 5p

* LOOP BREAKS: sump drives the OTA's inn, sumn its inp
Vjp rp sump dc 0 ac 0.5
Vjn rn sumn dc 0 ac -0.5
Vjc cmr cmd dc 0 ac 1
Ijp 0 rp dc 0 ac 0
Ijn 0 rn dc 0 ac 0
Ijc 0 cmr dc 0 ac 0

* DC PATHS FOR THE OPERATING POINT (1 GOhm: far above gmin, open above a few kHz)
Vh vh 0 dc 0
* summing nodes at vcm in common mode, the differential set by the held level
Esp esp 0 vol='V(vcm) + (V(outp) - V(outn) - V(vh))/2'
Esn esn 0 vol='V(vcm) - (V(outp) - V(outn) - V(vh))/2'
Rsp esp sump 1e9
Rsn esn sumn 1e9
Ecm ecm 0 vol='(V(outp)+V(outn))/2 - V(vcm) + V(vbcm)'
Rcm ecm cmd 1e9
"""


def control(vdd):
    lines = [".control", "set wr_singlescale"]
    for name, clk, level in CASES:
        lines += [
            f"alter vck dc = {clk * vdd}",
            f"alter vh dc = {level}",
            "alter vjp ac = 0.5", "alter vjn ac = -0.5", "alter vjc ac = 1",
            "alter ijp ac = 0", "alter ijn ac = 0", "alter ijc ac = 0",
            "op",
            "let cm_mv = ((v(outp)+v(outn))/2 - v(vcm))*1000",
            "let od = v(outp) - v(outn)",
            f"echo \"{name}_out_cm_mv = $&cm_mv\"",
            f"echo \"{name}_out_diff_v = $&od\"",
            "ac dec 10 1k 100meg",
            "let dd = v(sump) - v(sumn)",
            "let dr = v(rp) - v(rn)",
            "let cd = v(cmd)",
            "let cr = v(cmr)",
            f"wrdata {name}_v.txt dd dr cd cr",
            "alter vjp ac = 0", "alter vjn ac = 0", "alter vjc ac = 0",
            "alter ijp ac = 0.5", "alter ijn ac = -0.5", "alter ijc ac = 1",
            "ac dec 10 1k 100meg",
            "let di = i(vjp) - i(vjn)",
            "let ci = i(vjc)",
            f"wrdata {name}_i.txt di ci",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def loop_margins(work, name):
    freq, (dd, dr, cd, cr) = loopgain.read_ac(work / f"{name}_v.txt", 4)
    _, (di, ci) = loopgain.read_ac(work / f"{name}_i.txt", 2)
    return (loopgain.phase_margin(freq, loopgain.middlebrook(dd, dr, di)),
            loopgain.phase_margin(freq, loopgain.middlebrook(cd, cr, ci)))


def loops_deck(header, cells, code, vdd, iref, title):
    return f"* {title}, code {code}\n{header}{cells}{circuit(code, iref)}{control(vdd)}"


def print_margins(work, code, log, suffix, label):
    """Each case's loop margins at one code: a text line, then one figure of each per case."""
    printed = dict(kit.figures(log))
    for name, _, _ in CASES:
        (pm_diff, f_diff), (pm_cm, f_cm) = loop_margins(work, name)
        print(f"{label}code {code} {name}: differential {pm_diff:.1f} deg at {f_diff / 1e3:.1f} kHz, "
              f"CMFB {pm_cm:.1f} deg at {f_cm / 1e3:.1f} kHz; output {printed[name + '_out_diff_v']:+.3f} V, "
              f"common mode {printed[name + '_out_cm_mv']:+.1f} mV from vcm")
        if not suffix:
            print(f"out_cm_err_mv = {printed[name + '_out_cm_mv']:.4g}")
        print(f"pm_diff{suffix}_deg = {pm_diff:.4g}")
        print(f"pm_cmfb{suffix}_deg = {pm_cm:.4g}")
        if not suffix:
            print(f"crossover_diff_khz = {f_diff / 1e3:.4g}")


def nominal(env):
    """Every code at the corner; at ff_hot, every code of the strongest case too."""
    cells = env.leaves
    cases = [(False, env.header, env.vdd, sh.IREF, env.run)]
    if env.corner == strongest.CORNER:
        cases.append((True, strongest.header(env.header), strongest.VDD, strongest.IREF,
                      env.run / "strongest"))
    runs = [(case, code) for case in cases for code in range(8)]

    def code_run(item):
        (strong, header, vdd, iref, folder), code = item
        title = "loops, strongest case" if strong else "loops"
        return kit.run_deck(loops_deck(header, cells, code, vdd, iref, title), folder / f"code{code}")

    logs = sh.parallel(code_run, runs)
    for ((strong, _, _, _, folder), code), log in zip(runs, logs):
        if strong and code == 0:
            print(f"strongest case: {STRONG_TEXT}")
        print_margins(folder / f"code{code}", code, log, "_strong" if strong else "",
                      "strongest case, " if strong else "")


def sample(env):
    """One mismatch sample of the strongest case at code 7: PPFB loop gain, the differential
    loop's least margin and the full-scale step's overshoot."""
    if env.corner != strongest.CORNER:
        raise SystemExit(f"loops: mismatch samples run the strongest case from {strongest.CORNER}'s "
                         f"models only, not at {env.corner}")
    sys.path.insert(0, str(sh.ROOT / "benches" / "blocks"))
    import ota_loops  # noqa: E402

    seed = re.search(r"^\.option seed=(\d+)", env.header, re.M)
    if not seed:
        raise RuntimeError("the mismatch sample's header has no .option seed line")
    strong = strongest.header(env.header)
    cells, run = env.leaves, env.run
    levels = [0.0] * sh.WARMUP + [sh.FS, -sh.FS]

    def block():
        kit.run_deck(ota_loops.deck(strong, cells, 7, strongest.IREF), run / "ota")
        return ota_loops.analyse(run / "ota")["ppfb_loop_gain"]

    def loop():
        kit.run_deck(loops_deck(strong, cells, 7, strongest.VDD, strongest.IREF, "loops, strongest case"),
                     run / "loops")
        return min(loop_margins(run / "loops", name)[0][0] for name, _, _ in CASES)

    def step():
        record = sh.simulate(strong, sh.with_cells(cells, sh.SH_CELLS), levels, 7, False, run / "step",
                             tmax=sh.TMAX_HELD, iref=strongest.IREF, vdd=strongest.VDD)
        return max(sh.step_overshoot(record, s) for s in record.judged(levels))

    gain, worst, overshoot = sh.parallel(lambda job: job(), (block, loop, step))
    print(f"mismatch seed {seed.group(1)}, code 7, strongest case ({STRONG_TEXT}): "
          f"L {gain:.3f}, differential margin {worst:.1f} deg, step overshoot {overshoot:.2f} %")
    print(f"ppfb_loop_gain_mc = {gain:.4g}")
    print(f"pm_diff_mc_deg = {worst:.4g}")
    print(f"step_overshoot_mc_pct = {overshoot:.4g}")


def main():
    env = sh.environment()
    if strongest.mismatched(env.header):
        sample(env)
    else:
        nominal(env)


if __name__ == "__main__":
    main()
