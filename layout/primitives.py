"""Layers, device primitives and the schematic reader shared by the layout scripts.

Each primitive draws one kit device, tap or contact stack as geometry that passes Magic's full
DRC and the kit's KLayout deck, and returns its pins as (x, y, net) on met2 pads.
"""

import re

import gdstk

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
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
DIODE_MARK = (81, 23)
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
BAR_TOP = 0.25          # a gate bar's top above the diffusion: 0.1 clear of it, 0.15 of poly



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

    def stub(self, x, pin_y, track):
        """met2 from a pin's pad at pin_y up to its met1 track, via1 onto the track; returns the
        stub's met2 box."""
        box = (x - 0.13, pin_y - 0.16, x + 0.13, track + 0.16)
        self.box(MET2, *box)
        self.via1(x, track)
        return box

    def landing(self, x, y):
        """A met3 spine's landing on the met1 track at y: via1, a met2 pad, via2; returns the pad."""
        pad = landing_pad(x, y)
        self.square(VIA1, x, y, 0.075)
        self.box(MET2, *pad)
        self.square(VIA2, x, y, 0.1)
        return pad


def landing_pad(x, y):
    """The met2 pad of a spine's landing at (x, y), as (x0, y0, x1, y1)."""
    return (x - 0.14, y - 0.185, x + 0.14, y + 0.185)




# SCHEMATIC

def read_schematic(path, cell):
    """Ports and devices of one subcircuit: name, nodes, model and parameters, in file order."""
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
        if words[0].lower() == ".subckt" and words[1] == cell:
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
        raise ValueError(f"no subcircuit {cell} in {path}")
    return ports, devices


# DEVICES

def contact_length(length):
    """Source and drain diffusion beside a gate of this length: keeps the three pins 0.425 apart."""
    return max(0.5, 0.85 - length)


def finger_width(length):
    return 2 * contact_length(length) + length


def mos_finger(draw, x, yb, width, length, lvt, pin_y, nets, gate_pin=True):
    """One finger, source left and drain right; returns its pins and right edge. Without
    gate_pin its gate is only the poly strap, for a gate bar to join."""
    contact = contact_length(length)
    yt = yb + width
    xs, xg, xd = x + contact / 2, x + contact + length / 2, x + 1.5 * contact + length
    draw.box(DIFF, x, yb, x + 2 * contact + length, yt)
    draw.box(POLY, x + contact, yb - 0.13, x + contact + length, yt + (0.485 if gate_pin else BAR_TOP))
    if length < 0.27 and gate_pin:
        draw.box(POLY, xg - 0.135, yt + 0.1, xg + 0.135, yt + 0.485)
    if gate_pin:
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
    pins = [(xs, pin_y, source), (xg, pin_y, gate), (xd, pin_y, drain)]
    if not gate_pin:
        del pins[1]
    for xc, _, _ in pins:
        draw.pin_stack(xc, pin_y)
    return pins, x + 2 * contact + length


def gate_bar(draw, x0, x1, yt):
    """Poly joining the gate straps of a run of fingers, from x0 to x1, above their diffusion
    top yt: 0.1 clear of the diffusion and of the least poly width, as little poly as joins them."""
    draw.box(POLY, x0, yt + 0.1, x1, yt + BAR_TOP)


def diode(draw, x, yb, device, pin_y, net):
    """n+ diffusion diode to the substrate (diode_pw2nd), drawn square as its area gives; the row's
    nsdm covers it. Returns its cathode pin and right edge."""
    side = snap(device["params"]["area"] ** 0.5)
    if abs(4 * side - device["params"]["perim"]) > 1e-3:
        raise ValueError(f"diode of area {device['params']['area']} is drawn square: perimeter {4 * side:g}")
    draw.box(DIFF, x, yb, x + side, yb + side)
    draw.box(DIODE_MARK, x, yb, x + side, yb + side)
    xc = x + side / 2
    count = max(1, int((side - 0.12 + 0.17) / 0.34 + 1e-6))
    first = yb + (side - (2 * count - 1) * 0.17) / 2
    for k in range(count):
        draw.box(LICON, xc - 0.085, first + 0.34 * k, xc + 0.085, first + 0.34 * k + 0.17)
    draw.box(LI, xc - 0.085, first - 0.08, xc + 0.085, pin_y + 0.085)
    draw.pin_stack(xc, pin_y)
    return [(xc, pin_y, net)], x + side


def is_diode(device):
    return "__diode_" in device["model"]


def finger_height(device):
    if is_diode(device):
        return snap(device["params"]["area"] ** 0.5)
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


def mim(draw, x0, yb, size, top_net, bottom_net, flipped=False):
    """cap_mim_m3_1: top plate (met4) brought out on a met3 island, bottom plate on a met3 tab;
    flipped, the mirror image, the top plate's island on the right."""
    if flipped:
        scratch = Drawing("mim")
        pins, right, top = mim(scratch, x0, yb, size, top_net, bottom_net)
        for polygon in scratch.cell.polygons:
            polygon.mirror(((x0 + right) / 2, 0), ((x0 + right) / 2, 1))
            draw.cell.add(polygon)
        return [(snap(x0 + right - x), y, net) for x, y, net in pins], right, top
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


