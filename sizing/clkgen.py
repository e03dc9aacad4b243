#!/usr/bin/env python3
"""clkgen sizing: delay elements, output drivers and supply current from the S/H's switch gates.

Device data (starving-device current, restore threshold, on and off currents, MOS-cap Cox) come
from operating points and DC sweeps of single devices at each corner; the rest is arithmetic.
Prints the device table and checks the derived sizes against it; --devices lists the table alone.
Run from the project root: python3 sizing/clkgen.py
"""

import argparse
import math
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from spicla import kit  # noqa: E402
import device_table  # noqa: E402

CELL = ROOT / "cells" / "spicla_clkgen.spice"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"

F_CLK = 20e3                 # one period 50 us
LOADS = {"p1": 60e-15, "p1b": 60e-15, "p1a": 30e-15, "p1ab": 30e-15, "p2": 60e-15, "p2b": 60e-15}
# wiring of each clock net in the drawn macro, the clock generator's own share included
# (signoff extract signoff/spicla_sh.toml spicla_sh, totals of the flat netlist)
WIRE = {"clk": 50e-15, "p1": 97e-15, "p1b": 120e-15, "p1a": 75e-15, "p1ab": 76e-15, "p2": 97e-15,
        "p2b": 119e-15}
C_NEXT = 2e-15               # gate inside the cell on each output (p1a gate, delay switch)
T_RAMP = 61e-9               # delay ramp at tt; + ~2 ns of gates = 63 ns, near sqrt(20 ns x 200 ns)
T_EDGE = 1e-9                # 10-90 % at ss_cold: the skew between a phase and its complement follows
                             # the edges (1.9 ns with 2.3 ns edges on the drawn macro)
W_MIN, L_N, L_P = 0.42, 0.15, 0.25
W_STARVE, L_STARVE = 0.6, 20  # longest bin; W < 0.55 at L = 20 fails the ss model check
L_RESTORE = 1                 # weak restore pull-down
L_SCHMITT, L_HYSTERESIS = 2, 4
SIDE_DELAY = 5.7              # C_d, derived in main from T_RAMP
# The pfets stay half as strong as the nfets: the minimum stages ahead of the drivers must drive
# their gates, and with pfets for I_p = I_n (4.5 times the nfet) those stages' slow edges put
# 1.6 ns between a phase and its complement on the drawn macro at ss_cold, against 0.9 ns at 2
P_TO_N = 2
DRIVERS = {"p1": (0.84, 1.68), "p1b": (0.97, 1.94), "p1a": (0.57, 1.14), "p1ab": (0.57, 1.14),
           "p2": (0.84, 1.68), "p2b": (0.96, 1.92)}  # (nfet, pfet) W, derived in main
DRIVER_NAMES = {"p1": ("XMd5", "XMd6"), "p1b": ("XMd7", "XMd8"), "p1a": ("XMe5", "XMe6"),
                "p1ab": ("XMe7", "XMe8"), "p2": ("XMf5", "XMf6"), "p2b": ("XMf7", "XMf8")}  # (pfet, nfet)

# DEVICES: cell, instance, model, W, L, nf, reason (on the first of a group)
DEVICES = [
    ("spicla_clkgen", "XMst1", PFET, W_MIN, L_SCHMITT, 1, "L=2: slow-edge crowbar"),
    ("spicla_clkgen", "XMst2", PFET, W_MIN, L_SCHMITT, 1, ""),
    ("spicla_clkgen", "XMst3", PFET, W_MIN, L_HYSTERESIS, 1, "weak feedback, hysteresis"),
    ("spicla_clkgen", "XMst4", NFET, W_MIN, L_SCHMITT, 1, ""),
    ("spicla_clkgen", "XMst5", NFET, W_MIN, L_SCHMITT, 1, ""),
    ("spicla_clkgen", "XMst6", NFET, W_MIN, L_HYSTERESIS, 1, ""),
    ("spicla_clkgen", "XMck1", PFET, W_MIN, L_P, 1, "logic: minimum, pfet L=0.25 for leakage"),
    ("spicla_clkgen", "XMck2", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMa1", PFET, W_MIN, L_P, 1, "fast reset"),
    ("spicla_clkgen", "XMa2", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMa3", NFET, W_STARVE, L_STARVE, 1, "4.2 uA starve"),
    ("spicla_clkgen", "XCa", NFET, SIDE_DELAY, SIDE_DELAY, 1, "250 fF: 61 ns ramp"),
    ("spicla_clkgen", "XMa4", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMa5", NFET, W_MIN, L_RESTORE, 1, "weak: V_M 0.79 V, crowbar"),
    ("spicla_clkgen", "XMa6", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMa7", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMb1", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMb2", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMb3", NFET, W_STARVE, L_STARVE, 1, ""),
    ("spicla_clkgen", "XCb", NFET, SIDE_DELAY, SIDE_DELAY, 1, ""),
    ("spicla_clkgen", "XMb4", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMb5", NFET, W_MIN, L_RESTORE, 1, ""),
    ("spicla_clkgen", "XMc1", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMc2", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMc3", NFET, W_STARVE, L_STARVE, 1, ""),
    ("spicla_clkgen", "XCc", NFET, SIDE_DELAY, SIDE_DELAY, 1, ""),
    ("spicla_clkgen", "XMc4", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMc5", NFET, W_MIN, L_RESTORE, 1, ""),
    ("spicla_clkgen", "XMn1", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMn2", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMn3", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMn4", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMn5", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMn6", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMn7", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMn8", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMn9", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMn10", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMn11", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMn12", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMg1", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMg2", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMg3", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMg4", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMg5", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMg6", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMd1", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMd2", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMd3", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMd4", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMd5", PFET, DRIVERS["p1"][1], L_P, 1, "twice the nfet: the stage before drives it"),
    ("spicla_clkgen", "XMd6", NFET, DRIVERS["p1"][0], L_N, 1, "1.0 ns into 159 fF"),
    ("spicla_clkgen", "XMd7", PFET, DRIVERS["p1b"][1], L_P, 1, ""),
    ("spicla_clkgen", "XMd8", NFET, DRIVERS["p1b"][0], L_N, 1, ""),
    ("spicla_clkgen", "XMe1", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMe2", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMe3", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMe4", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMe5", PFET, DRIVERS["p1a"][1], L_P, 1, ""),
    ("spicla_clkgen", "XMe6", NFET, DRIVERS["p1a"][0], L_N, 1, "1.0 ns into 107 fF"),
    ("spicla_clkgen", "XMe7", PFET, DRIVERS["p1ab"][1], L_P, 1, ""),
    ("spicla_clkgen", "XMe8", NFET, DRIVERS["p1ab"][0], L_N, 1, ""),
    ("spicla_clkgen", "XMf1", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMf2", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMf3", PFET, W_MIN, L_P, 1, ""),
    ("spicla_clkgen", "XMf4", NFET, W_MIN, L_N, 1, ""),
    ("spicla_clkgen", "XMf5", PFET, DRIVERS["p2"][1], L_P, 1, ""),
    ("spicla_clkgen", "XMf6", NFET, DRIVERS["p2"][0], L_N, 1, ""),
    ("spicla_clkgen", "XMf7", PFET, DRIVERS["p2b"][1], L_P, 1, ""),
    ("spicla_clkgen", "XMf8", NFET, DRIVERS["p2b"][0], L_N, 1, ""),
]


def mos(name, d, g, s, b, model, w, l):
    a, p = w * 0.29, 2 * (w + 0.29)
    return f"X{name} {d} {g} {s} {b} {model} W={w} L={l} ad={a:.3f} as={a:.3f} pd={p:.2f} ps={p:.2f}"


def device_data(corner):
    """I_starve(V), restore threshold V_M, driver on-currents, pfet off-currents, Cox."""
    vdd = kit.corner(corner)["vdd"]
    lines = ["clkgen device data", kit.header(corner), f"Vdd vdd 0 {vdd}", "Vx x 0 0", "Vin in 0 0",
             f"Vh h 0 {vdd / 2}", f"Vcg cg 0 {0.75 * vdd}",
             mos("S", "x", "vdd", "0", "0", NFET, W_STARVE, L_STARVE),        # starving device
             mos("RP", "out", "in", "vdd", "vdd", PFET, W_MIN, L_P),         # restore inverter
             mos("RN", "out", "in", "0", "0", NFET, W_MIN, L_RESTORE),
             mos("DN", "h", "vdd", "0", "0", NFET, W_MIN, L_N),              # drivers at Vds = vdd/2
             mos("DP", "h", "0", "vdd", "vdd", PFET, W_MIN, L_P),
             mos("L15", "0", "vdd", "vdd", "vdd", PFET, W_MIN, 0.15),        # off pfets at Vds = vdd
             mos("L25", "0", "vdd", "vdd", "vdd", PFET, W_MIN, 0.25),
             mos("C", "0", "cg", "0", "0", NFET, 5, 5)]                      # MOS cap, inversion
    dev = lambda n, m: f"@m.x{n}.m{m}[{{}}]"  # noqa: E731
    lines += [".control", "op",
              f"let i_n = abs({dev('dn', NFET).format('id')})",
              f"let i_p = abs({dev('dp', PFET).format('id')})",
              f"let off15 = abs({dev('l15', PFET).format('id')})",
              f"let off25 = abs({dev('l25', PFET).format('id')})",
              f"let cox = {dev('c', NFET).format('cgg')}/25",
              *(f'echo "{v} = $&{v}"' for v in ("i_n", "i_p", "off15", "off25", "cox")),
              f"dc Vin 0 {vdd} 0.001", "meas dc v_m when v(out)=v(in)",
              f"dc Vx 0 {vdd} 0.005", "wrdata stack.txt -i(Vx)", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as work:
        log = kit.run_deck("\n".join(lines) + "\n", work, name="dev")
        data = dict(kit.figures(log))
        text = (pathlib.Path(work) / "stack.txt").read_text()
    rows = [tuple(map(float, r.split()[:2])) for r in text.splitlines() if r.strip()]
    need = ("i_n", "i_p", "off15", "off25", "cox", "v_m")
    if any(k not in data or not math.isfinite(data[k]) for k in need) or len(rows) < 10:
        raise RuntimeError(f"device data incomplete at {corner}")
    return {**data, "vdd": vdd, "iv": rows}


def ramp(c_d, d):
    """Delay ramp: t = C_d * integral of dV / I_starve(V) from vdd down to the restore threshold."""
    pts = [(v, i) for v, i in d["iv"] if v >= d["v_m"]]
    return c_d * sum((v2 - v1) * 0.5 * (1 / i1 + 1 / i2) for (v1, i1), (v2, i2) in zip(pts, pts[1:]))


def cell_gates():
    """{name: gate net} of every MOS in the cell."""
    out = {}
    for line in CELL.read_text().splitlines():
        f = line.split(" $")[0].split()
        if f and f[0][:2] in ("XM", "XC"):
            out[f[0]] = f[2]
    if not out:
        raise RuntimeError(f"no devices in {CELL}")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    if device_table.parse_or_list(parser, DEVICES, model_prefix="") is None:
        return 0

    dd = {c: device_data(c) for c in CORNERS}
    tt, ss, ff = dd["tt"], dd["ss_cold"], dd["ff_hot"]

    # DELAY ELEMENT: one starving nfet (gate at vdd) discharges C_d, a square MOS cap
    c_d = T_RAMP / ramp(1.0, tt)
    side = round(math.sqrt(c_d / tt["cox"]), 1)
    c_d = tt["cox"] * side ** 2
    print(f"delay cap C_d = T_RAMP / integral(dV/I) = {c_d * 1e15:.0f} fF: nfet {side}/{side} "
          f"(Cox {tt['cox'] * 1e15:.2f} fF/um2)")
    for c, d in dd.items():
        print(f"  {c:8s} V_M {d['v_m']:.2f} V  I_starve(vdd) {d['iv'][-1][1] * 1e6:.2f} uA  "
              f"ramp {ramp(c_d, d) * 1e9:3.0f} ns   (>= 20 ns at ff_hot, <= 200 ns at ss_cold)")

    # DRIVERS: nfet for I_on >= 0.8 C_L vdd / T_EDGE at ss_cold; pfet P_TO_N times as wide
    drivers = {}
    for net, c_gate in LOADS.items():
        c_l = c_gate + WIRE[net] + C_NEXT
        w_n = max(W_MIN, W_MIN * 0.8 * c_l * ss["vdd"] / T_EDGE / ss["i_n"])
        w_p = P_TO_N * round(w_n, 2)
        edge = 0.8 * c_l * ss["vdd"] / (ss["i_n"] * w_n / W_MIN)
        drivers[net] = (round(w_n, 2), round(w_p, 2))
        print(f"driver {net:5s} C_L {c_l * 1e15:3.0f} fF  nfet {w_n:.2f}/{L_N}  pfet {w_p:.2f}/{L_P}  "
              f"edge {edge * 1e9:.1f} ns at ss_cold (I_n/I_p per width {tt['i_n'] / tt['i_p']:.2f} at tt)")

    # SUPPLY: I = f vdd sum(C) over switched nodes; leakage from the off pfets at ff_hot
    gates = cell_gates()
    c_gates = sum(w * l for _, name, _, w, l, _, _ in DEVICES if gates[name] not in ("vdd", "vss")) * tt["cox"]
    c_sw = sum(LOADS.values()) + sum(WIRE.values()) + c_gates + 1e-15 * len(DEVICES)
    print(f"supply at tt: I = f vdd C = {F_CLK * tt['vdd'] * c_sw * 1e9:.0f} nA for "
          f"{c_sw * 1e15:.0f} fF switched (gates {c_gates * 1e15:.0f} fF, ~1 fF drain per device); "
          f"limit 250 nA")
    n_p = sum(1 for _, _, model, _, _, _, _ in DEVICES if model == PFET)
    print(f"leakage at ff_hot, {n_p} pfets: {n_p * ff['off15'] * 1e9:.1f} nA at L=0.15, "
          f"{n_p * ff['off25'] * 1e9:.2f} nA at L=0.25")

    # DEVICE TABLE, with the derived sizes checked against it
    derived = {name: (side, side) for name in ("XCa", "XCb", "XCc")}
    for net, (p_name, n_name) in DRIVER_NAMES.items():
        derived[n_name] = (drivers[net][0], L_N)
        derived[p_name] = (drivers[net][1], L_P)
    print("device table (W/L um):")
    bad = 0
    for _, name, model, w, l, _, reason in DEVICES:
        want = derived.get(name, (w, l))
        ok = abs(w - want[0]) < 1e-6 and abs(l - want[1]) < 1e-6
        bad += not ok
        line = (f"  {name:7s} {'pfet' if model == PFET else 'nfet'} {w:5.2f}/{l:<5g}"
                f"{'  (derived)' if name in derived else '           '} {reason}"
                f"{'' if ok else f'  derived {want[0]}/{want[1]}'}")
        print(line.rstrip())
    print(f"table check: {'derived sizes match' if not bad else f'{bad} derived sizes differ'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
