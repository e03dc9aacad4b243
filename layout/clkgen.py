"""Spicla clock generator layout: draws cells/spicla_clkgen.spice into build/layout/spicla_clkgen.gds.

Two pairs of NMOS and PMOS rows hold the stages in signal order: the Schmitt trigger, the
buffer and the three delays with their capacitors in the lower pair, the non-overlap core, the
p1a gate and the drivers in the upper one, next to the port spines. Each stage's two halves
start at the same x, one above the other, so that its nets stay short: the wiring of the
complementary paths sets the skew between each phase and its complement.
"""

import re

from rows import build, finger_pitch, main

STAGES = ("ST", "CK", "A", "B", "C", "N", "G", "D", "E", "F")
SPLIT = 5  # the delays in the lower pair of rows, the core, p1a gate and drivers in the upper


def stage_of(name):
    return re.fullmatch(r"X(?:M(ST|CK|[A-Z])|C([A-Z])|D(ST))\d*", name)


def rows_of(devices):
    def stage(kind, label):
        # the input's antenna diode stands on the substrate, in the NMOS row
        kinds = (kind, "diode") if kind == "nfet" else (kind,)
        return [name for name in devices if devices[name]["model"].split("__")[-1].startswith(kinds)
                and label in stage_of(name).groups()
                for _ in range(int(devices[name]["params"].get("nf", 1)))]

    rows = []
    for labels in (STAGES[:SPLIT], STAGES[SPLIT:]):
        n_groups, p_groups = [], []
        for label in labels:
            n, p = stage("nfet", label), stage("pfet", label)
            widths = [sum(finger_pitch(devices[name]) for name in group) for group in (n, p)]
            n_groups.append(n + [max(widths) - widths[0]])
            p_groups.append(p + [max(widths) - widths[1]])
        rows += [("n", n_groups), ("p", p_groups)]
    return rows


def draw(schematic):
    return build("spicla_clkgen", schematic, rows_of)


if __name__ == "__main__":
    main("spicla_clkgen", draw)
