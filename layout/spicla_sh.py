"""Spicla macro layout: the five leaves stacked, wired in a channel at their right, with its LEF.

Each leaf is drawn by its own script and placed by reference, so that its port spines (met2)
line up at one x. To their right runs the channel: a vertical met2 bus a net, reached from each
leaf's spine by a horizontal met3 stub on one of that net's own tracks. The signal pins are met3
on the right edge, below the leaves, on the met3 tracks of the kit's digital flow: the analog
ones first, the digital ones 10 um above. The supplies are two concentric met4 rings (VDD
outside) whose right sides widen into planes over the channel, VSS over the analog buses and VDD
over the clocks: a power grid's met5 straps land on them from any side, and no met5 route above
the channel couples into it. Writes
build/layout/{leaf,spicla_sh}.gds and build/lef/spicla_sh.lef with its Verilog blackbox
build/lef/spicla_sh.v.
"""

import argparse
import math
import pathlib

import gdstk

import bias
import clkgen
import cmfb
import ota
import sampler
from primitives import (CAP_KEEPOUT, MET2, MET3, MET3_LABEL, MET3_PIN, MET4, MET4_LABEL, MET4_PIN, VIA2,
                        VIA3, Drawing, contact_length, is_diode, read_schematic, snap)
from rows import ROOT, write_gds

CELL = "spicla_sh"
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}

# LEAVES from the bottom: the clock generator far from the bias lines, the bias next to the OTA
LEAVES = (("spicla_clkgen", clkgen), ("spicla_cmfb", cmfb), ("spicla_sampler", sampler), ("spicla_ota", ota),
          ("spicla_bias", bias))

# BUSES from the leaves outward: the summing nodes nearest their leaves' spines, between two
# static trim buses of one length, so that each has the same neighbour; the trims keep the
# outputs from coupling into them (an output to summing node capacitance is a gain error of
# C / CH); the clocks last, beyond the VSS bus, under the VDD plane. Stubs of other sampler and
# OTA ports still cross the summing-node buses.
BUSES = ("trim0", "sump", "sumn", "trim1", "trim2", "outp", "outn", "cmfb", "vbcm", "vbn", "vbp",
         "vcm", "iref", "inp", "inn", "VSS", "clk", "p1", "p1b", "p1a", "p1ab", "p2", "p2b", "VDD")
WIDE = {"VDD": 2.0, "VSS": 2.0}  # supply buses (um); the others 0.3
BUS_WIDTH = 0.3

# PINS from the bottom, each group in the order of its buses, so that no pin's stub crosses the
# bus of another pin
ANALOG = ("outp", "outn", "vcm", "iref", "inp", "inn")
DIGITAL = ("trim0", "trim1", "trim2", "clk")
OUTPUTS = ("outp", "outn")
TRACK = 0.68          # met3 pitch of the digital flow's tracks, offset half a pitch
PIN_PITCH = 2 * TRACK
GROUP_GAP = 10.0      # between the analog and the digital pins
PIN_LENGTH = 1.0

HALO = 1.0            # empty border inside the macro's outline
LEAF_GAP = 3.0        # between stacked leaves (MIM keep-out 1.5 um)
BUS_GAP = 0.5         # least met2 space between buses
CHANNEL_GAP = 1.5     # last leaf spine to the first bus
STUB_PITCH = 0.7      # met3 stubs: 0.33 landings 0.3 apart
SUPPLY_STUB = 0.8     # a supply stub's height, for two via2 on a leaf's spine
RING = 2.0            # met4 ring sides
RING_GAP = 1.0
PLANE_GAP = 0.5       # between the VSS and VDD planes
# A grid's met5 straps stop short of a met5 blockage by the grid's halo around the macro
# (2 um in the stock flow) and the met5 space (1.6 um): the leaves keep this far inside the
# inner ring, so that straps reach both rings from every side.
MET5_REACH = 4.0
LEF_LAYERS = ("li1", "met1", "met2")


def via2_stack(draw, x, y):
    """via2 with its met2 and met3 landings."""
    draw.square(VIA2, x, y, 0.1)
    draw.box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    draw.box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def stub_clear(block, spine_x):
    """Raises if a leaf's own met3 lies where the stubs run (right of its first spine)."""
    for polygon in block.draw.cell.polygons:
        if (polygon.layer, polygon.datatype) == MET3 and polygon.bounding_box()[1][0] > spine_x - CAP_KEEPOUT:
            raise ValueError(f"{block.draw.cell.name}: met3 at x {polygon.bounding_box()[1][0]:.2f} "
                             f"in the stub region (spines from {spine_x:.2f})")


def wiring(schematics):
    """The macro's ports, and for each leaf the top-level net on each of its ports."""
    ports, instances = read_schematic(schematics / f"{CELL}.spice", CELL)
    nets = {}
    for instance in instances.values():
        leaf = instance["model"]
        leaf_ports, _ = read_schematic(schematics / f"{leaf}.spice", leaf)
        if leaf in nets or len(leaf_ports) != len(instance["nodes"]):
            raise ValueError(f"{CELL}: {leaf} must be placed once, with its {len(leaf_ports)} ports")
        nets[leaf] = dict(zip(leaf_ports, instance["nodes"]))
    if set(nets) != {name for name, _ in LEAVES}:
        raise ValueError(f"{CELL} places {sorted(nets)}, the layout {sorted(n for n, _ in LEAVES)}")
    return ports, nets


def supply_via(draw, x, y):
    """A 2 um supply bus (met2) to the met4 ring side above it: via2 and via3 arrays on a met3 pad."""
    draw.box(MET2, x - 1.0, y - 0.5, x + 1.0, y + 0.5)
    draw.box(MET3, x - 0.9, y - 0.5, x + 0.9, y + 0.5)
    for dx in (-0.6, -0.2, 0.2, 0.6):
        for dy in (-0.2, 0.2):
            draw.square(VIA2, x + dx, y + dy, 0.1)
            draw.square(VIA3, x + dx, y + dy, 0.1)


def on_track(y):
    """The first met3 track at or above y (tracks at TRACK / 2 + k TRACK from the origin)."""
    return snap(TRACK / 2 + math.ceil((y - TRACK / 2) / TRACK - 1e-9) * TRACK)


def metal_right(block, layer):
    edges = [p.bounding_box()[1][0] for p in block.draw.cell.polygons if (p.layer, p.datatype) == layer]
    return max(edges, default=-math.inf)


def build(schematics):
    ports, nets = wiring(schematics)
    blocks = {name: module.draw(schematics / f"{name}.spice") for name, module in LEAVES}
    top = Drawing(CELL)

    # PLACEMENT: last spines on one x, the pins above the rings' bottom sides, the leaves
    # stacked above the pins
    inner = HALO + 2 * RING + RING_GAP + MET5_REACH
    vdd_bottom = HALO
    vss_bottom = vdd_bottom + RING + RING_GAP
    pin_y, y = {}, on_track(vss_bottom + RING + 1.0)
    for group in (ANALOG, DIGITAL):
        for net in group:
            pin_y[net] = y
            y = snap(y + PIN_PITCH)
        y = on_track(y - PIN_PITCH + GROUP_GAP)
    reach = max(max(x for x, _ in block.ports.values()) - block.draw.cell.bounding_box()[0][0]
                for block in blocks.values())
    align = snap(inner + reach)
    offsets, y = {}, max(y - GROUP_GAP + LEAF_GAP, vss_bottom + RING + MET5_REACH)
    for name, block in blocks.items():
        (x0, y0), (x1, y1) = block.draw.cell.bounding_box()
        dx = snap(align - max(x for x, _ in block.ports.values()))
        dy = snap(y - y0)
        offsets[name] = (dx, dy)
        top.cell.add(gdstk.Reference(block.draw.cell, (dx, dy)))
        stub_clear(block, min(x for x, _ in block.ports.values()))
        y = dy + y1 + LEAF_GAP
    vss_top = snap(y - LEAF_GAP + MET5_REACH + RING)
    vdd_top = snap(vss_top + RING_GAP + RING)
    # whole tracks keep the pins on them in a mirrored placement too
    height = snap(math.ceil((vdd_top + HALO) / TRACK - 1e-9) * TRACK)

    # BUS COLUMNS
    columns, x = {}, align + CHANNEL_GAP
    for net in BUSES:
        width = WIDE.get(net, BUS_WIDTH)
        columns[net] = snap(x + width / 2)
        x += width + BUS_GAP
    width_macro = snap(x - BUS_GAP + HALO)
    if any(columns[a] > columns[b] for group in (ANALOG, DIGITAL) for a, b in zip(group, group[1:])):
        raise ValueError("pins must rise with their buses' columns, or a pin's stub crosses another's bus")

    # STUBS: each leaf port to its bus, at its top track or, where that lies too near the
    # stub below, higher up its spine (extended in met2). A supply stub is wider, with two vias
    # on the leaf's spine and four on the bus.
    reach_y = {}
    for name, block in blocks.items():
        dx, dy = offsets[name]
        tracks = {port: ys for port, (_, ys) in block.ports.items()}
        last, last_half = None, 0.0
        for port in sorted(block.ports, key=lambda n: tracks[n][-1]):
            net = nets[name][port]
            if net not in columns:
                raise ValueError(f"{name}.{port} is on {net}, which has no bus")
            half = SUPPLY_STUB / 2 if net in SUPPLIES else 0.15
            spine_x = block.ports[port][0]
            ys = tracks[port][-1]
            if last is not None:
                ys = max(ys, snap(last + last_half + half + STUB_PITCH - 0.3))
            last, last_half = ys, half
            xs, ys, xb = spine_x + dx, ys + dy, columns[net]
            if ys > tracks[port][-1] + dy:
                top.box(MET2, xs - 0.13, tracks[port][-1] + dy, xs + 0.13, ys)
            if net in SUPPLIES:
                top.box(MET2, xs - 0.14, ys - 0.385, xs + 0.14, ys + 0.385)
                top.box(MET3, xs - 0.165, ys - half, xb + 0.5, ys + half)
                for offset in (-0.2, 0.2):
                    top.square(VIA2, xs, ys + offset, 0.1)
                    for side in (-0.3, 0.3):
                        top.square(VIA2, xb + side, ys + offset, 0.1)
            else:
                top.box(MET3, xs - 0.165, ys - half, xb + 0.165, ys + half)
                via2_stack(top, xs, ys)
                via2_stack(top, xb, ys)
            low, high = reach_y.get(net, (ys, ys))
            reach_y[net] = (min(low, ys), max(high, ys))

    # SUPPLY RINGS: each of four met4 sides, the right one a plane over its part of the channel
    middle = (columns["VSS"] + WIDE["VSS"] / 2 + columns["clk"] - BUS_WIDTH / 2) / 2
    plane_left = snap(align + CHANNEL_GAP / 2)
    rings = {
        "VDD": (HALO, vdd_bottom, width_macro - HALO, vdd_top, snap(middle + PLANE_GAP / 2)),
        "VSS": (HALO + RING + RING_GAP, vss_bottom, snap(middle - PLANE_GAP / 2), vss_top, plane_left),
    }
    supply_pins = {}
    for net, (left, bottom, right, upper, plane) in rings.items():
        sides = [(left, bottom, left + RING, upper), (left, bottom, right, bottom + RING),
                 (left, upper - RING, right, upper), (plane, bottom, right, upper)]
        supply_pins[net] = [tuple(snap(v) for v in side) for side in sides]
        for side in supply_pins[net]:
            top.box(MET4, *side)
        top.box(MET4_PIN, *supply_pins[net][-1])
        top.label(MET4_LABEL, (plane + right) / 2, (bottom + upper) / 2, net)
        # each supply bus rises to its ring's bottom and top sides
        for y_side in (bottom + RING / 2, upper - RING / 2):
            supply_via(top, columns[net], y_side)
        reach_y[net] = (snap(bottom + RING / 2 - 0.5), snap(upper - RING / 2 + 0.5))
    # met5 blocked over the leaves
    interior = (inner, vss_bottom + RING + MET5_REACH, plane_left - 0.5, vss_top - RING - MET5_REACH)
    for name, block in blocks.items():
        right = offsets[name][0] + metal_right(block, MET4)
        if right > plane_left - 0.3:
            raise ValueError(f"{name}: met4 at x {right:.2f} reaches the VSS plane at {plane_left:.2f}")

    # BUSES AND PINS: each signal bus turns to the right edge on met3 at its pin
    pins = {}
    for net, xb in columns.items():
        if net not in reach_y:
            raise ValueError(f"bus {net} reaches no leaf")
        low, high = reach_y[net]
        half = WIDE.get(net, BUS_WIDTH) / 2
        if net in pin_y:
            low = pin_y[net]
            via2_stack(top, xb, low)
            top.box(MET3, xb - 0.165, low - 0.15, width_macro, low + 0.15)
            pins[net] = (snap(width_macro - PIN_LENGTH), snap(low - 0.15), width_macro, snap(low + 0.15))
            top.box(MET3_PIN, *pins[net])
            top.label(MET3_LABEL, width_macro - PIN_LENGTH / 2, low, net)
        top.box(MET2, xb - half, low - 0.185, xb + half, high + 0.185)
    missing = set(ports) - set(pins) - set(supply_pins)
    if missing:
        raise ValueError(f"macro ports without a pin: {sorted(missing)}")
    shape = {"size": (width_macro, height), "ports": ports,
             "pins": {net: pins[net] for net in ports if net in pins},
             "supplies": supply_pins, "interior": tuple(snap(v) for v in interior)}
    return blocks, top, shape, nets


def antenna_areas(schematics, nets):
    """Gate, diffusion and diode area (um2) on each macro net, from the leaves' devices as drawn:
    each MOS finger has its own source and drain island, contact_length(L) long, and a diode's
    area is diffusion too."""
    gate, diffusion, diodes = {}, {}, {}
    for leaf, port_nets in nets.items():
        _, devices = read_schematic(schematics / f"{leaf}.spice", leaf)
        for device in devices.values():
            params = device["params"]
            if is_diode(device):
                terminals = [(diffusion, device["nodes"][1], params["area"]),
                             (diodes, device["nodes"][1], params["area"])]
            elif "fet_" in device["model"]:
                drain, gate_node, source = device["nodes"][:3]
                island = contact_length(params["l"]) * params["w"]
                terminals = [(gate, gate_node, params["w"] * params["l"]),
                             (diffusion, drain, island), (diffusion, source, island)]
            else:
                continue
            for table, node, area in terminals:
                if node in port_nets:
                    table[port_nets[node]] = table.get(port_nets[node], 0.0) + area
    return gate, diffusion, diodes


# ABSTRACT VIEWS

def uncovered(outline, rectangles):
    """The part of outline that no rectangle covers, as rectangles (rows of a grid of their edges)."""
    x0, y0, x1, y1 = outline
    xs = sorted({x0, x1} | {min(max(v, x0), x1) for r in rectangles for v in (r[0], r[2])})
    ys = sorted({y0, y1} | {min(max(v, y0), y1) for r in rectangles for v in (r[1], r[3])})
    runs = {}
    for low, high in zip(ys, ys[1:]):
        row, start = [], None
        for left, right in zip(xs, xs[1:]):
            inside = any(r[0] <= left and right <= r[2] and r[1] <= low and high <= r[3] for r in rectangles)
            if not inside and start is None:
                start = left
            if inside and start is not None:
                row.append((start, left))
                start = None
        if start is not None:
            row.append((start, xs[-1]))
        for span in row:
            runs.setdefault(span, []).append((low, high))
    boxes = []
    for (left, right), bands in runs.items():
        bottom, top = bands[0]
        for low, high in bands[1:]:
            if low == top:
                top = high
            else:
                boxes.append((left, bottom, right, top))
                bottom, top = low, high
        boxes.append((left, bottom, right, top))
    return sorted(boxes, key=lambda b: (b[1], b[0]))


def lef(shape, antenna):
    width, height = shape["size"]
    gate, diffusion, _ = antenna
    rect = "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format
    lines = [
        "# Spicla macro abstract, generated by layout/spicla_sh.py from the drawn layout",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {CELL}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {CELL} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
        "  SYMMETRY X Y R90 ;",
    ]
    for net in shape["ports"]:
        lines += [f"  PIN {net}"]
        if net in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[net]} ;", "    PORT", "      LAYER met4 ;"]
            lines += [rect(*side) for side in shape["supplies"][net]]
        else:
            lines += [f"    DIRECTION {'OUTPUT' if net in OUTPUTS else 'INPUT'} ;",
                      f"    USE {'ANALOG' if net in ANALOG else 'SIGNAL'} ;"]
            # what a router's antenna check must know of the inside: gates and diffusion on the pin
            if gate.get(net):
                lines.append(f"    ANTENNAGATEAREA {gate[net]:.4f} ;")
            if diffusion.get(net):
                lines.append(f"    ANTENNADIFFAREA {diffusion[net]:.4f} ;")
            lines += ["    PORT", "      LAYER met3 ;", rect(*shape["pins"][net])]
        lines += ["    END", f"  END {net}"]
    # li1 to met2 blocked over the whole macro, met3 but for the pins, met4 but for the rings,
    # met5 over the leaves: the hold capacitors' top plates (met4) are the summing nodes
    lines.append("  OBS")
    for layer in LEF_LAYERS:
        lines += [f"    LAYER {layer} ;", rect(0.0, 0.0, width, height)]
    outline = (0.0, 0.0, width, height)
    lines += ["    LAYER met3 ;"] + [rect(*box) for box in uncovered(outline, list(shape["pins"].values()))]
    rings = [side for sides in shape["supplies"].values() for side in sides]
    lines += ["    LAYER met4 ;"] + [rect(*box) for box in uncovered(outline, rings)]
    lines += ["    LAYER met5 ;", rect(*shape["interior"])]
    lines += ["  END", f"END {CELL}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def blackbox(ports):
    lines = ["// Spicla sample-and-hold hard macro: a blackbox for synthesis and placement "
             "(generated by layout/spicla_sh.py).", "(* blackbox *)", f"module {CELL} ("]
    signals = [net for net in ports if net not in SUPPLIES]
    lines += ["`ifdef USE_POWER_PINS"]
    lines += [f"    inout  wire {net}," for net in ports if net in SUPPLIES]
    lines += ["`endif"]
    lines += [f"    {'output' if net in OUTPUTS else 'input ':<6} wire {net}{',' if k < len(signals) - 1 else ''}"
              for k, net in enumerate(signals)]
    lines += [");", "endmodule", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematics", default=str(ROOT / "cells"))
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    schematics = pathlib.Path(args.schematics)
    blocks, top, shape, nets = build(schematics)
    for name, block in blocks.items():
        write_gds([block.draw.cell], out / "layout" / f"{name}.gds")
    write_gds([top.cell] + [block.draw.cell for block in blocks.values()], out / "layout" / f"{CELL}.gds")
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{CELL}.lef").write_text(lef(shape, antenna_areas(schematics, nets)))
    (out / "lef" / f"{CELL}.v").write_text(blackbox(shape["ports"]))
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    width, height = shape["size"]
    print(f"{CELL}: outline {width:.2f} x {height:.2f} um = {width * height:.0f} um2, "
          f"drawn from ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")


if __name__ == "__main__":
    main()
