"""Spicla sampler layout: draws cells/sampler.spice into build/layout/sampler.gds.

The hold capacitors' eight units lie in one row at the bottom, common centroid (ABBA BAAB), with
the top plates (summing nodes) on the lowest tracks of their channel. Above them, the NMOS and
the PMOS halves of the transmission gates, each matched pair between dummies.
"""

from rows import Dummy, build, main

HOLD_UNITS = ["XCHP1", "XCHN1", "XCHN2", "XCHP2", "XCHN3", "XCHP3", "XCHP4", "XCHN4"]

# each summing node beside its own capacitor's left plate, which is in parallel with that
# capacitor, and the two left plates between them, so the summing nodes do not neighbour
NEAR_TRACKS = ("sump", "lp", "ln", "sumn")


def pair(first, second):
    return [Dummy(first), first, second, Dummy(second)]


def rows_of(devices):
    return [
        ("passive", HOLD_UNITS),
        ("n", [pair("XS1PN", "XS1NN"), pair("XS2PN", "XS2NN"), pair("XS1APN", "XS1ANN")], "right"),
        ("p", [pair("XS1PP", "XS1NP"), pair("XS2PP", "XS2NP"), pair("XS1APP", "XS1ANP")], "right"),
    ]


def draw(schematic):
    return build("sampler", schematic, rows_of, NEAR_TRACKS)


if __name__ == "__main__":
    main("sampler", draw)
