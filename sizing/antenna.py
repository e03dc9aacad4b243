#!/usr/bin/env python3
"""Antenna diodes of the macro's gate-only inputs: size and the metal ratio they allow.

The kit's technology LEF gives each metal's side-area ratio limit against the diffusion on the
net as a piecewise-linear table; a pin's diode lifts it from 400 to that figure. --devices lists
the diodes alone, in the form of the other sizing scripts (area and perimeter as W and L).
"""

import argparse

import device_table

# MET1 TO MET5 SIDE-AREA RATIO AGAINST DIFFUSION AREA (um2), sky130_fd_sc_hd.tlef
RATIO_PWL = ((0.0, 400.0), (0.0125, 400.0), (0.0225, 2609.0), (22.5, 11600.0))
# the ratio Magic found on the trim nets without diodes: their met2 spine in the OTA
WORST_WITHOUT = 737.1

SIDE = 0.65  # n+ island for two contacts
DIODE = "diode_pw2nd_05v5"

# DEVICES: cell, instance, model, area, perimeter, count, reason (on the first of a group)
DEVICES = [
    ("spicla_ota", "XDT0", DIODE, SIDE * SIDE, 4 * SIDE, 1, "trim pins reach only the trim inverters' gates"),
    ("spicla_ota", "XDT1", DIODE, SIDE * SIDE, 4 * SIDE, 1, ""),
    ("spicla_ota", "XDT2", DIODE, SIDE * SIDE, 4 * SIDE, 1, ""),
    ("spicla_clkgen", "XDst", DIODE, SIDE * SIDE, 4 * SIDE, 1, "clk reaches only the Schmitt trigger's gates"),
]


def ratio_limit(diffusion):
    """Side-area ratio allowed with this much diffusion on the net (um2)."""
    for (a0, r0), (a1, r1) in zip(RATIO_PWL, RATIO_PWL[1:]):
        if diffusion <= a1 or a1 == RATIO_PWL[-1][0]:
            return r0 + (r1 - r0) * (diffusion - a0) / (a1 - a0)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    if device_table.parse_or_list(parser, DEVICES, columns="area, perimeter and count") is None:
        return
    print(f"ratio limit without a diode {ratio_limit(0.0):.0f}; worst found on a gate-only net {WORST_WITHOUT:.0f}")
    for cell, name, model, area, perimeter, _, reason in DEVICES:
        limit = ratio_limit(area)
        print(f"  {cell:6s} {name:5s} {area:.4f} um2 / {perimeter:.2f} um: limit {limit:.0f}, "
              f"{limit / WORST_WITHOUT:.1f} x the worst   {reason}".rstrip())


if __name__ == "__main__":
    main()
