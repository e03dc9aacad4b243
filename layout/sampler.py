"""Spicla sampler layout: draws cells/spicla_sampler.spice into build/layout/spicla_sampler.gds.

The hold capacitors' eight units lie in two rows, common centroid (ABBA over BAAB), inside a ring
of dummy units on vss, with the top plates (summing nodes) on the lowest tracks of their
channels. Above them, the NMOS and the PMOS halves of the transmission gates, each matched pair
between dummies.
"""

from rows import Dummy, build, main

HOLD_ROWS = (["XCHP1", "XCHN1", "XCHN2", "XCHP2"], ["XCHN3", "XCHP3", "XCHP4", "XCHN4"])

# each summing node beside its own capacitor's left plate, which is in parallel with that
# capacitor, and the two left plates between them, so the summing nodes do not neighbour
NEAR_TRACKS = ("sump", "lp", "ln", "sumn")


def pair(first, second):
    return [Dummy(first), first, second, Dummy(second)]


def ring(units):
    """The hold array's rows, each between dummy units, with a row of dummies below and above."""
    edge = [Dummy(units[0][0])] * (len(units[0]) + 2)
    return [edge] + [[Dummy(row[0])] + row + [Dummy(row[-1])] for row in units] + [edge]


def rows_of(devices):
    # the second row's channel in the mirror order, so that each summing node lies once next to
    # the row's pins and once next to the rail above
    edge, first, second, top = ring(HOLD_ROWS)
    return [
        ("passive", edge), ("passive", first),
        ("passive", second, "left", tuple(reversed(NEAR_TRACKS))), ("passive", top),
        ("n", [pair("XS1PN", "XS1NN"), pair("XS2PN", "XS2NN"), pair("XS1APN", "XS1ANN")], "right"),
        ("p", [pair("XS1PP", "XS1NP"), pair("XS2PP", "XS2NP"), pair("XS1APP", "XS1ANP")], "right"),
    ]


def draw(schematic):
    return build("spicla_sampler", schematic, rows_of, NEAR_TRACKS)


if __name__ == "__main__":
    main("spicla_sampler", draw)
