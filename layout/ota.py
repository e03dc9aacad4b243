"""Spicla OTA layout: draws cells/ota.spice device for device into build/layout/ota.gds.

Every finger is its own diffusion island with source, gate and drain brought up on li1 to a
row of pins. Above each row runs a channel of horizontal met1 tracks, one track a net, reached
by vertical met2 stubs. An inner net that spans channels rises on a met3 spine among its own
pins; the ports go to labelled met2 spines at the right edge. Each row stands on its own
substrate or well tap, whose met1 rail is the top track of the channel below.
"""

import argparse
import pathlib
import re

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
GRID = 0.005

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
RES_MARK = (66, 13)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# PITCHES AND SPACES (um)
UNIT_GAP = 0.4          # diffusion space between fingers
GROUP_GAP = 1.2         # between device groups
TRACK_PITCH = 0.6       # met1 tracks, 0.32 wide
SPINE_PITCH = 0.6       # met2 spines, 0.26 wide
RES_PITCH = 0.83        # res_high_po_0p35 array pitch, as Magic's own device
RES_HEAD = 2.08         # contact head beyond the resistor body
LINK_PITCH = 0.37       # met1 link levels in a resistor head
TAP_HALF = 0.205        # tap strip 0.41 tall
TAP_TO_DIFF = 0.5
TAP_TO_RES = 0.8        # keeps the tap's psdm 0.38 from the resistors'
CAP_KEEPOUT = 1.5       # unrelated met3 from a MIM (capm.11 1.34, capm.2b 1.2)

# nets whose capacitance sets a pole: X and Y, and the PMOS output sources P, whose tracks
# lie nearest the pins; X and Y kept apart by the quiet P tracks, as X and Y swing in antiphase
NEAR_TRACKS = ("x1", "p1", "p2", "x2")

# the second net of each differential pair takes its spine beside the first's, so both see
# the same neighbours
PAIRED = {"x2": "x1", "p2": "p1", "c2": "c1", "sa2": "sa1", "sb2": "sb1"}

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vbn", "vbp", "cmfb", "trim0", "trim1", "trim2")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def pin_stack(self, x, y, from_li=True):
        """li1 (optional) up to a met2 pad: mcon, met1 pad, via1."""
        if from_li:
            self.square(MCON, x, y, 0.085)
        self.box(MET1, x - 0.13, y - 0.175, x + 0.13, y + 0.175)
        self.square(VIA1, x, y, 0.075)
        self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.075)
        self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


# SCHEMATIC

def read_schematic(path):
    """Devices of subcircuit ota: name, nodes, model and parameters, in file order."""
    lines = []
    for raw in path.read_text().splitlines():
        raw = re.sub(r"\s\$.*$", "", raw).strip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    inside = False
    ports, devices = None, {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "ota":
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            if not words[0].upper().startswith("X"):
                raise ValueError(f"cannot draw {words[0]}: only kit devices are drawn")
            params = dict(w.lower().split("=") for w in words if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            devices[words[0].upper()] = {"model": nodes[-1], "nodes": nodes[:-1],
                                         "params": {k: float(v) for k, v in params.items()}}
    if ports is None:
        raise ValueError(f"no subcircuit ota in {path}")
    return ports, devices


# DEVICES

def mos_finger(draw, x, yb, width, length, lvt, pin_y, nets):
    """One finger, source left and drain right; returns its pins and right edge."""
    contact = max(0.5, 0.85 - length)  # keeps the three pins 0.425 apart
    yt = yb + width
    xs, xg, xd = x + contact / 2, x + contact + length / 2, x + 1.5 * contact + length
    draw.box(DIFF, x, yb, x + 2 * contact + length, yt)
    draw.box(POLY, x + contact, yb - 0.13, x + contact + length, yt + 0.485)
    if length < 0.27:
        draw.box(POLY, xg - 0.135, yt + 0.1, xg + 0.135, yt + 0.485)
    # gate contact 0.235 from the diffusion: the p+ rule, kept for both types
    draw.box(LICON, xg - 0.085, yt + 0.235, xg + 0.085, yt + 0.405)
    draw.box(NPC, xg - 0.185, yt + 0.135, xg + 0.185, yt + 0.505)
    draw.box(LI, xg - 0.085, yt + 0.155, xg + 0.085, pin_y + 0.085)
    count = max(1, int((width - 0.12 + 0.17) / 0.34 + 1e-6))
    first = yb + (width - (2 * count - 1) * 0.17) / 2
    for xc in (xs, xd):
        for k in range(count):
            y = first + 0.34 * k
            draw.box(LICON, xc - 0.085, y, xc + 0.085, y + 0.17)
        draw.box(LI, xc - 0.085, first - 0.08, xc + 0.085, pin_y + 0.085)
    if lvt:
        draw.box(LVTN, x + contact - 0.18, yb - 0.18, x + contact + length + 0.18, yt + 0.18)
    drain, gate, source = nets
    for xc in (xs, xg, xd):
        draw.pin_stack(xc, pin_y)
    pins = [(xs, pin_y, source), (xg, pin_y, gate), (xd, pin_y, drain)]
    return pins, x + 2 * contact + length


def finger_height(device):
    return device["params"]["w"] / device["params"].get("nf", 1)


def resistor_array(draw, x0, yb, columns, body, resistors):
    """res_high_po_0p35 segments in columns (a resistor name each, None for a dummy), linked in
    series by met1 at alternate ends, so that both ends of each resistor come out at the top.
    Each resistor has its own link level, because its links pass over the others' heads."""
    top = yb + body + 2 * RES_HEAD
    levels = {name: k for k, name in enumerate(resistors)}
    pins = []
    for k, name in enumerate(columns):
        x = x0 + k * RES_PITCH
        draw.box(POLY, x, yb, x + 0.35, top)
        draw.box(RES_MARK, x, yb + RES_HEAD, x + 0.35, top - RES_HEAD)
        draw.box(NPC, x - 0.095, yb - 0.095, x + 0.445, top + 0.095)
        draw.box(LICON, x + 0.08, yb + 0.08, x + 0.27, yb + RES_HEAD)
        draw.box(LICON, x + 0.08, top - RES_HEAD, x + 0.27, top - 0.08)
        draw.box(LI, x, yb, x + 0.35, yb + 2.16)
        draw.box(LI, x, top - 2.16, x + 0.35, top)
    last = x0 + (len(columns) - 1) * RES_PITCH + 0.35
    draw.box(PSDM, x0 - 0.11, yb - 0.11, last + 0.11, top + 0.11)
    draw.box(RPM, x0 - 0.46, yb - 0.2, last + 0.46, top + 0.2)

    pin_y = top - 0.2
    for name, (first_node, second_node) in resistors.items():
        places = [k for k, column in enumerate(columns) if column == name]
        if len(places) % 2:
            raise ValueError(f"{name} needs an even count of segments to end at the top")
        level = levels[name]
        for k in range(len(places) - 1):
            at_top = k % 2 == 1
            offset = 0.65 + level * LINK_PITCH
            y = top - offset if at_top else yb + offset
            xa = x0 + places[k] * RES_PITCH + 0.175
            xb = x0 + places[k + 1] * RES_PITCH + 0.175
            draw.box(MET1, xa - 0.145, y - 0.115, xb + 0.145, y + 0.115)
            draw.square(MCON, xa, y, 0.085)
            draw.square(MCON, xb, y, 0.085)
        for place, node in ((places[0], first_node), (places[-1], second_node)):
            x = x0 + place * RES_PITCH + 0.175
            draw.pin_stack(x, pin_y)
            pins.append((x, pin_y, node))
    return pins, last


def dummy_resistors(draw, x0, yb, columns, body, net):
    """Both heads of each dummy column tied together on met2 and to net."""
    pins = []
    top = yb + body + 2 * RES_HEAD
    for k, name in enumerate(columns):
        if name is None:
            x = x0 + k * RES_PITCH + 0.175
            draw.pin_stack(x, yb + 0.2)
            draw.pin_stack(x, top - 0.2)
            pins.append((x, yb + 0.2, net))
    return pins


def mim(draw, x0, yb, size, top_net, bottom_net):
    """cap_mim_m3_1: top plate (met4) brought out on a met3 island, bottom plate on a met3 tab."""
    plate = size + 0.28
    draw.box(MET3, x0, yb, x0 + plate, yb + plate)
    draw.box(CAPM, x0 + 0.14, yb + 0.14, x0 + 0.14 + size, yb + 0.14 + size)
    draw.box(MET4, x0 + 0.34, yb + 0.34, x0 + size - 0.06, yb + size - 0.06)
    y = yb + 0.54
    while y + 0.2 <= yb + size - 0.26 + 1e-6:
        x = x0 + 0.54
        while x + 0.2 <= x0 + size - 0.26 + 1e-6:
            draw.box(VIA3, x, y, x + 0.2, y + 0.2)
            x += 0.4
        y += 0.4
    pad_y = yb + plate + CAP_KEEPOUT + 0.6
    # top plate: met4 up to a met3 island clear of the plate
    draw.box(MET4, x0 + 0.34, yb + size - 0.5, x0 + 1.34, pad_y + 0.5)
    draw.box(MET3, x0 + 0.34, pad_y - 0.5, x0 + 1.34, pad_y + 0.5)
    draw.box(VIA3, x0 + 0.54, pad_y + 0.05, x0 + 0.74, pad_y + 0.25)
    draw.box(VIA3, x0 + 0.94, pad_y + 0.05, x0 + 1.14, pad_y + 0.25)
    top_x = x0 + 0.84
    draw.box(VIA2, top_x - 0.1, pad_y - 0.35, top_x + 0.1, pad_y - 0.15)
    draw.box(MET2, top_x - 0.14, pad_y - 0.435, top_x + 0.14, pad_y - 0.065)
    # bottom plate: met3 tab on the far side
    bottom_x = x0 + plate - 0.5
    draw.box(MET3, bottom_x - 0.5, yb + plate - 0.1, bottom_x + 0.5, pad_y + 0.5)
    draw.box(VIA2, bottom_x - 0.1, pad_y - 0.35, bottom_x + 0.1, pad_y - 0.15)
    draw.box(MET2, bottom_x - 0.14, pad_y - 0.435, bottom_x + 0.14, pad_y - 0.065)
    pins = [(top_x, pad_y - 0.25, top_net), (bottom_x, pad_y - 0.25, bottom_net)]
    return pins, x0 + plate, pad_y + 0.5


def tap_strip(draw, x0, x1, y, well):
    """Substrate (p) or well (n) tap under a row, with its met1 rail."""
    draw.box(TAP, x0, y - TAP_HALF, x1, y + TAP_HALF)
    draw.box(NSDM if well else PSDM, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    draw.box(LI, x0, y - 0.085, x1, y + 0.085)
    x = x0 + 0.12
    while x + 0.17 <= x1 - 0.12 + 1e-6:
        draw.box(LICON, x, y - 0.085, x + 0.17, y + 0.085)
        x += 0.34
    x = x0 + 0.1
    while x + 0.17 <= x1 - 0.06 + 1e-6:
        draw.box(MCON, x, y - 0.085, x + 0.17, y + 0.085)
        x += 0.36


# PLACEMENT

def interleave(first, second):
    """Units of two matched devices as A B B A A B ..., common centroid for even counts."""
    order = []
    for k, pair in enumerate(zip(first, second)):
        order += list(pair) if k % 2 == 0 else list(reversed(pair))
    return order


def units(devices, name, first=0, count=None):
    total = int(devices[name]["params"].get("nf", 1))
    count = total - first if count is None else count
    return [name] * count


def rows_of(devices):
    """Rows from the bottom: (kind, groups); each group is a list of finger owners."""
    u = lambda name, *span: units(devices, name, *span)  # noqa: E731
    half = int(devices["XM41"]["params"]["nf"]) // 2
    quad = ["XMA1", "XMB2", "XMA2", "XMB1", "XMB1", "XMA2", "XMB2", "XMA1"]
    m5 = ["XM5C1", "XM5C2", "XM5B1", "XM5B2", "XM5C2", "XM5C1", "XM5A1",
          "XM5A2", "XM5C1", "XM5C2", "XM5B2", "XM5B1", "XM5C2", "XM5C1"]
    m4ab = ["XM4B1", "XM4B2", "XM4A1", "XM4A2", "XM4B2", "XM4B1",
            "XM4B1", "XM4B2", "XM4A2", "XM4A1", "XM4B2", "XM4B1"]
    return [
        ("n", [["XIB2A", "XIB2B"], ["XMBN"], ["XMDN"], ["XSU1", "XSU2", "XSUIN"],
               ["XTI0N", "XTI1N", "XTI2N"]]),
        ("n", [["XMC1", "XMC2", "XMC2", "XMC1"], quad, ["XMD1", "XMD2"], ["XM61", "XM62"],
               interleave(u("XM71"), u("XM72")), interleave(u("XMCN1"), u("XMCN2"))]),
        ("passive", None),
        ("p", [interleave(u("XM31"), u("XM32")), m5,
               ["XS5A1", "XS5A2", "XS5B1", "XS5B2", "XS5C1", "XS5C2"]]),
        ("p", [interleave(u("XM41", 0, half), u("XM42", 0, half)), m4ab,
               ["XS4A1", "XS4A2", "XS4B1", "XS4B2", "XS4C1", "XS4C2"]]),
        ("p", [interleave(u("XM41", half), u("XM42", half)),
               interleave(u("XM4C1"), u("XM4C2"))]),
        ("p", [interleave(u("XIB1A"), u("XIB1B")), ["XMCP1", "XMCP2", "XMCP2", "XMCP1"],
               ["XMBP"], ["XMDP"], ["XSUP", "XSUIP", "XSUP1", "XSUP2"],
               ["XTI0P", "XTI1P", "XTI2P"]]),
    ]


def passive_plan(devices):
    """Resistor arrays (interdigitated, a dummy at each end): columns, resistors, body length."""
    def count(name, body):
        return round(devices[name]["params"]["l"] / body)

    degeneration = ["XRD1", "XRD3", "XRD2", "XRD4", "XRD4", "XRD2", "XRD3", "XRD1"]
    body_d = devices["XRD1"]["params"]["l"] / 8
    body_r = devices["XR1"]["params"]["l"] / 14
    load = interleave(["XR1"] * count("XR1", body_r), ["XR2"] * count("XR2", body_r))
    return [
        ([None] + degeneration * (count("XRD1", body_d) // 2) + [None],
         ["XRD1", "XRD2", "XRD3", "XRD4"], snap(body_d)),
        ([None] + load + [None], ["XR1", "XR2"], snap(body_r)),
    ]


def passive_row(draw, devices, yb):
    x, top, pins = 0.0, yb, []
    for columns, names, body in passive_plan(devices):
        for name in names:
            drawn = columns.count(name) * body
            wanted = devices[name]["params"]["l"]
            if abs(drawn - wanted) > 1e-3 * wanted:
                raise ValueError(f"{name}: segments give {drawn:.3f} um, the schematic {wanted} um")
        resistors = {name: devices[name]["nodes"][:2] for name in names}
        new, right = resistor_array(draw, x, yb, columns, body, resistors)
        pins += new + dummy_resistors(draw, x, yb, columns, body, "vss")
        top = max(top, yb + body + 2 * RES_HEAD)
        x = right + 0.92 + GROUP_GAP
    for name in ("XCC1", "XCC2"):
        size, length = devices[name]["params"]["w"], devices[name]["params"]["l"]
        if length != size:
            raise ValueError(f"{name}: only square MIMs are drawn")
        new, right, cap_top = mim(draw, x, yb, size, *devices[name]["nodes"][:2])
        pins += new
        top = max(top, cap_top)
        x = right + CAP_KEEPOUT
    return pins, x - CAP_KEEPOUT, top + 0.5


def mos_row(draw, devices, kind, groups, yb):
    tallest = max(finger_height(devices[name]) for group in groups for name in group)
    pin_y = yb + tallest + 0.85
    x, pins = 0.0, []
    for group in groups:
        for name in group:
            device = devices[name]
            if device["model"].split("__")[-1][:4] != ("pfet" if kind == "p" else "nfet"):
                raise ValueError(f"{name} is in a row of the other type")
            new, right = mos_finger(draw, x, yb, finger_height(device), device["params"]["l"],
                                    device["model"].endswith("_lvt"), pin_y, device["nodes"][:3])
            pins += new
            x = right + UNIT_GAP
        x += GROUP_GAP - UNIT_GAP
    x1 = x - GROUP_GAP
    draw.box(PSDM if kind == "p" else NSDM, -0.125, yb - 0.125, x1 + 0.125, yb + tallest + 0.125)
    if kind == "p":
        draw.box(NWELL, -0.4, yb - TAP_HALF - TAP_TO_DIFF - 0.6, x1 + 0.4, yb + tallest + 0.4)
    return pins, x1, pin_y


def build(schematic):
    ports, devices = read_schematic(schematic)
    draw = Drawing("ota")
    plan = rows_of(devices)
    placed = [n for _, groups in plan if groups for group in groups for n in group]
    placed += [n for columns, _, _ in passive_plan(devices) for n in columns if n] + ["XCC1", "XCC2"]
    missing = set(devices) - set(placed)
    if missing:
        raise ValueError(f"devices not placed: {sorted(missing)}")

    rails = ["vdd" if kind == "p" else "vss" for kind, _ in plan]
    rows, y = [], 0.0
    for index, (kind, groups) in enumerate(plan):
        if kind == "passive":
            pins, x1, pin_y = passive_row(draw, devices, y + TAP_HALF + TAP_TO_RES)
        else:
            pins, x1, pin_y = mos_row(draw, devices, kind, groups, y + TAP_HALF + TAP_TO_DIFF)
        tap_strip(draw, 0.0, x1, y, kind == "p")
        # channel above: a track a net in order of first pin, the next row's rail on top
        next_rail = rails[index + 1] if index + 1 < len(plan) else None
        nets = list(dict.fromkeys(net for _, _, net in sorted(pins)))
        nets.sort(key=lambda net: NEAR_TRACKS.index(net) if net in NEAR_TRACKS else len(NEAR_TRACKS))
        tracks = {}
        for net in nets:
            if net != next_rail:
                tracks[net] = pin_y + 0.65 + len(tracks) * TRACK_PITCH
        rows.append({"rail": rails[index], "rail_y": y, "x1": x1, "pins": pins, "tracks": tracks})
        y = pin_y + 0.75 + len(tracks) * TRACK_PITCH
        if next_rail in nets:
            tracks[next_rail] = y
    route(draw, rows, ports)
    return draw


# ROUTING

def overlaps(box, boxes, margin):
    x0, y0, x1, y1 = box
    return any(x0 < b[2] + margin and b[0] < x1 + margin and y0 < b[3] + margin and b[1] < y1 + margin
               for b in boxes)


def place_spine(net, segments, pins, met2, met3, target=None):
    """x of a met3 spine for an inner net that spans channels: as near the middle of its pins as
    its landings (via1, met2 pad, via2 on each track) stay clear of other met2 and its met3 of
    other spines and of the MIMs. Each track then runs only to the spine, not to the block's edge."""
    if target is None:
        xs = sorted(x for x, _, pin_net in pins if pin_net == net)
        target = xs[len(xs) // 2]
    low = min(s[1] for s in segments)
    high = max(s[2] for s in segments)
    ys = sorted({s[0] for s in segments})
    for step in range(int(2 * (high - low + 10) / GRID) + 2):
        x = snap(target + (step + 1) // 2 * GRID * (1 if step % 2 else -1))
        if not low - 5 <= x <= high + 5:
            continue
        pads = [(x - 0.14, y - 0.185, x + 0.14, y + 0.185) for y in ys]
        line = (x - 0.17, ys[0] - 0.17, x + 0.17, ys[-1] + 0.17)
        if any(overlaps(pad, met2, 0.14) for pad in pads):
            continue
        if any(overlaps(line, [b], keep) for b, keep in met3):
            continue
        return x
    raise ValueError(f"no place for the spine of {net}")


def route(draw, rows, ports):
    right = max(row["x1"] for row in rows) + 2.0
    segments = {}  # net: [track y, left, right]
    stubs = []
    for row in rows:
        segments.setdefault(row["rail"], []).append([row["rail_y"], 0.0, row["x1"]])
        spans = {}
        for x, y, net in row["pins"]:
            track = row["tracks"][net]
            draw.box(MET2, x - 0.13, y - 0.16, x + 0.13, track + 0.16)
            draw.via1(x, track)
            stubs.append((x - 0.13, y - 0.16, x + 0.13, track + 0.16))
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            segments.setdefault(net, []).append([row["tracks"][net], low, high])

    missing = [port for port in ports if port not in segments]
    if missing:
        raise ValueError(f"ports with no device: {missing}")
    # PORTS: met2 spines at the right edge, labelled
    for k, net in enumerate(ports):
        x = right + k * SPINE_PITCH
        ys = sorted({s[0] for s in segments[net]})
        for segment in segments[net]:
            segment[2] = x
        for y in ys:
            draw.via1(x, y)
        draw.box(MET2, x - 0.13, ys[0] - 0.16, x + 0.13, ys[-1] + 0.16)
        draw.box(MET2_PIN, x - 0.13, ys[-1] - 0.16, x + 0.13, ys[-1] + 0.16)
        draw.label(MET2_LABEL, x, ys[-1], net)
    # INNER NETS ACROSS CHANNELS: local met3 spines
    pins = [pin for row in rows for pin in row["pins"]]
    met2 = stubs + [tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1])
                    for p in draw.cell.polygons if (p.layer, p.datatype) == MET2]
    met3 = [(tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1]), CAP_KEEPOUT)
            for p in draw.cell.polygons if (p.layer, p.datatype) == MET3]
    spines = [n for n in segments if len({s[0] for s in segments[n]}) > 1 and n not in ports]
    placed = {}
    for net in sorted(spines, key=lambda n: (n in PAIRED, -len(segments[n]), n)):
        x = place_spine(net, segments[net], pins, met2, met3, placed.get(PAIRED.get(net)))
        placed[net] = x
        ys = sorted({s[0] for s in segments[net]})
        for segment in segments[net]:
            segment[1], segment[2] = min(segment[1], x), max(segment[2], x)
        for y in ys:
            draw.square(VIA1, x, y, 0.075)
            draw.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
            draw.square(VIA2, x, y, 0.1)
            met2.append((x - 0.14, y - 0.185, x + 0.14, y + 0.185))
        draw.box(MET3, x - 0.17, ys[0] - 0.17, x + 0.17, ys[-1] + 0.17)
        met3.append(((x - 0.17, ys[0] - 0.17, x + 0.17, ys[-1] + 0.17), 0.3))
    for items in segments.values():
        for track, low, high in items:
            draw.box(MET1, low - 0.16, track - 0.16, high + 0.16, track + 0.16)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", default=str(ROOT / "cells" / "ota.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "ota.gds"))
    args = parser.parse_args()
    draw = build(pathlib.Path(args.schematic))
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("spicla", unit=1e-6, precision=1e-9)
    library.add(draw.cell)
    library.write_gds(out)
    (x0, y0), (x1, y1) = draw.cell.bounding_box()
    print(f"ota: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2, {out}")


if __name__ == "__main__":
    main()
