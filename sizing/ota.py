#!/usr/bin/env python3
"""OTA and bias sizing sheet from the gm/ID tables (make gmid first)."""

import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import device_table  # noqa: E402
import gmid_lookup as g  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
TEMP_K = {"tt": 300.15, "ss_cold": 273.15, "ss_hot": 343.15, "ff_hot": 343.15}

# The tables are at W = 5 um and VSB = 0: body effect is estimated below, and the window and loop
# benches check the final sizes on the real netlist.

# DESIGN CHOICES
IB1 = 50e-9  # FVF and input pair quiescent current
IB2 = 50e-9  # level shifter, near IB1 for the FVF loop's second pole
R_LCMFB = 780e3  # R1 = R2: the strongest case (ff, high res, 130 nA, 1.98 V, 0 C) keeps 65 deg and 5% overshoot under mismatch
R_DEG = 400e3  # input source degeneration: no hold-step overshoot at code 7 with R1 = 780k
C_LOAD = 7.95e-12  # 5 pF bench load, the CMFB sense capacitor and the OTA's own 2.45 pF (XCL1, XCL2)
BETA = 0.85  # CH / (CH + C_in + C_wire) in hold
SWING = 0.3  # input window needed each side of vcm: 0.25 V plus 50 mV
VDSAT_WEAK = 0.1  # about 4 kT/q
GAMMA = 0.45  # nfet body-effect coefficient, V^0.5 (estimate; the tables are at VSB = 0)
PHI2 = 0.8  # 2 phi_F, V

# DEVICES: cell, instance, model, W, L (resistors: l), nf, reason (on the first of a group)
DEVICES = [
    ("spicla_ota", "XMA1", "nfet_01v8_lvt", 10, 0.5, 2,
     "weak inversion at 5 nA/um; lowest VGS for the lower window edge"),
    ("spicla_ota", "XMA2", "nfet_01v8_lvt", 10, 0.5, 2, ""),
    ("spicla_ota", "XMB1", "nfet_01v8_lvt", 10, 0.5, 2, ""),
    ("spicla_ota", "XMB2", "nfet_01v8_lvt", 10, 0.5, 2, ""),
    ("spicla_ota", "XRD1", "res_high_po_0p35", 0.35, 416, 1,
     "400k degeneration: peak class AB current of about a uA"),
    ("spicla_ota", "XRD2", "res_high_po_0p35", 0.35, 416, 1, ""),
    ("spicla_ota", "XRD3", "res_high_po_0p35", 0.35, 416, 1, ""),
    ("spicla_ota", "XRD4", "res_high_po_0p35", 0.35, 416, 1, ""),
    ("spicla_ota", "XMC1", "nfet_01v8", 1, 4, 2, "2 IB1; long for M6's noise; VGS1C + VGS1D set the upper edge"),
    ("spicla_ota", "XMC2", "nfet_01v8", 1, 4, 2, ""),
    ("spicla_ota", "XMD1", "nfet_01v8", 0.5, 4, 1, "level shifter at IB2"),
    ("spicla_ota", "XMD2", "nfet_01v8", 0.5, 4, 1, ""),
    ("spicla_ota", "XIB1A", "pfet_01v8", 1, 8, 2, "IB1 mirror of bias XMP1; long: low gm, low noise"),
    ("spicla_ota", "XIB1B", "pfet_01v8", 1, 8, 2, ""),
    ("spicla_ota", "XIB2A", "nfet_01v8", 1, 8, 2, "IB2: 2 of the 4 fingers of bias XMN1"),
    ("spicla_ota", "XIB2B", "nfet_01v8", 1, 8, 2, ""),
    ("spicla_ota", "XCC1", "cap_mim_m3_1", 7, 7, 1, "100 fF: FVF loop crossover 0.66 to 0.84 MHz, 66 to 68 deg"),
    ("spicla_ota", "XCC2", "cap_mim_m3_1", 7, 7, 1, ""),
    ("spicla_ota", "XCL1", "cap_mim_m3_1", 35, 35, 1,
     "2.45 pF per output: noise bandwidth; the hold step still settles in 12 us at ss_hot"),
    ("spicla_ota", "XCL2", "cap_mim_m3_1", 35, 35, 1, ""),
    ("spicla_ota", "XM31", "pfet_01v8_lvt", 2.5, 2, 5, "5 units of 0.5/2; lvt keeps X above node A"),
    ("spicla_ota", "XM32", "pfet_01v8_lvt", 2.5, 2, 5, ""),
    ("spicla_ota", "XR1", "res_high_po_0p35", 0.35, 813, 1,
     "780k: strongest case (ff, high res, 130 nA, 1.98 V, 0 C) keeps 65 deg; L about 0.27 at code 7, tt"),
    ("spicla_ota", "XR2", "res_high_po_0p35", 0.35, 813, 1, ""),
    ("spicla_ota", "XM5A1", "pfet_01v8_lvt", 0.5, 4, 1, "1, 2, 4 half units of 0.5/4: alpha = 0.1 code"),
    ("spicla_ota", "XM5A2", "pfet_01v8_lvt", 0.5, 4, 1, ""),
    ("spicla_ota", "XM5B1", "pfet_01v8_lvt", 1, 4, 2, ""),
    ("spicla_ota", "XM5B2", "pfet_01v8_lvt", 1, 4, 2, ""),
    ("spicla_ota", "XM5C1", "pfet_01v8_lvt", 2, 4, 4, ""),
    ("spicla_ota", "XM5C2", "pfet_01v8_lvt", 2, 4, 4, ""),
    ("spicla_ota", "XM41", "pfet_01v8_lvt", 5, 2, 10, "10 units + 1, 2, 4: I4 = 2 IB1 at every code"),
    ("spicla_ota", "XM42", "pfet_01v8_lvt", 5, 2, 10, ""),
    ("spicla_ota", "XM4A1", "pfet_01v8_lvt", 0.5, 2, 1, ""),
    ("spicla_ota", "XM4A2", "pfet_01v8_lvt", 0.5, 2, 1, ""),
    ("spicla_ota", "XM4B1", "pfet_01v8_lvt", 1, 2, 2, ""),
    ("spicla_ota", "XM4B2", "pfet_01v8_lvt", 1, 2, 2, ""),
    ("spicla_ota", "XM4C1", "pfet_01v8_lvt", 2, 2, 4, ""),
    ("spicla_ota", "XM4C2", "pfet_01v8_lvt", 2, 2, 4, ""),
    ("spicla_ota", "XS5A1", "pfet_01v8", 1, 0.15, 1, "trim source switch: under 1 mV drop"),
    ("spicla_ota", "XS5A2", "pfet_01v8", 1, 0.15, 1, ""),
    ("spicla_ota", "XS5B1", "pfet_01v8", 1, 0.15, 1, ""),
    ("spicla_ota", "XS5B2", "pfet_01v8", 1, 0.15, 1, ""),
    ("spicla_ota", "XS5C1", "pfet_01v8", 1, 0.15, 1, ""),
    ("spicla_ota", "XS5C2", "pfet_01v8", 1, 0.15, 1, ""),
    ("spicla_ota", "XS4A1", "pfet_01v8", 1, 0.15, 1, ""),
    ("spicla_ota", "XS4A2", "pfet_01v8", 1, 0.15, 1, ""),
    ("spicla_ota", "XS4B1", "pfet_01v8", 1, 0.15, 1, ""),
    ("spicla_ota", "XS4B2", "pfet_01v8", 1, 0.15, 1, ""),
    ("spicla_ota", "XS4C1", "pfet_01v8", 1, 0.15, 1, ""),
    ("spicla_ota", "XS4C2", "pfet_01v8", 1, 0.15, 1, ""),
    ("spicla_ota", "XMCP1", "pfet_01v8_lvt", 4, 0.5, 2, "weak-inversion cascode"),
    ("spicla_ota", "XMCP2", "pfet_01v8_lvt", 4, 0.5, 2, ""),
    ("spicla_ota", "XM61", "nfet_01v8", 0.5, 4, 1, "half of M1C: IB1; long: low gm, low noise"),
    ("spicla_ota", "XM62", "nfet_01v8", 0.5, 4, 1, ""),
    ("spicla_ota", "XM71", "nfet_01v8", 2, 4, 4, "I4 - I6 = IB1; W/L 1/2 for gm: the output common mode under mismatch; bias XMN3 is half of it"),
    ("spicla_ota", "XM72", "nfet_01v8", 2, 4, 4, ""),
    ("spicla_ota", "XMCN1", "nfet_01v8_lvt", 6, 0.5, 2, "weak-inversion cascode"),
    ("spicla_ota", "XMCN2", "nfet_01v8_lvt", 6, 0.5, 2, ""),
    ("spicla_ota", "XMBP", "pfet_01v8", 0.5, 16, 1, "cascode bias at 12.5 nA: half a finger of XIB1A"),
    ("spicla_ota", "XMBN", "nfet_01v8", 0.5, 16, 1, "cascode bias at 12.5 nA: half a finger of XIB2A"),
    ("spicla_ota", "XMDN", "nfet_01v8", 0.42, 8, 1, "standard Vt: n1 at 0.15 V, M7 saturated"),
    ("spicla_ota", "XMDP", "pfet_01v8_lvt", 0.42, 16, 1, "VSG above the cascode's by about 0.25 V"),
    ("spicla_ota", "XSUT1", "nfet_01v8", 0.5, 20, 1, "start-up comparator tail, two in series from vbn: about 5 nA"),
    ("spicla_ota", "XSUT2", "nfet_01v8", 0.5, 20, 1, ""),
    ("spicla_ota", "XSUR", "nfet_01v8", 0.5, 2, 1, "comparator reference at vcm; standard Vt against the lvt sense pair"),
    ("spicla_ota", "XSU1", "nfet_01v8_lvt", 0.5, 2, 1, "sense, gates on the outputs"),
    ("spicla_ota", "XSU2", "nfet_01v8_lvt", 0.5, 2, 1, ""),
    ("spicla_ota", "XSUM1", "pfet_01v8", 0.5, 2, 1, "comparator mirror, 1:2: release near vcm - 0.16 V"),
    ("spicla_ota", "XSUM2", "pfet_01v8", 1, 2, 2, ""),
    ("spicla_ota", "XSUIP", "pfet_01v8", 0.42, 0.15, 1, "comparator output inverter"),
    ("spicla_ota", "XSUIN", "nfet_01v8", 0.42, 0.15, 1, ""),
    ("spicla_ota", "XSUF1", "nfet_01v8", 0.42, 4, 1, "follower pull-ups: beat M6 with D high, stop below vdd - VT"),
    ("spicla_ota", "XSUF2", "nfet_01v8", 0.42, 4, 1, ""),
    ("spicla_ota", "XSUC", "nfet_01v8", 0.42, 0.5, 1, "cmfb clamp: M7 off while the detector fires"),
    ("spicla_ota", "XTI0P", "pfet_01v8", 0.42, 0.15, 1, "trim inverters, static"),
    ("spicla_ota", "XTI0N", "nfet_01v8", 0.42, 0.15, 1, ""),
    ("spicla_ota", "XTI1P", "pfet_01v8", 0.42, 0.15, 1, ""),
    ("spicla_ota", "XTI1N", "nfet_01v8", 0.42, 0.15, 1, ""),
    ("spicla_ota", "XTI2P", "pfet_01v8", 0.42, 0.15, 1, ""),
    ("spicla_ota", "XTI2N", "nfet_01v8", 0.42, 0.15, 1, ""),
    ("spicla_bias", "XMN1", "nfet_01v8", 2, 8, 4, "reference diode at 100 nA, four fingers of 0.5/8"),
    ("spicla_bias", "XMN2", "nfet_01v8", 0.5, 8, 1, "one finger of XMN1: 25 nA"),
    ("spicla_bias", "XMP1", "pfet_01v8", 0.5, 8, 1, "PMOS diode at 25 nA, one finger of the OTA's IB1 sources"),
    ("spicla_bias", "XMP2", "pfet_01v8", 0.5, 8, 1, "CMFB replica at 25 nA, as XMP1"),
    ("spicla_bias", "XMN3", "nfet_01v8", 1, 4, 2, ""),
    ("spicla_bias", "XRF", "res_high_po_0p35", 0.35, 100, 1, "100k with CF: filters the reference pin's noise"),
    ("spicla_bias", "XCF", "cap_mim_m3_1", 10, 10, 1, "200 fF"),
]


def size(instance):
    """(W, L) of an OTA or bias instance from the table."""
    return next((w, l) for _, name, _, w, l, _, _ in DEVICES if name == instance)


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
    (w1b, l1b), (w1c, l1c), (w1d, l1d) = size("XMB1"), size("XMC1"), size("XMD1")
    vgs1b = vgs("nfet_01v8_lvt", corner, l1b, IB1, w1b) + IB1 * R_DEG
    vgs1c = vgs("nfet_01v8", corner, l1c, 2 * IB1, w1c)
    vgs1d = vgs("nfet_01v8", corner, l1d, IB2, w1d) + body(vgs1c)  # M1D's source sits at VGS1C
    vcm = vdd / 2
    low = vgs1b + body(VDSAT_WEAK) + VDSAT_WEAK  # M1C saturated, node A at VDsat
    node_c = vgs1c + vgs1d
    high = node_c - VDSAT_WEAK + vgs1b + body(node_c - 2 * VDSAT_WEAK)  # M1B saturated
    return low - vcm, high - vcm, vdd - node_c  # the IB1 source needs vdd - C above its VDsat


def small_signal(corner, code):
    ut = 1.380649e-23 * TEMP_K[corner] / 1.602176634e-19
    (w1a, l1a), (w5, l5), (w4, l4) = size("XMA1"), size("XM5A1"), size("XM41")  # M5: one unit per code
    gm1a = IB1 * gm_id_at("nfet_01v8_lvt", corner, l1a, IB1 / w1a)
    gm1a_eff = gm1a / (1 + gm1a * R_DEG)
    alpha = 0.1 * code
    i5 = IB1 * alpha / (1 + alpha)
    gm5 = i5 * gm_id_at("pfet_01v8_lvt", corner, l5, i5 / max(code * w5, 1e-9)) if code else 0.0
    loop = gm5 * R_LCMFB  # upper bound: r_eq at X left out
    gm4 = 2 * IB1 * gm_id_at("pfet_01v8_lvt", corner, l4, 2 * IB1 / (w4 * (1 + alpha)))
    r_xy = R_LCMFB / (1 - loop)
    transconductance = 2 * gm1a_eff * gm4 * r_xy
    gbw = transconductance / (2 * math.pi * C_LOAD)
    return {"ut": ut, "gm1a_eff": gm1a_eff, "L": loop, "gm": transconductance, "gbw": gbw,
            "tau": 1 / (2 * math.pi * BETA * gbw)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    if device_table.parse_or_list(parser, DEVICES) is None:
        return

    print("INPUT WINDOW (offsets from vcm, V; needed -0.30 .. +0.30; node C headroom to vdd)")
    for corner in CORNERS:
        low, high, headroom = window(corner)
        print(f"  {corner:8s} low {low:+.3f}  high {high:+.3f}  vdd - C {headroom:.3f}")

    print(f"\nLOOP GAIN L = gm5 R AND GAIN-BANDWIDTH ({C_LOAD * 1e12:g} pF)")
    for corner in CORNERS:
        for code in (0, 7):
            s = small_signal(corner, code)
            print(f"  {corner:8s} code {code}: L {s['L']:.2f}  Gm {s['gm'] * 1e6:.1f} uS  "
                  f"GBW {s['gbw'] / 1e3:.0f} kHz  tau {s['tau'] * 1e6:.2f} us")

    print("\nCURRENT BUDGET (tt, quiescent)")
    ota = 2 * (IB1 + IB1 + IB2 + 2 * IB1) + 2 * IB1 / 4 + IB1 / 10  # IB1, M1A, IB2, output; cascode bias; start-up
    bias = 100e-9 + IB1 / 2 + IB1 / 2  # reference, the vbp diode, the CMFB replica
    print(f"  OTA {ota * 1e6:.3f} uA (budget 0.56), bias {bias * 1e6:.3f} uA with iref (budget 0.18)")

    print("\nDEVICES (W/L in um)")
    for cell, name, model, width, length, fingers, reason in DEVICES:
        print(f"  {cell:4s} {name:6s} {model:18s} {width:>5g}/{length:<5g} nf={fingers:<2d} {reason}".rstrip())


if __name__ == "__main__":
    main()
