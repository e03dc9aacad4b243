"""Phase margins of the S/H's differential and CMFB loops, broken at the OTA's pins."""

import re
import sys

import sh_bench as sh

from spicla import kit, loopgain

MISMATCH_CORNER = "ss_cold"  # strongest PPFB: coldest, high-resistance poly
MISMATCH_SEEDS = range(1, 7)
CASES = (("hold_mid", 0, 0.0), ("hold_pfs", 0, 0.5), ("hold_nfs", 0, -0.5), ("reset", 1, 0.0))


# The clock is held static (clk low: hold, clk high: reset). Both loops are opened with
# Middlebrook's voltage and current injections: the differential loop between each summing node
# and its OTA input, driven antiphase, and the CMFB loop at the OTA's cmfb pin.
def circuit(code):
    return f"""
Vdd vdd 0 {{vdd}}
Iref vdd iref 100n
{sh.trim_sources(code, ("t0", "t1", "t2"))}Vck clk 0 dc 0
Vcm vcm 0 {{vdd/2}}
Rip vcm inp 1k
Rin vcm inn 1k
Xbias vdd 0 iref vbn vbp vbcm spicla_bias
Xclk vdd 0 clk p1 p1b p1a p1ab p2 p2b spicla_clkgen
Xsh vdd 0 inp inn sump sumn outp outn p1 p1b p1a p1ab p2 p2b spicla_sampler
Xota vdd 0 rn rp outp outn vbn vbp cmr t0 t1 t2 spicla_ota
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


def mismatch_header(header, seed):
    """The corner's header with device mismatch switched on and a fixed seed."""
    lines = []
    for line in header.splitlines():
        if line.startswith(".param MC_MM_SWITCH="):
            line = ".param MC_MM_SWITCH=1"
        elif line.startswith(".option seed="):
            line = re.sub(r"seed=\d+", f"seed={seed}", line)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if ".param MC_MM_SWITCH=1" not in text or f".option seed={seed}" not in text:
        raise RuntimeError("the header has no mismatch switch or seed line to set")
    return text


def loop_margins(work, name):
    freq, (dd, dr, cd, cr) = loopgain.read_ac(work / f"{name}_v.txt", 4)
    _, (di, ci) = loopgain.read_ac(work / f"{name}_i.txt", 2)
    return (loopgain.phase_margin(freq, loopgain.middlebrook(dd, dr, di)),
            loopgain.phase_margin(freq, loopgain.middlebrook(cd, cr, ci)))


def mismatch_at_code7(header, cells, run, vdd):
    """Fixed-seed mismatch at code 7: PPFB loop gain, loop margins and the full-scale step."""
    sys.path.insert(0, str(sh.ROOT / "benches" / "blocks"))
    import ota_loops  # noqa: E402

    levels = [0.0] * sh.WARMUP + [sh.FS, -sh.FS]

    def seed_run(seed):
        seeded = mismatch_header(header, seed)
        work = run / f"mismatch{seed}"
        kit.run_deck(ota_loops.deck(seeded, cells, 7), work / "ota")
        loop = ota_loops.analyse(work / "ota")["ppfb_loop_gain"]
        kit.run_deck(f"* loops, code 7, seed {seed}\n{seeded}{cells}{circuit(7)}{control(vdd)}", work)
        worst = min(loop_margins(work, name)[0][0] for name, _, _ in CASES)
        sh_cells = sh.with_cells(cells, sh.SH_CELLS)
        record = sh.simulate(seeded, sh_cells, levels, 7, False, work / "step", tmax=sh.TMAX_HELD)
        return loop, worst, max(sh.step_overshoot(record, s) for s in record.judged(levels))

    for seed, (loop, worst, overshoot) in zip(MISMATCH_SEEDS, sh.parallel(seed_run, MISMATCH_SEEDS)):
        print(f"mismatch seed {seed}, code 7, {MISMATCH_CORNER}: L {loop:.3f}, "
              f"differential margin {worst:.1f} deg, step overshoot {overshoot:.2f} %")
        print(f"ppfb_loop_gain_mc = {loop:.4g}")
        print(f"pm_diff_mc_deg = {worst:.4g}")
        print(f"step_overshoot_mc_pct = {overshoot:.4g}")


def main():
    env = sh.environment()
    header, run, vdd = env.header, env.run, env.vdd
    cells = env.leaves

    def code_run(code):
        deck = f"* loops, code {code}\n{header}{cells}{circuit(code)}{control(vdd)}"
        return kit.run_deck(deck, run / f"code{code}")

    for code, log in enumerate(sh.parallel(code_run, range(8))):
        work = run / f"code{code}"
        printed = dict(kit.figures(log))
        for name, _, _ in CASES:
            (pm_diff, f_diff), (pm_cm, f_cm) = loop_margins(work, name)
            print(f"code {code} {name}: differential {pm_diff:.1f} deg at {f_diff / 1e3:.1f} kHz, "
                  f"CMFB {pm_cm:.1f} deg at {f_cm / 1e3:.1f} kHz; output {printed[name + '_out_diff_v']:+.3f} V, "
                  f"common mode {printed[name + '_out_cm_mv']:+.1f} mV from vcm")
            print(f"out_cm_err_mv = {printed[name + '_out_cm_mv']:.4g}")
            print(f"pm_diff_deg = {pm_diff:.4g}")
            print(f"pm_cmfb_deg = {pm_cm:.4g}")
            print(f"crossover_diff_khz = {f_diff / 1e3:.4g}")

    if env.corner == MISMATCH_CORNER:
        mismatch_at_code7(header, cells, run, vdd)


if __name__ == "__main__":
    main()
