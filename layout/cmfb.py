"""Spicla CMFB layout: draws cells/spicla_cmfb.spice into build/layout/spicla_cmfb.gds.

The sense capacitors C4 take the ends of the capacitor row, common centroid about its middle,
with the four refresh capacitors C3 between them. Above them, the NMOS and the PMOS halves of
the transmission gates, the output-side switches in one group and the bias-side ones in the
other, each row between dummies.
"""

from rows import Dummy, build, main

CAPACITORS = ["XC4P1", "XC4N1", "XC3AP", "XC3AN", "XC3BN", "XC3BP", "XC4N2", "XC4P2"]

# cmfb between the two outputs, whose coupling to it then adds only to the common-mode sense
NEAR_TRACKS = ("outp", "cmfb", "outn")


def switches(kind):
    output_side = [f"XS{path}{phase}{side}{kind}" for phase in "AB" for path in ("O", "V") for side in "PN"]
    bias_side = [f"XS{path}{phase}{side}{kind}" for phase in "AB" for path in ("C", "B") for side in "PN"]
    return [[Dummy(output_side[0])] + output_side + [Dummy(output_side[-1])],
            [Dummy(bias_side[0])] + bias_side + [Dummy(bias_side[-1])]]


def rows_of(devices):
    return [
        ("passive", CAPACITORS),
        ("n", switches("N"), "right"),
        ("p", switches("P"), "right"),
    ]


def draw(schematic):
    return build("spicla_cmfb", schematic, rows_of, NEAR_TRACKS)


if __name__ == "__main__":
    main("spicla_cmfb", draw)
