"""Row placement and channel routing shared by the leaf layouts.

A block is a stack of rows: MOS rows of one type, each finger its own diffusion island with
source, gate and drain brought up on li1 to a row of pins, and passive rows of resistor arrays
and MIMs. Above each row runs a channel of horizontal met1 tracks, one track a net, reached by
vertical met2 stubs. An inner net that spans channels rises on a met3 spine among its own pins;
the ports go to labelled met2 spines at the right edge. Each row stands on its own substrate or
well tap, whose met1 rail is the top track of the channel below.
"""

import argparse
import pathlib
from dataclasses import dataclass

import gdstk

from primitives import (CAP_KEEPOUT, GRID, GROUP_GAP, MET1, MET2, MET2_LABEL, MET2_PIN, MET3, NSDM,
                        NWELL, PSDM, RES_HEAD, SPINE_PITCH, TAP_HALF, TAP_TO_DIFF, TAP_TO_RES,
                        TRACK_PITCH, UNIT_GAP, Drawing, contact_length, diode, dummy_resistors,
                        finger_height, finger_width, gate_bar, is_diode, landing_pad, mim, mos_finger, read_schematic,
                        resistor_array, snap, tap_strip)

ROOT = pathlib.Path(__file__).resolve().parents[1]
PORT_MARGIN = 2.0  # from the widest row to the first port spine
SPINE_REACH = 40.0  # an inner net's spine may stand this far beyond its pins, past MIM units


@dataclass
class Resistors:
    """An interdigitated res_high_po array: columns (a resistor name each, None for a dummy).
    A resistor in turned brings its second node out at its first column."""
    columns: list
    names: list
    body: float
    turned: tuple = ()


@dataclass(frozen=True)
class Dummy:
    """A finger or MIM unit shaped like device like, its terminals on the row's rail: the
    matched devices beside it see the same surroundings as those inside the group. netgen drops
    it as a shorted dummy, so the schematic does not list it."""
    like: str


@dataclass(frozen=True)
class Flipped:
    """A finger of device name drawn with its drain left and its source right, or a MIM with its
    top plate's pin right, so that a row can be the mirror image of another about an axis."""
    name: str


class GateBus(list):
    """A group of fingers of one gate net whose gates a poly bar joins above their diffusion,
    contacted on finger contact alone: the others have no gate pin and add no gate stub.
    Dummies may stand at its ends, off the bar."""

    def __init__(self, fingers, contact=0):
        super().__init__(fingers)
        self.contact = contact


@dataclass
class Block:
    draw: Drawing
    ports: dict  # net: (x of its met2 spine at the right edge, y of each track it meets)


# ROWS

def passive_row(draw, devices, items, x0, yb, rail):
    """Resistor arrays and square MIMs (by name, or a Dummy shaped like one) side by side from x0."""
    x, top, pins, gap = x0, yb, [], 0.0
    for item in items:
        if isinstance(item, Resistors):
            for name in item.names:
                drawn = item.columns.count(name) * item.body
                wanted = devices[name]["params"]["l"]
                if abs(drawn - wanted) > 1e-3 * wanted:
                    raise ValueError(f"{name}: segments give {drawn:.3f} um, the schematic {wanted} um")
            resistors = {name: devices[name]["nodes"][:2][::-1 if name in item.turned else 1]
                         for name in item.names}
            new, right = resistor_array(draw, x, yb, item.columns, item.body, resistors)
            pins += dummy_resistors(draw, x, yb, item.columns, item.body, rail)
            top = max(top, yb + item.body + 2 * RES_HEAD)
            gap = 0.92 + GROUP_GAP
        else:
            name = owner(item)
            size, length = devices[name]["params"]["w"], devices[name]["params"]["l"]
            if length != size:
                raise ValueError(f"{name}: only square MIMs are drawn")
            # a dummy unit has both plates on the row's rail
            plates = [rail] * 2 if isinstance(item, Dummy) else devices[name]["nodes"][:2]
            new, right, cap_top = mim(draw, x, yb, size, *plates, flipped=isinstance(item, Flipped))
            top = max(top, cap_top)
            gap = CAP_KEEPOUT
        pins += new
        x = right + gap
    return pins, x - gap, top + 0.5


def owner(name):
    if isinstance(name, Dummy):
        return name.like
    return name.name if isinstance(name, Flipped) else name


def finger_pitch(device):
    """Width of one finger of device with the space after it."""
    if is_diode(device):
        return finger_height(device) + UNIT_GAP
    return finger_width(device["params"]["l"]) + UNIT_GAP


def mos_row(draw, devices, kind, groups, x0, yb, rail):
    """A number in a group leaves that much space (um), to line a stage up with the next row."""
    tallest = max(finger_height(devices[owner(name)]) for group in groups for name in group
                  if not isinstance(name, (int, float)))
    pin_y = yb + tallest + 0.85
    x, pins = x0, []
    for group in groups:
        bus = isinstance(group, GateBus)
        if bus:
            # its dummies stand at its ends, off the bar
            inner = [k for k, n in enumerate(group) if not isinstance(n, Dummy)]
            if not inner or inner != list(range(inner[0], inner[-1] + 1)) or group.contact not in inner:
                raise ValueError(f"a gate bus has its dummies at its ends and its contact on a finger: {list(group)}")
            if any(isinstance(n, (int, float)) or is_diode(devices[owner(n)]) for n in group):
                raise ValueError(f"a gate bus holds transistor fingers alone: {list(group)}")
            if len({(devices[owner(group[k])]["nodes"][1], finger_height(devices[owner(group[k])]),
                     devices[owner(group[k])]["params"]["l"]) for k in inner}) != 1:
                raise ValueError(f"a gate bus joins fingers of one gate net, width and length: {list(group)}")
        for k, name in enumerate(group):
            if isinstance(name, (int, float)):
                x += name
                continue
            device = devices[owner(name)]
            if is_diode(device):
                # an antenna diode stands on the substrate row, its anode the row's tap
                if kind != "n" or device["nodes"][0] != rail:
                    raise ValueError(f"{name}: a diode to the substrate stands in an n row on {rail}")
                new, right = diode(draw, x, yb, device, pin_y, device["nodes"][1])
                pins += new
                x = right + UNIT_GAP
                continue
            if device["model"].split("__")[-1][:4] != ("pfet" if kind == "p" else "nfet"):
                raise ValueError(f"{owner(name)} is in a row of the other type")
            if device["nodes"][3] != rail:
                raise ValueError(f"{owner(name)}: body on {device['nodes'][3]}, the row's tap on {rail}")
            nets = [rail] * 3 if isinstance(name, Dummy) else device["nodes"][:3]
            if isinstance(name, Flipped):
                nets = nets[::-1]
            on_bar = bus and inner[0] <= k <= inner[-1]
            new, right = mos_finger(draw, x, yb, finger_height(device), device["params"]["l"],
                                    device["model"].endswith("_lvt"), pin_y, nets,
                                    gate_pin=not on_bar or k == group.contact)
            pins += new
            if on_bar and k == inner[0]:
                bar_start = x + contact_length(device["params"]["l"])
            if on_bar and k == inner[-1]:
                gate_bar(draw, bar_start, right - contact_length(device["params"]["l"]),
                         yb + finger_height(device))
            x = right + UNIT_GAP
        x += GROUP_GAP - UNIT_GAP
    x1 = x - GROUP_GAP
    draw.box(PSDM if kind == "p" else NSDM, x0 - 0.125, yb - 0.125, x1 + 0.125, yb + tallest + 0.125)
    if kind == "p":
        draw.box(NWELL, x0 - 0.4, yb - TAP_HALF - TAP_TO_DIFF - 0.6, x1 + 0.4, yb + tallest + 0.4)
    return pins, x1, pin_y


def draw_row(draw, devices, kind, groups, x0, y, rail):
    """One row on its tap at y: its pins, right end and pin level."""
    if kind == "passive":
        return passive_row(draw, devices, groups, x0, y + TAP_HALF + TAP_TO_RES, rail)
    return mos_row(draw, devices, kind, groups, x0, y + TAP_HALF + TAP_TO_DIFF, rail)


def placed_devices(plan):
    names = []
    for kind, groups, *_ in plan:
        for group in groups:
            if isinstance(group, Resistors):
                names += [name for name in group.columns if name]
            elif isinstance(group, str):
                names.append(group)
            elif isinstance(group, Dummy):
                continue
            elif isinstance(group, Flipped):
                names.append(group.name)
            else:
                names += [owner(name) for name in group if isinstance(name, (str, Flipped))]
    return names


def build(cell, schematic, plan_of, near_tracks=(), paired=None, own=(), route_own=None):
    """Draws subcircuit cell of schematic row by row from the bottom. plan_of(devices) gives the
    rows as (kind, groups): kind "n" or "p" with groups of finger owners (a GateBus among them),
    or "passive" with Resistors and MIM names; (kind, groups, "right") ends the row under the
    widest one's end, near the port spines, (kind, groups, x0) starts it at x0, and
    (kind, groups, align, tracks) orders that row's channel by tracks instead of near_tracks.
    near_tracks take the lowest tracks of every channel in that order; a net in paired places
    its spine beside its partner's.

    Nets in own are the block script's: each keeps its track in every channel where it has pins
    (and, where a row's own tracks list an own name, in that channel too), but no stub, track or
    spine is drawn for it. route_own(draw, rows) draws them before the other nets are routed, so
    that their spines keep clear of it; each row has its rail and rail_y, x0, x1, pin_y, tracks
    (name: y) and own (its pins on own nets, as (x, y, net)). It may return boxes (x0, y0, x1, y1)
    where no other net's spine may run."""
    ports, devices = read_schematic(schematic, cell)
    plan = plan_of(devices)
    draw = Drawing(cell)
    missing = set(devices) - set(placed_devices(plan))
    if missing:
        raise ValueError(f"devices not placed: {sorted(missing)}")

    rails = ["vdd" if kind == "p" else "vss" for kind, *_ in plan]
    widths = [draw_row(Drawing(cell), devices, kind, groups, 0.0, 0.0, rail)[1]
              for (kind, groups, *_), rail in zip(plan, rails)]
    rows, y = [], 0.0
    for index, (kind, groups, *align) in enumerate(plan):
        first = (align or [None])[0]
        if isinstance(first, (int, float)):
            x0 = snap(first)
        else:
            x0 = max(widths) - widths[index] if first == "right" else 0.0
        pins, x1, pin_y = draw_row(draw, devices, kind, groups, x0, y, rails[index])
        tap_strip(draw, x0, x1, y, kind == "p")
        # channel above: a track a net in order of first pin, the next row's rail on top
        next_rail = rails[index + 1] if index + 1 < len(plan) else None
        nets = list(dict.fromkeys(net for _, _, net in sorted(pins)))
        # a (kind, groups, align, tracks) row orders its own channel
        order = align[1] if len(align) > 1 else near_tracks
        # a row's own order also keeps a track for each of the block script's names it lists
        nets += [name for name in (align[1] if len(align) > 1 else ()) if name in own and name not in nets]
        nets.sort(key=lambda net: order.index(net) if net in order else len(order))
        tracks = {}
        for net in nets:
            if net != next_rail:
                tracks[net] = pin_y + 0.65 + len(tracks) * TRACK_PITCH
        rows.append({"rail": rails[index], "rail_y": y, "x0": x0, "x1": x1, "pin_y": pin_y,
                     "pins": [pin for pin in pins if pin[2] not in own],
                     "own": [pin for pin in pins if pin[2] in own], "tracks": tracks})
        y = pin_y + 0.75 + len(tracks) * TRACK_PITCH
        if next_rail in nets:
            tracks[next_rail] = y
    if set(own) & set(ports):
        raise ValueError(f"ports are routed by the row module: {sorted(set(own) & set(ports))}")
    keepout = (route_own(draw, rows) or []) if route_own else []
    spines = route(draw, rows, ports, paired or {}, keepout)
    return Block(draw, spines)


# ROUTING

def overlaps(box, boxes, margin):
    x0, y0, x1, y1 = box
    return any(x0 < b[2] + margin and b[0] < x1 + margin and y0 < b[3] + margin and b[1] < y1 + margin
               for b in boxes)


def place_spine(net, segments, pins, met2, met3, limit, target=None):
    """x of a met3 spine for an inner net that spans channels: as near the middle of its pins as
    its landings (via1, met2 pad, via2 on each track) stay clear of other met2 and its met3 of
    other spines and of the MIMs. Each track then runs only to the spine, not to the block's edge."""
    if target is None:
        xs = sorted(x for x, _, pin_net in pins if pin_net == net)
        target = xs[len(xs) // 2]
    low = min(s[1] for s in segments)
    high = max(s[2] for s in segments)
    ys = sorted({s[0] for s in segments})
    for step in range(int(2 * (high - low + 2 * SPINE_REACH) / GRID) + 2):
        x = snap(target + (step + 1) // 2 * GRID * (1 if step % 2 else -1))
        if not low - SPINE_REACH <= x <= min(high + SPINE_REACH, limit - 0.17):
            continue
        pads = [landing_pad(x, y) for y in ys]
        line = (x - 0.17, ys[0] - 0.17, x + 0.17, ys[-1] + 0.17)
        if any(overlaps(pad, met2, 0.14) for pad in pads):
            continue
        if any(overlaps(line, [b], keep) for b, keep in met3):
            continue
        return x
    raise ValueError(f"no place for the spine of {net}")


def route(draw, rows, ports, paired, keepout=()):
    right = max(row["x1"] for row in rows) + PORT_MARGIN
    segments = {}  # net: [track y, left, right]
    stubs = []
    for row in rows:
        segments.setdefault(row["rail"], []).append([row["rail_y"], row["x0"], row["x1"]])
        spans = {}
        for x, y, net in row["pins"]:
            track = row["tracks"][net]
            stubs.append(draw.stub(x, y, track))
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            segments.setdefault(net, []).append([row["tracks"][net], low, high])

    missing = [port for port in ports if port not in segments]
    if missing:
        raise ValueError(f"ports with no device: {missing}")
    # PORTS: met2 spines at the right edge, labelled
    spines = {}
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
        spines[net] = (snap(x), tuple(ys))
    # INNER NETS ACROSS CHANNELS: local met3 spines
    pins = [pin for row in rows for pin in row["pins"]]
    met2 = stubs + [tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1])
                    for p in draw.cell.polygons if (p.layer, p.datatype) == MET2]
    met3 = [(tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1]), CAP_KEEPOUT)
            for p in draw.cell.polygons if (p.layer, p.datatype) == MET3]
    met3 += [(tuple(box), 0.0) for box in keepout]
    inner = [n for n in segments if len({s[0] for s in segments[n]}) > 1 and n not in ports]
    placed = {}
    for net in sorted(inner, key=lambda n: (n in paired, -len(segments[n]), n)):
        # inner met3 stays clear of the port spines, where the level above runs its stubs
        x = place_spine(net, segments[net], pins, met2, met3, right - CAP_KEEPOUT, placed.get(paired.get(net)))
        placed[net] = x
        ys = sorted({s[0] for s in segments[net]})
        for segment in segments[net]:
            segment[1], segment[2] = min(segment[1], x), max(segment[2], x)
        for y in ys:
            met2.append(draw.landing(x, y))
        draw.box(MET3, x - 0.17, ys[0] - 0.17, x + 0.17, ys[-1] + 0.17)
        met3.append(((x - 0.17, ys[0] - 0.17, x + 0.17, ys[-1] + 0.17), 0.3))
    for items in segments.values():
        for track, low, high in items:
            draw.box(MET1, low - 0.16, track - 0.16, high + 0.16, track + 0.16)
    return spines


# OUTPUT

def write_gds(cells, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("spicla", unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(out)


def main(cell, build_block):
    """Command line of a leaf script: draws cells/CELL.spice into build/layout/CELL.gds."""
    parser = argparse.ArgumentParser(description=f"Layout of {cell}")
    parser.add_argument("--schematic", default=str(ROOT / "cells" / f"{cell}.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / f"{cell}.gds"))
    args = parser.parse_args()
    block = build_block(pathlib.Path(args.schematic))
    out = pathlib.Path(args.out)
    write_gds([block.draw.cell], out)
    (x0, y0), (x1, y1) = block.draw.cell.bounding_box()
    print(f"{cell}: {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2, {out}")
