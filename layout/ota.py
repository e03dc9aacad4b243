"""Spicla OTA layout: draws cells/spicla_ota.spice device for device into build/layout/spicla_ota.gds.

Rows from the bottom: the output load capacitors at the port spines; the IB2 sinks with the
cascode bias, the start-up comparator's NMOS devices and clamp and the trim inverters; the FVF
shunts, level shifters and M6 with M7, the NMOS cascodes and the start-up followers; the
degeneration and LCMFB resistors with the FVF compensation MIMs; the input quad; the PMOS load M3;
its PPFB segments M5; the PMOS outputs M4 in as many rows as they need; the IB1 sources with the
PMOS cascodes and the start-up comparator's mirror and inverter.

X (x1) and Y (x2) set the pole that bounds the positive feedback, so everything on them is
drawn around one vertical axis, X's side left and Y's its mirror image right (fingers flipped,
drain left): the input quad, the R1/R2 array, M3, M5 and M4, and so are the FVFs, the
degeneration resistors and the cascodes. The gates of each M3, M5 and M4 half are one poly bar
with a single contact, so only drains need a track. This script routes X, Y and Z itself: on
each side a met3 trunk beside the axis, reached by short met1 tracks on the lowest track of each
channel; Z's trunk on the axis between them, then a vdd shield up to the top of the X and Y
trunks. In the M5 channel, where each side reaches the other's gate bar, the two crossings run
on their own tracks with the vdd track between them. The shared row module routes every other
net.
"""

import math

from primitives import MET1, MET3, Drawing, interleave, snap, units
from rows import Dummy, Flipped, GateBus, Resistors, build, draw_row, main

# nets of the other channels: the PMOS output sources P nearest the pins
NEAR_TRACKS = ("p1", "p2")

# the degeneration nodes' second spines beside the first's: placed each near its own middle pin,
# they came nearer one input than the other (the summing nodes 0.91% apart against 0.61%)
PAIRED = {"sa2": "sa1", "sb2": "sb1"}

# ROUTED HERE: X and Y, Z, and the two crossings in the M5 channel; the other names are no nets
# but tracks kept clear, so that a track on each side sees what its mirror image sees
OWN = ("x1", "x2", "z", "jx1", "jx2", "gap1", "gap2")
# channels of the rows on the axis: X and Y on the lowest track (Y's own track left empty,
# so that no other net runs next to them), then Z, or the crossings around the vdd track, or
# P1 and P2 each between clear tracks
CHANNELS = {
    "passive": ("x1", "x2", "z"),
    "quad": ("x1", "x2"),
    "m3": ("x1", "x2", "z"),
    "m5": ("x1", "x2", "jx1", "vdd", "jx2", "gap1"),
    "m4": ("x1", "x2", "p1", "gap1", "p2", "gap2"),
    # mirrored rows off X and Y: each pair's nets on neighbouring tracks, and the outputs side by
    # side between clear tracks, so that outp and outn see the same neighbours
    "sinks": ("d1", "d2", "gap1", "outp", "outn", "gap2"),
    "fvf": ("a1", "a2", "d1", "d2", "n1", "n2", "gap1", "outp", "outn", "gap2"),
    "cascodes": ("p1", "p2", "gap1", "outp", "outn", "gap2"),
}

# rows on the axis with no X or Y: the pair of nets whose pins are each other's mirror image
MIRRORED = {"sinks": ("d1", "d2"), "fvf": ("a1", "a2"), "cascodes": ("p1", "p2")}

TRUNK = 1.5          # X and Y trunks from the axis; Z and the shield on it
HALO = 8.0           # Magic's sidewall halo: no other net's spine this near the trunks
EDGE = 2.2           # innermost fingers from the axis: the trunks' landings clear their stubs
CORRIDOR = 2 * EDGE - 2.0  # spacer between the halves (two group gaps of 1.2 less the unit gap)
M4_ROW_UNITS = 18    # largest count of M4 fingers a side in one row
BODY = 30.0          # longest resistor segment (um): both arrays of one height, an even count each


# PLACEMENT

# mirror images whose names do not end in their side: the IB1 and IB2 sources (A and B for their FVF
# node C's side), and the degeneration resistors of the FVF devices, XRD3 on side 1's
SIDES = {"XIB1A": "XIB1B", "XIB1B": "XIB1A", "XIB2A": "XIB2B", "XIB2B": "XIB2A", "XRD3": "XRD4", "XRD4": "XRD3"}


def other(name):
    """The other side's device: XM41 and XM42, XMB2 and XMB1, XIB1A and XIB1B."""
    if name in SIDES:
        return SIDES[name]
    if name[-1] not in "12":
        raise ValueError(f"{name} belongs to no side")
    return name[:-1] + ("2" if name[-1] == "1" else "1")


def mirror(groups):
    """Side 2 of a row's side 1 groups: the mirror image, each finger flipped."""
    def item(name):
        if isinstance(name, Dummy):
            return Dummy(other(name.like))
        return name if isinstance(name, (int, float)) else Flipped(other(name))

    mirrored = []
    for group in reversed(groups):
        fingers = [item(name) for name in reversed(group)]
        mirrored.append(GateBus(fingers, len(group) - 1 - group.contact) if isinstance(group, GateBus)
                        else fingers)
    return mirrored


def on_axis(side1):
    """A row drawn symmetric about the axis from its side 1 groups, innermost last."""
    return side1 + [[CORRIDOR]] + mirror(side1)


def segments(length, longest):
    """Fewest segments, an even count, no longer than longest: both ends of a resistor at the top."""
    return 2 * math.ceil(length / (2 * longest) - 1e-9)


def passive_plan(devices):
    """Mirror images about the axis: on X's side the degeneration resistors of M1A and of Y's
    M1B, which both end on node A of Y's side and so set M1A's current (interdigitated, a dummy
    at each end), and Y's compensation MIM, whose M1B is on X's side of the quad; on the axis the
    LCMFB pair, R1 with X at its inner end and R2 its mirror, so that Z's two ends lie outermost."""
    n_deg = segments(devices["XRD1"]["params"]["l"], BODY)
    n_res = segments(devices["XR1"]["params"]["l"], BODY)
    body_d = snap(devices["XRD1"]["params"]["l"] / n_deg)
    degeneration = [None] + interleave(["XRD1"] * n_deg, ["XRD4"] * n_deg) + [None]
    return [
        Resistors(degeneration, ["XRD1", "XRD4"], body_d),
        "XCC2",
        Resistors([None] + ["XR1"] * n_res + ["XR2"] * n_res + [None], ["XR1", "XR2"],
                  snap(devices["XR1"]["params"]["l"] / n_res), turned=("XR1",)),
        "XCC1",
        # the mirror image: columns reversed, each resistor's ends turned
        Resistors([other(name) if name else None for name in reversed(degeneration)], ["XRD2", "XRD3"],
                  body_d, turned=("XRD2", "XRD3")),
    ]


def m4_rows(devices):
    """Side 1's M4 fingers (M41 and the trimmed segments, all gated by X) in rows of at most
    M4_ROW_UNITS, each row's share as even as the count allows, segments last; each row one gate
    bar contacted at its inner end, with the source switches of its segments outermost."""
    fingers = units(devices, "XM41") + units(devices, "XM4A1") + units(devices, "XM4B1") + units(devices, "XM4C1")
    count = math.ceil(len(fingers) / M4_ROW_UNITS)
    size = math.ceil(len(fingers) / count)
    rows = []
    for k in range(count):
        share = fingers[k * size:(k + 1) * size]
        switches = [f"XS4{s}1" for s in "ABC" if f"XM4{s}1" in share]
        side1 = ([switches] if switches else []) + [GateBus([Dummy("XM41")] + share, len(share))]
        rows.append(("m4", "p", on_axis(side1)))
    return rows


def rows_of(devices):
    """Rows from the bottom: (role, kind, groups); each MOS group a list of finger owners."""
    u = lambda name, *span: units(devices, name, *span)  # noqa: E731
    half = len(u("XMB2")) // 2
    # input quad: M1A of X's side between the halves of M1B of the other side, which sets its
    # current through the same node A (common centroid); the mirror image on Y's side. Each input
    # then has gates on both sides, so that inp and inn reach the port spines alike.
    quad = [[Dummy("XMB2")] + u("XMB2")[:half] + u("XMA1") + u("XMB2")[half:]]
    m5 = u("XM5C1") + u("XM5B1") + u("XM5A1")
    return [
        # the output load capacitors at the port spines, X's side's mirrored so that both top
        # plates come out side by side and outp and outn run alike to their spines
        ("loads", "passive", [Flipped("XCL1"), "XCL2"]),
        # each IB2 sink under its level shifter (side 2's on X's side), mirror images; the cascode
        # bias, the start-up comparator, its inverter's NMOS and the cmfb clamp, and the trim
        # inverters between them
        ("sinks", "n", [u("XIB2B"), ["XMBN"], ["XMDN"], ["XSUT1", "XSUT2"], ["XSUR", "XSU1", "XSU2"], ["XSUIN", "XSUC"],
                        ["XTI0N", "XTI1N", "XTI2N", "XDT0", "XDT1", "XDT2"]] + mirror([u("XIB2B")])),
        # each FVF's shunt, level shifter and M6 under the degeneration array that ends on its
        # node A (side 2's on X's side), mirror images; M7 and the NMOS cascodes interleaved between
        # them, then the start-up followers side by side, so that outp and outn leave alike
        ("fvf", "n", [u("XMC2"), ["XMD2"], u("XM62"), interleave(u("XM71"), u("XM72")),
                      interleave(u("XMCN1"), u("XMCN2")), ["XSUF1", "XSUF2"]] + mirror([u("XMC2"), ["XMD2"], u("XM62")])),
        ("passive", "passive", passive_plan(devices)),
        ("quad", "n", on_axis(quad)),
        ("m3", "p", on_axis([GateBus([Dummy("XM31")] + u("XM31"), len(u("XM31")))])),
        ("m5", "p", on_axis([["XS5A1", "XS5B1", "XS5C1"], GateBus([Dummy("XM5C1")] + m5, len(m5))])),
        *m4_rows(devices),
        # the PMOS cascodes on the axis, interleaved so that outp and outn leave them alike, between
        # the IB1 sources, each on the side of its FVF node C (M1B of Y's side is on X's side of
        # the quad); the start-up comparator's mirror and inverter PMOS and the trim inverters
        # left of them; the cascode bias right
        ("cascodes", "p", [u("XSUM1") + u("XSUM2") + ["XSUIP"], ["XTI0P", "XTI1P", "XTI2P"], u("XIB1B"),
                           interleave(u("XMCP1"), u("XMCP2")), [Flipped(name) for name in u("XIB1A")],
                           ["XMBP"], ["XMDP"]]),
    ]


def axis_offset(devices, kind, groups, pair=("x1", "x2")):
    """x of the axis in a row drawn from 0: midway between its pins on a pair of nets that are
    mirror images (X and Y, A1 and A2, P1 and P2)."""
    pins, _, _ = draw_row(Drawing("dry"), devices, kind, groups, 0.0, 0.0, "vdd" if kind == "p" else "vss")
    xs = [x for x, _, net in pins if net in pair]
    if not xs:
        raise ValueError(f"a row on the axis has no pin on {pair}")
    return (min(xs) + max(xs)) / 2


class Layout:
    """The OTA's plan and its own routes, which need the plan's axis and rows."""

    def plan(self, devices):
        planned = rows_of(devices)
        offsets = {k: axis_offset(devices, kind, groups, MIRRORED.get(role, ("x1", "x2")))
                   for k, (role, kind, groups) in enumerate(planned) if role not in ("other", "loads")}
        self.axis = snap(max(offsets.values()))
        self.roles = [role for role, _, _ in planned]
        return [(kind, groups, snap(self.axis - offsets[k]), CHANNELS.get(role, NEAR_TRACKS)) if k in offsets
                else (kind, groups, "right") if role == "loads" else (kind, groups)
                for k, (role, kind, groups) in enumerate(planned)]

    def route(self, draw, rows):
        axis = self.axis
        trunks = {"x1": snap(axis - TRUNK), "x2": snap(axis + TRUNK), "z": axis}
        landings = {net: [] for net in trunks}
        for role, row in zip(self.roles, rows):
            own = row["own"]
            if role in ("other", "loads", *MIRRORED):
                if own:
                    raise ValueError(f"X, Y or Z in a row off the axis: {own}")
                continue
            for net, jumper, near in (("x1", "jx1", lambda x: x < axis), ("x2", "jx2", lambda x: x > axis)):
                pins = [(x, y) for x, y, n in own if n == net]
                # X and Y on the same track, each on its own side: mirror images
                if any(near(x) for x, _ in pins):
                    self.track(draw, row["tracks"]["x1"], [p for p in pins if near(p[0])], trunks[net])
                    landings[net].append(row["tracks"]["x1"])
                far = [p for p in pins if not near(p[0])]
                if far:
                    if role != "m5":
                        raise ValueError(f"{net} crosses the axis in a {role} row")
                    self.track(draw, row["tracks"][jumper], far, trunks[net])
                    landings[net].append(row["tracks"][jumper])
            z = [(x, y) for x, y, n in own if n == "z"]
            if z:
                self.track(draw, row["tracks"]["z"], z, axis)
                landings["z"].append(row["tracks"]["z"])
        top = max(landings["x1"] + landings["x2"])
        for net, x in trunks.items():
            self.trunk(draw, x, landings[net], top if net != "z" else None)
        # the x1 and x2 trunks go on above Z's: a vdd shield on the axis, on the rails it crosses
        rails = [row["rail_y"] for row in rows if row["rail"] == "vdd" and max(landings["z"]) + 0.6 < row["rail_y"] < top]
        if rails:
            self.trunk(draw, axis, rails, top)
        # other spines beyond the sidewall halo of the trunks, so that neither X nor Y has one
        bottom = min(landings["x1"] + landings["x2"])
        return [(axis - TRUNK - HALO, bottom, axis + TRUNK + HALO, top)]

    @staticmethod
    def track(draw, y, pins, reach):
        """met1 on track y from pins (met2 stubs up from their pads) to a trunk at x reach."""
        xs = [x for x, _ in pins] + [reach]
        for x, pin_y in pins:
            draw.stub(x, pin_y, y)
        draw.box(MET1, min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)

    @staticmethod
    def trunk(draw, x, ys, top=None):
        """met3 at x over ys (and up to top), landing on the met1 at each (via1, met2 pad, via2)."""
        ys = sorted(set(ys))
        for y in ys:
            draw.landing(x, y)
            draw.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        draw.box(MET3, x - 0.17, ys[0] - 0.17, x + 0.17, max(ys[-1], top or ys[-1]) + 0.17)


def draw(schematic):
    layout = Layout()
    return build("spicla_ota", schematic, layout.plan, NEAR_TRACKS, PAIRED, OWN, layout.route)


if __name__ == "__main__":
    main("spicla_ota", draw)
