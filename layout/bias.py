"""Spicla bias layout: draws cells/spicla_bias.spice into build/layout/spicla_bias.gds.

Rows from the bottom: the NMOS reference diode and its mirror between dummies, with the CMFB
replica; the reference filter (resistor between dummies, MIM); the PMOS diode and the CMFB
replica source side by side between dummies.
"""

from rows import Dummy, Resistors, build, main

FILTER_SEGMENTS = 8  # even, so both ends of the resistor come out at the top


def rows_of(devices):
    body = devices["XRF"]["params"]["l"] / FILTER_SEGMENTS
    return [
        # XMN2, one finger of XMN1's four, at the centre
        ("n", [[Dummy("XMN1"), "XMN1", "XMN1", "XMN2", "XMN1", "XMN1", Dummy("XMN1")],
               [Dummy("XMN3"), "XMN3", "XMN3", Dummy("XMN3")]]),
        ("passive", [Resistors([None] + ["XRF"] * FILTER_SEGMENTS + [None], ["XRF"], body), "XCF"]),
        ("p", [[Dummy("XMP1"), "XMP1", "XMP2", Dummy("XMP2")]]),
    ]


def draw(schematic):
    return build("spicla_bias", schematic, rows_of)


if __name__ == "__main__":
    main("spicla_bias", draw)
