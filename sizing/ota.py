#!/usr/bin/env python3
"""OTA and bias sizing sheet from the gm/ID tables (make gmid first)."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gmid_lookup as g  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
TEMP_K = {"tt": 300.15, "ss_cold": 273.15, "ss_hot": 343.15, "ff_hot": 343.15}

# The tables are at W = 5 um and VSB = 0: body effect is estimated below, and the window and loop
# benches check the final sizes on the real netlist.

# DESIGN CHOICES
IB1 = 100e-9  # FVF and input pair quiescent current
IB2 = 100e-9  # level shifter, near IB1 for the FVF loop's second pole
R_LCMFB = 250e3  # R1 = R2: X and Y time constant with the drawn wiring (design notes)
R_DEG = 200e3  # input source degeneration
C_LOAD = 5.5e-12  # 5 pF bench load plus the CMFB sense capacitor
BETA = 0.85  # CH / (CH + C_in + C_wire) in hold
SWING = 0.3  # input window needed each side of vcm: 0.25 V plus 50 mV
VDSAT_WEAK = 0.1  # about 4 kT/q
GAMMA = 0.45  # nfet body-effect coefficient, V^0.5 (estimate; the tables are at VSB = 0)
PHI2 = 0.8  # 2 phi_F, V


def gm_id_at(flavour, corner, length, id_per_w):
    """gm/ID at a current density, by bisection on the table (gm/ID falls as ID/W rises)."""
    low, high = 2.0, 30.0
    for _ in range(60):
        mid = 0.5 * (low + high)
        try:
            density = g.lookup(flavour, corner, length, mid)["id_per_w"]
        except ValueError:
            high = mid
            continue
        if density > id_per_w:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def vgs(flavour, corner, length, current, width):
    return g.vgs_for(flavour, corner, length, current, width)


def body(vsb):
    return GAMMA * (math.sqrt(PHI2 + vsb) - math.sqrt(PHI2))


def window(corner):
    """Input window edges as offsets from vcm (paper's FVF limits, NMOS version)."""
    vdd = VDD[corner]
    vgs1b = vgs("nfet_01v8_lvt", corner, 0.5, IB1, 20) + IB1 * R_DEG
    vgs1c = vgs("nfet_01v8", corner, 2, 2 * IB1, 2)
    vgs1d = vgs("nfet_01v8", corner, 4, IB2, 1) + body(vgs1c)  # M1D's source sits at VGS1C
    vcm = vdd / 2
    low = vgs1b + body(VDSAT_WEAK) + VDSAT_WEAK  # M1C saturated, node A at VDsat
    node_c = vgs1c + vgs1d
    high = node_c - VDSAT_WEAK + vgs1b + body(node_c - 2 * VDSAT_WEAK)  # M1B saturated
    return low - vcm, high - vcm, vdd - node_c  # the IB1 source needs vdd - C above its VDsat


def small_signal(corner, code):
    ut = 1.380649e-23 * TEMP_K[corner] / 1.602176634e-19
    gm1a = IB1 * gm_id_at("nfet_01v8_lvt", corner, 0.5, IB1 / 20)
    gm1a_eff = gm1a / (1 + gm1a * R_DEG)
    alpha = 0.1 * code
    i5 = IB1 * alpha / (1 + alpha)
    gm5 = i5 * gm_id_at("pfet_01v8_lvt", corner, 2, i5 / max(alpha * 5, 1e-9)) if code else 0.0
    loop = gm5 * R_LCMFB  # upper bound: r_eq at X left out
    gm4 = 2 * IB1 * gm_id_at("pfet_01v8_lvt", corner, 2, 2 * IB1 / (10 * (1 + alpha)))
    r_xy = R_LCMFB / (1 - loop)
    transconductance = 2 * gm1a_eff * gm4 * r_xy
    gbw = transconductance / (2 * math.pi * C_LOAD)
    return {"ut": ut, "gm1a_eff": gm1a_eff, "L": loop, "gm": transconductance, "gbw": gbw,
            "tau": 1 / (2 * math.pi * BETA * gbw)}


DEVICES = [
    ("XMA1/2, XMB1/2", "nfet_01v8_lvt", 20, 0.5, "weak inversion at 5 nA/um; lowest VGS for the lower window edge"),
    ("XRD1..4", "res_high_po_0p35", 0.35, 208, "200k degeneration: peak class AB current of a few uA"),
    ("XMC1/2", "nfet_01v8", 2, 2, "2 IB1; VGS1C + VGS1D set the upper edge and node C"),
    ("XMD1/2", "nfet_01v8", 1, 4, "level shifter at IB2"),
    ("XIB1A/B", "pfet_01v8", 2, 4, "IB1 mirror of bias XMP1, same fingers"),
    ("XIB2A/B", "nfet_01v8", 1, 8, "IB2 mirror of bias XMN1"),
    ("XCC1/2", "cap_mim_m3_1", 7, 7, "100 fF: FVF loop crossover near 2 MHz, 60 deg"),
    ("XM31/32", "pfet_01v8_lvt", 5, 2, "10 units of 0.5/2; lvt keeps X above node A"),
    ("XR1/2", "res_high_po_0p35", 0.35, 260.4, "250k: no step overshoot with the drawn X/Y wiring; L about 0.2 at code 7"),
    ("XM5*", "pfet_01v8_lvt", 0.5, 2, "1, 2, 4 units: alpha = 0.1 code"),
    ("XM41/42 + XM4*", "pfet_01v8_lvt", 10, 2, "20 units + 2, 4, 8: I4 = 2 IB1 at every code"),
    ("XMCP1/2", "pfet_01v8_lvt", 8, 0.5, "weak-inversion cascode"),
    ("XM61/62", "nfet_01v8", 1, 2, "half of M1C: IB1"),
    ("XM71/72", "nfet_01v8", 2, 4, "I4 - I6 = IB1; bias XMN3 is half of it"),
    ("XMCN1/2", "nfet_01v8_lvt", 12, 0.5, "weak-inversion cascode"),
    ("bias XMN1/XMN2", "nfet_01v8", 1, 8, "reference diode and its copy"),
    ("bias XMP1", "pfet_01v8", 2, 4, "PMOS diode at 100 nA"),
    ("bias XMP2, XMN3", "pfet/nfet_01v8", 1, 4, "CMFB replica at 50 nA"),
]


def main():
    print("INPUT WINDOW (offsets from vcm, V; needed -0.30 .. +0.30; node C headroom to vdd)")
    for corner in CORNERS:
        low, high, headroom = window(corner)
        print(f"  {corner:8s} low {low:+.3f}  high {high:+.3f}  vdd - C {headroom:.3f}")

    print("\nLOOP GAIN L = gm5 R AND GAIN-BANDWIDTH (5.5 pF)")
    for corner in CORNERS:
        for code in (0, 7):
            s = small_signal(corner, code)
            print(f"  {corner:8s} code {code}: L {s['L']:.2f}  Gm {s['gm'] * 1e6:.1f} uS  "
                  f"GBW {s['gbw'] / 1e3:.0f} kHz  tau {s['tau'] * 1e6:.2f} us")

    print("\nCURRENT BUDGET (tt, quiescent)")
    ota = 2 * (IB1 + IB1 + IB2 + 2 * IB1) + 2 * 50e-9 + 10e-9  # IB1, M1A, IB2, output; cascode bias; start-up
    bias = 100e-9 + 100e-9 + 50e-9
    print(f"  OTA {ota * 1e6:.2f} uA (budget 1.8), bias {bias * 1e6:.2f} uA with iref (budget 0.35)")

    print("\nDEVICES (W/L in um)")
    for name, model, width, length, reason in DEVICES:
        print(f"  {name:18s} {model:18s} {width:>5g}/{length:<5g} {reason}")


if __name__ == "__main__":
    main()
