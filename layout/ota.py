"""Spicla OTA layout: draws cells/spicla_ota.spice device for device into build/layout/spicla_ota.gds.

Rows from the bottom: the NMOS level shifters, cascode bias and trim inverters; the FVF pairs,
input quad, M6, M7 and the NMOS cascodes; the degeneration and LCMFB resistors with the FVF
compensation MIMs; then four PMOS rows (M3 with the M5 segments, M4 in two halves with its
trimmed segments, the IB1 sources with the PMOS cascodes and start-up).
"""

from primitives import interleave, snap, units
from rows import Dummy, Resistors, build, main

# nets whose capacitance sets a pole: X and Y, and the PMOS output sources P, whose tracks
# lie nearest the pins; X and Y kept apart by the quiet P tracks, as X and Y swing in antiphase
NEAR_TRACKS = ("x1", "p1", "p2", "x2")

# the second net of each differential pair takes its spine beside the first's, so both see
# the same neighbours
PAIRED = {"x2": "x1", "p2": "p1", "c2": "c1", "sa2": "sa1", "sb2": "sb1"}


def passive_plan(devices):
    """Resistor arrays (interdigitated, a dummy at each end), then the compensation MIMs."""
    def count(name, body):
        return round(devices[name]["params"]["l"] / body)

    degeneration = ["XRD1", "XRD3", "XRD2", "XRD4", "XRD4", "XRD2", "XRD3", "XRD1"]
    body_d = devices["XRD1"]["params"]["l"] / 8
    body_r = devices["XR1"]["params"]["l"] / 14
    load = interleave(["XR1"] * count("XR1", body_r), ["XR2"] * count("XR2", body_r))
    return [
        Resistors([None] + degeneration * (count("XRD1", body_d) // 2) + [None],
                  ["XRD1", "XRD2", "XRD3", "XRD4"], snap(body_d)),
        Resistors([None] + load + [None], ["XR1", "XR2"], snap(body_r)),
        "XCC1",
        "XCC2",
        "XCL1",
        "XCL2",
    ]


def ended(fingers):
    """A matched group with a dummy finger at each end, so that its outer fingers see what the
    inner ones do."""
    return [Dummy(fingers[0])] + fingers + [Dummy(fingers[-1])]


def rows_of(devices):
    """Rows from the bottom: (kind, groups); each MOS group is a list of finger owners."""
    u = lambda name, *span: units(devices, name, *span)  # noqa: E731
    half = int(devices["XM41"]["params"]["nf"]) // 2
    quad = ended(["XMA1", "XMB2", "XMA2", "XMB1", "XMB1", "XMA2", "XMB2", "XMA1"])
    m5 = ["XM5C1", "XM5C2", "XM5B1", "XM5B2", "XM5C2", "XM5C1", "XM5A1",
          "XM5A2", "XM5C1", "XM5C2", "XM5B2", "XM5B1", "XM5C2", "XM5C1"]
    m4ab = ["XM4B1", "XM4B2", "XM4A1", "XM4A2", "XM4B2", "XM4B1"]
    return [
        ("n", [interleave(u("XIB2A"), u("XIB2B")), ["XMBN"], ["XMDN"], ["XSU1", "XSU2", "XSUIN"],
               ["XTI0N", "XTI1N", "XTI2N", "XDT0", "XDT1", "XDT2"]]),
        ("n", [["XMC1", "XMC2", "XMC2", "XMC1"], quad, ["XMD1", "XMD2"], ["XM61", "XM62"],
               interleave(u("XM71"), u("XM72")), interleave(u("XMCN1"), u("XMCN2"))]),
        ("passive", passive_plan(devices)),
        ("p", [ended(interleave(u("XM31"), u("XM32"))), m5,
               ["XS5A1", "XS5A2", "XS5B1", "XS5B2", "XS5C1", "XS5C2"]]),
        ("p", [ended(interleave(u("XM41", 0, half), u("XM42", 0, half))), m4ab,
               ["XS4A1", "XS4A2", "XS4B1", "XS4B2", "XS4C1", "XS4C2"]]),
        ("p", [ended(interleave(u("XM41", half), u("XM42", half))),
               interleave(u("XM4C1"), u("XM4C2"))]),
        ("p", [interleave(u("XIB1A"), u("XIB1B")), ["XMCP1", "XMCP2", "XMCP2", "XMCP1"],
               ["XMBP"], ["XMDP"], ["XSUP", "XSUIP", "XSUP1", "XSUP2"],
               ["XTI0P", "XTI1P", "XTI2P"]]),
    ]


def draw(schematic):
    return build("spicla_ota", schematic, rows_of, NEAR_TRACKS, PAIRED)


if __name__ == "__main__":
    main("spicla_ota", draw)
