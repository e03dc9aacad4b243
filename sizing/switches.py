import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spicla import kit  # noqa: E402
import device_table  # noqa: E402

# BUDGET CORNER AND SIGNAL RANGES
CORNER = "ss_cold"
VDD = kit.corner(CORNER)["vdd"]
VCM = VDD / 2
SWING = 0.25                  # per side, 1.0 Vpp differential
RESET_SPREAD = 0.05           # summing nodes around vcm in reset
VBCM_RANGE = (0.2, 0.6)       # cmfb and vbcm, 0.3 to 0.5 V plus start-up spread

# RON BUDGETS AT SS_COLD (ohm) AND SIZING RULE
BUDGET = {"s1": 50e3, "s1a": 130e3, "s2": 300e3}
MARGIN = 2.0                  # narrow-width Vt rise, layout, supply droop
W_MIN = 0.42                  # nfet_01v8_lvt and pfet_01v8_lvt
W_GRID = 0.25
L_N = 0.15
L_P = 0.35
WIDTH = {"s1": 1.0, "s1a": W_MIN, "s2": W_MIN}  # drawn; main derives them again from the Ron sweep

# CAPACITORS
CH = 2e-12
CH_UNITS = 4                  # 0.5 pF units, common centroid with the other side
C4 = 250e-15                  # sense, per side
C3 = C4 / 2                   # refresh, per side and set
CMFB_UNIT = C3                # C4 = 2 units, C3 = 1 unit
MIM_CA = 2.0e-15              # F/um2, nominal kit value
MIM_DW = 0.15                 # um, drawn-to-effective growth of each side
MET3_AREA = 12.37e-18         # F/um2 to substrate, Magic extraction rules
MET3_FRINGE = 40.99e-18       # F/um
MET3_ENCLOSURE = 0.14         # um around capm

# GATE OXIDE AND MATCHING (SKY130 models, low-threshold 1.8 V devices)
COX = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12   # F/um2 from toxe
AVT_N = 5.456e-3              # V um, nfet_01v8_lvt
AVT_P = 10.89e-3              # V um, pfet_01v8_lvt

# TIMING AND LOOPS
T_PHASE = 24.9e-6
R_SOURCE = 1e3
F_CROSS = 175e3               # reset and hold loop crossover, OTA budget
C_OTA_IN = 0.3e-12            # OTA input plus summing-node wire
C_CMFB_NODE = 30e-15          # M7 gates, wire and switch junctions on cmfb
PEDESTAL_SIGMA_BUDGET = 0.8e-3
PEDESTAL_MEAN_BUDGET = 1e-3


def sweep_deck(widths):
    """One TG per width, gates at the active rails, 1 mV across each; threshold points."""
    lines = [f"switch sweep at {CORNER}", kit.header(CORNER), f"vdd vdd 0 {VDD}", f"vx x 0 {VCM}"]
    for index, width in enumerate(widths):
        geometry = f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * (width + 0.29):.2f} ps={2 * (width + 0.29):.2f}"
        lines += [f"vt{index} x d{index} 1m",
                  f"xn{index} d{index} vdd x 0 sky130_fd_pr__nfet_01v8_lvt W={width} L={L_N} {geometry}",
                  f"xp{index} d{index} 0 x vdd sky130_fd_pr__pfet_01v8_lvt W={width} L={L_P} {geometry}"]
    lines += [f"vb b 0 {min(VBCM_RANGE)}",
              f"xb b vdd b 0 sky130_fd_pr__nfet_01v8_lvt W=1 L={L_N} ad=0.29 as=0.29 pd=2.58 ps=2.58",
              ".control",
              "op",
              'echo "vth_n = $&@m.xn0.msky130_fd_pr__nfet_01v8_lvt[vth]"',
              'echo "vth_p = $&@m.xp0.msky130_fd_pr__pfet_01v8_lvt[vth]"',
              'echo "vth_bias = $&@m.xb.msky130_fd_pr__nfet_01v8_lvt[vth]"',
              f"dc vx 0.2 {VDD - 0.2:.3f} 0.005"]
    names = []
    for index in range(len(widths)):
        lines.append(f"let g{index} = abs(i(vt{index})) / 1m")
        names.append(f"g{index}")
    lines += ["set wr_singlescale", f"wrdata sweep.dat {' '.join(names)}", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(widths, workdir):
    """Conductance of a TG per width against its node voltage: {width: [(v, g)]}."""
    workdir = pathlib.Path(workdir)
    log = kit.run_deck(sweep_deck(widths), workdir, "sweep")
    vth = {name: value for name, value in kit.figures(log) if name.startswith("vth")}
    rows = [[float(x) for x in line.split()]
            for line in (workdir / "sweep.dat").read_text().splitlines() if line.strip()]
    if len(vth) != 3 or len(rows) < 10 or any(len(row) != len(widths) + 1 for row in rows):
        raise RuntimeError(f"sweep in {workdir} returned no usable figures")
    return vth, {width: [(row[0], row[index + 1]) for row in rows]
                 for index, width in enumerate(widths)}


def worst_ron(points, vlo, vhi):
    inside = [1 / g for v, g in points if vlo - 1e-9 <= v <= vhi + 1e-9]
    if not inside:
        raise RuntimeError(f"no sweep points in {vlo}..{vhi}")
    return max(inside)


def size_width(ron_unit, budget):
    """Ron scales as 1/W: W = MARGIN Ron(W=1) / budget, minimum or on the grid above it."""
    needed = MARGIN * ron_unit / budget
    return W_MIN if needed <= W_MIN else math.ceil(needed / W_GRID) * W_GRID


def mim_side(capacitance):
    """Square cap_mim_m3_1: C = CA (W + DW)^2."""
    return round(math.sqrt(capacitance / MIM_CA) - MIM_DW, 2)


def bottom_plate(side):
    plate = side + 2 * MET3_ENCLOSURE
    return MET3_AREA * plate**2 + MET3_FRINGE * 4 * plate


# DEVICES: cell, instance, model, W, L, nf, reason (on the first of a group)
NLVT, PLVT, MIM = "nfet_01v8_lvt", "pfet_01v8_lvt", "cap_mim_m3_1"
CH_SIDE = mim_side(CH / CH_UNITS)
CMFB_SIDE = mim_side(CMFB_UNIT)
DEVICES = [
    ("spicla_sampler", "XCHp1", MIM, CH_SIDE, CH_SIDE, 1, "0.5 pF unit, 4 units = 2 pF"),
    ("spicla_sampler", "XCHp2", MIM, CH_SIDE, CH_SIDE, 1, ""),
    ("spicla_sampler", "XCHp3", MIM, CH_SIDE, CH_SIDE, 1, ""),
    ("spicla_sampler", "XCHp4", MIM, CH_SIDE, CH_SIDE, 1, ""),
    ("spicla_sampler", "XCHn1", MIM, CH_SIDE, CH_SIDE, 1, ""),
    ("spicla_sampler", "XCHn2", MIM, CH_SIDE, CH_SIDE, 1, ""),
    ("spicla_sampler", "XCHn3", MIM, CH_SIDE, CH_SIDE, 1, ""),
    ("spicla_sampler", "XCHn4", MIM, CH_SIDE, CH_SIDE, 1, ""),
    ("spicla_sampler", "XS1pn", NLVT, WIDTH["s1"], L_N, 1, "Ron 20k worst at ss_cold, budget 50k"),
    ("spicla_sampler", "XS1pp", PLVT, WIDTH["s1"], L_P, 1, "carries the top of the range"),
    ("spicla_sampler", "XS1nn", NLVT, WIDTH["s1"], L_N, 1, ""),
    ("spicla_sampler", "XS1np", PLVT, WIDTH["s1"], L_P, 1, ""),
    ("spicla_sampler", "XS2pn", NLVT, WIDTH["s2"], L_N, 1, "minimum, Ron 59k at ss_cold, budget 300k"),
    ("spicla_sampler", "XS2pp", PLVT, WIDTH["s2"], L_P, 1, ""),
    ("spicla_sampler", "XS2nn", NLVT, WIDTH["s2"], L_N, 1, ""),
    ("spicla_sampler", "XS2np", PLVT, WIDTH["s2"], L_P, 1, ""),
    ("spicla_sampler", "XS1apn", NLVT, WIDTH["s1a"], L_N, 1, "Ron 59k at vcm, ss_cold, budget 130k"),
    ("spicla_sampler", "XS1app", PLVT, WIDTH["s1a"], L_P, 1, "conducts most at vcm, ss_cold"),
    ("spicla_sampler", "XS1ann", NLVT, WIDTH["s1a"], L_N, 1, ""),
    ("spicla_sampler", "XS1anp", PLVT, WIDTH["s1a"], L_P, 1, ""),
    ("spicla_cmfb", "XC4p1", MIM, CMFB_SIDE, CMFB_SIDE, 1, "125 fF unit, C4 = 2 units = 250 fF"),
    ("spicla_cmfb", "XC4p2", MIM, CMFB_SIDE, CMFB_SIDE, 1, ""),
    ("spicla_cmfb", "XC4n1", MIM, CMFB_SIDE, CMFB_SIDE, 1, ""),
    ("spicla_cmfb", "XC4n2", MIM, CMFB_SIDE, CMFB_SIDE, 1, ""),
    ("spicla_cmfb", "XC3ap", MIM, CMFB_SIDE, CMFB_SIDE, 1, "C3 = C4 / 2, one unit"),
    ("spicla_cmfb", "XC3an", MIM, CMFB_SIDE, CMFB_SIDE, 1, ""),
    ("spicla_cmfb", "XC3bp", MIM, CMFB_SIDE, CMFB_SIDE, 1, ""),
    ("spicla_cmfb", "XC3bn", MIM, CMFB_SIDE, CMFB_SIDE, 1, ""),
    ("spicla_cmfb", "XSOapn", NLVT, W_MIN, L_N, 1, "minimum, Ron 59k over vdd/2 +/- 0.25 V at ss_cold"),
    ("spicla_cmfb", "XSOapp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSOann", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSOanp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSVapn", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSVapp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSVann", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSVanp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSCapn", NLVT, W_MIN, L_N, 1, "minimum for the least charge on cmfb, Ron 9k near vbcm"),
    ("spicla_cmfb", "XSCapp", PLVT, W_MIN, L_P, 1,
     "off near vbcm; offsets the NMOS feedthrough, conducts if cmfb starts high"),
    ("spicla_cmfb", "XSCann", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSCanp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSBapn", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSBapp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSBann", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSBanp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSObpn", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSObpp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSObnn", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSObnp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSVbpn", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSVbpp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSVbnn", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSVbnp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSCbpn", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSCbpp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSCbnn", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSCbnp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSBbpn", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSBbpp", PLVT, W_MIN, L_P, 1, ""),
    ("spicla_cmfb", "XSBbnn", NLVT, W_MIN, L_N, 1, ""),
    ("spicla_cmfb", "XSBbnp", PLVT, W_MIN, L_P, 1, ""),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workdir", default=str(ROOT / "build" / "sizing" / "switches"))
    args = device_table.parse_or_list(parser, DEVICES)
    if args is None:
        return
    workdir = pathlib.Path(args.workdir)

    # RON PER UM OF WIDTH
    vth, unit = sweep([1.0], workdir / "unit")
    vtn, vtp, vtb = vth["vth_n"], abs(vth["vth_p"]), vth["vth_bias"]
    print(f"corner {CORNER}, vdd {VDD} V, Cox {COX * 1e15:.2f} fF/um2")
    print(f"vth with body effect: n {vtn:.3f} V and p {vtp:.3f} V at vcm, "
          f"n {vtb:.3f} V at {min(VBCM_RANGE)} V")
    ranges = {"s1": (VCM - SWING, VCM + SWING),
              "s1a": (VCM - RESET_SPREAD, VCM + RESET_SPREAD),
              "s2": (VCM - SWING, VCM + SWING)}
    width = {}
    for name, (vlo, vhi) in ranges.items():
        ron_unit = worst_ron(unit[1.0], vlo, vhi)
        width[name] = size_width(ron_unit, BUDGET[name])
        print(f"{name}: Ron(W=1) {ron_unit / 1e3:.1f} k over {vlo:.2f}..{vhi:.2f} V, "
              f"W >= {MARGIN * ron_unit / BUDGET[name]:.2f} um, chosen {width[name]:.2f} um")
        if abs(width[name] - WIDTH[name]) > 1e-9:
            raise SystemExit(f"{name}: the sweep chooses {width[name]:.2f} um, "
                             f"the device table has {WIDTH[name]} um")

    # RON AT THE CHOSEN WIDTHS (narrow devices have a higher Vt than W/L scaling says)
    _, sized = sweep(sorted(set(width.values())), workdir / "sized")
    ron = {name: worst_ron(sized[width[name]], *ranges[name]) for name in ranges}
    for name in ranges:
        print(f"{name}: Ron = {ron[name] / 1e3:.1f} k, budget {BUDGET[name] / 1e3:.0f} k")
        if ron[name] > BUDGET[name]:
            raise SystemExit(f"{name} misses its Ron budget")
    ron_cm_out = worst_ron(sized[W_MIN], VCM - SWING, VCM + SWING)
    ron_cm_bias = worst_ron(sized[W_MIN], *VBCM_RANGE)
    print(f"cmfb output-side TG: Ron = {ron_cm_out / 1e3:.1f} k over vcm +/- {SWING} V")
    print(f"cmfb bias-side TG: Ron = {ron_cm_bias / 1e3:.1f} k over "
          f"{VBCM_RANGE[0]}..{VBCM_RANGE[1]} V")

    # SETTLING AND LOOP POLES
    tau_sample = (R_SOURCE + ron["s1"] + ron["s1a"]) * CH
    print(f"sample: tau = {tau_sample * 1e9:.0f} ns, {T_PHASE / tau_sample:.0f} tau per phase")
    f_reset = 1 / (2 * math.pi * ron["s1a"] * CH)
    print(f"reset loop: S1a pole {f_reset / 1e3:.0f} kHz, "
          f"phase loss {math.degrees(math.atan(F_CROSS / f_reset)):.1f} deg at {F_CROSS / 1e3:.0f} kHz")
    c_left = CH * C_OTA_IN / (CH + C_OTA_IN) + bottom_plate(mim_side(CH / CH_UNITS)) * CH_UNITS
    f_hold = 1 / (2 * math.pi * ron["s2"] * c_left)
    print(f"hold loop: S2 pole {f_hold / 1e6:.1f} MHz, "
          f"phase loss {math.degrees(math.atan(F_CROSS / f_hold)):.1f} deg")
    print(f"cmfb: C3 refresh tau {ron_cm_out * C3 * 1e9:.1f} ns")

    # CHARGE INJECTION OF S1A ON CH: q = W L Cox (Vgs - Vt), half to the summing node
    area_n = width["s1a"] * L_N
    area_p = width["s1a"] * L_P
    q_n = area_n * COX * max(VDD - VCM - vtn, 0.0)
    q_p = area_p * COX * max(VCM - vtp, 0.0)
    pedestal_cm = (q_p - q_n) / 2 / CH
    sigma_vt_n = AVT_N / math.sqrt(area_n)
    sigma_vt_p = AVT_P / math.sqrt(area_p)
    sigma_q = 0.5 * math.hypot(area_n * COX * sigma_vt_n, area_p * COX * sigma_vt_p)
    sigma_diff = math.sqrt(2) * sigma_q / CH
    print(f"S1a channel charge: n {q_n * 1e15:.3f} fC, p {q_p * 1e15:.3f} fC")
    print(f"pedestal from S1a: common mode {pedestal_cm * 1e6:.0f} uV, differential mean 0 "
          f"by symmetry, sigma {sigma_diff * 1e6:.1f} uV "
          f"(budgets {PEDESTAL_MEAN_BUDGET * 1e3:.1f} mV mean, {PEDESTAL_SIGMA_BUDGET * 1e3:.1f} mV sigma)")
    print("half-size dummies: not used. The differential term is far below budget, and the "
          "low-impedance output side makes the 50/50 split they rely on uncertain")

    # CMFB: SENSE GAIN AND COMMON-MODE ERROR FROM ITS OWN SWITCHES
    q_bias = W_MIN * L_N * COX * (VDD - min(VBCM_RANGE) - vtb) / 2
    sense = 2 * (C4 + C3) / (2 * (C4 + C3) + C_CMFB_NODE)
    print(f"cmfb: sense gain {sense:.3f}, {q_bias * 1e15:.3f} fC per switch edge, "
          f"output common-mode error about {q_bias / C3 * 1e3:.1f} mV")
    print(f"cmfb: load on each output C4 + C3 = {(C4 + C3) * 1e15:.0f} fF, "
          f"common-mode error shrinks by {(C4 / (C4 + C3)) ** 2:.2f} per clock period")

    # GATE LOAD ON EACH PHASE (channel area; overlap adds roughly a third)
    n_area = {name: width[name] * L_N for name in width} | {"cm": W_MIN * L_N}
    p_area = {name: width[name] * L_P for name in width} | {"cm": W_MIN * L_P}
    users = {"p1": ("s1", 2, 8), "p1a": ("s1a", 2, 0), "p2": ("s2", 2, 8)}
    for phase, (switch, count, cmfb_count) in users.items():
        n_gate = (count * n_area[switch] + cmfb_count * n_area["cm"]) * COX
        p_gate = (count * p_area[switch] + cmfb_count * p_area["cm"]) * COX
        print(f"gate load {phase}: {n_gate * 1e15:.1f} fF, {phase}b: {p_gate * 1e15:.1f} fF")

    # MIM UNITS
    for label, cap in (("CH unit", CH / CH_UNITS), ("CMFB unit", CMFB_UNIT)):
        side = mim_side(cap)
        print(f"{label}: {cap * 1e15:.0f} fF, W = L = {side:.2f} um, "
              f"met3 bottom plate {bottom_plate(side) * 1e15:.1f} fF")
    print(f"CH = {CH_UNITS} units of {mim_side(CH / CH_UNITS):.2f} um, "
          f"C4 = 2 units and C3 = 1 unit of {mim_side(CMFB_UNIT):.2f} um")

    # DEVICE TABLE
    print("device W/L (um):")
    for name in ("s1", "s2", "s1a"):
        print(f"  {name}: nfet_01v8_lvt {width[name]:.2f}/{L_N}, pfet_01v8_lvt {width[name]:.2f}/{L_P}")
    print(f"  cmfb switches: nfet_01v8_lvt {W_MIN:.2f}/{L_N}, pfet_01v8_lvt {W_MIN:.2f}/{L_P}")


if __name__ == "__main__":
    main()
