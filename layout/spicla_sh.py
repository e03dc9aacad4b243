"""Spicla macro layout: the five leaves stacked, wired in a channel at their right, with its LEF.

Each leaf is drawn by its own script and placed by reference, so that its port spines (met2)
line up at one x. To their right runs the channel: a vertical met2 bus a net, reached from each
leaf's spine by a horizontal met3 stub on one of that net's own tracks. The macro's pins are the
buses' ends on the bottom edge. Writes build/layout/{leaf,spicla_sh}.gds and
build/lef/spicla_sh.lef with its Verilog blackbox build/lef/spicla_sh.v.
"""

import argparse
import pathlib

import gdstk

import bias
import clkgen
import cmfb
import ota
import sampler
from primitives import CAP_KEEPOUT, MET2, MET2_LABEL, MET2_PIN, MET3, VIA2, Drawing, read_schematic, snap
from rows import ROOT, write_gds

CELL = "spicla_sh"
DIRECTIONS = {"vdd": "INOUT", "vss": "INOUT", "outp": "OUTPUT", "outn": "OUTPUT"}
USE = {"vdd": "POWER", "vss": "GROUND"}

# LEAVES from the bottom: the clock generator far from the bias lines, the bias next to the OTA
LEAVES = (("clkgen", clkgen), ("cmfb", cmfb), ("sampler", sampler), ("ota", ota), ("bias", bias))

# BUSES from the leaves outward: the summing nodes first, so that no other stub crosses them
# between the sampler and the OTA, then the static trim pins, which keep the outputs from
# coupling into them (an output to summing node capacitance is a gain error of C / CH); the
# clocks last, beyond the vss bus
BUSES = ("sump", "sumn", "trim0", "trim1", "trim2", "outp", "outn", "cmfb", "vbcm", "vbn", "vbp",
         "vcm", "iref", "inp", "inn", "vss", "clk", "p1", "p1b", "p1a", "p1ab", "p2", "p2b", "vdd")
WIDE = {"vdd": 2.0, "vss": 2.0}  # supply buses (um); the others 0.3

HALO = 1.0          # empty border inside the macro's outline
PIN_HEIGHT = 2.0    # pins on the bottom edge
LEAF_GAP = 3.0      # between stacked leaves (MIM keep-out 1.5 um)
BUS_GAP = 0.5       # met2 space between buses
CHANNEL_GAP = 1.5   # last leaf spine to the first bus
STUB_PITCH = 0.7    # met3 stubs: 0.33 landings 0.3 apart
LEF_LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")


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


def build(schematics):
    ports, nets = wiring(schematics)
    blocks = {name: module.draw(schematics / f"{name}.spice") for name, module in LEAVES}
    top = Drawing(CELL)

    # PLACEMENT: last spines on one x, leaves stacked from the pin strip up
    reach = max(max(x for x, _ in block.ports.values()) - block.draw.cell.bounding_box()[0][0]
                for block in blocks.values())
    align = snap(HALO + reach)
    offsets, y = {}, HALO + PIN_HEIGHT + LEAF_GAP
    for name, block in blocks.items():
        (x0, y0), (x1, y1) = block.draw.cell.bounding_box()
        dx = snap(align - max(x for x, _ in block.ports.values()))
        dy = snap(y - y0)
        offsets[name] = (dx, dy)
        top.cell.add(gdstk.Reference(block.draw.cell, (dx, dy)))
        stub_clear(block, min(x for x, _ in block.ports.values()))
        y = dy + y1 + LEAF_GAP
    height = snap(y - LEAF_GAP + HALO)

    # BUS COLUMNS
    columns, x = {}, align + CHANNEL_GAP
    for net in BUSES:
        width = WIDE.get(net, 0.3)
        columns[net] = snap(x + width / 2)
        x += width + BUS_GAP
    width_macro = snap(x - BUS_GAP + HALO)

    # STUBS: each leaf port to its bus, at its top track or, where that lies too near the
    # stub below, higher up its spine (extended in met2)
    reach_y = {}
    for name, block in blocks.items():
        dx, dy = offsets[name]
        tracks = {port: ys for port, (_, ys) in block.ports.items()}
        last = None
        for port in sorted(block.ports, key=lambda n: tracks[n][-1]):
            net = nets[name][port]
            if net not in columns:
                raise ValueError(f"{name}.{port} is on {net}, which has no bus")
            spine_x = block.ports[port][0]
            ys = tracks[port][-1] if last is None else max(tracks[port][-1], snap(last + STUB_PITCH))
            last = ys
            xs, ys, xb = spine_x + dx, ys + dy, columns[net]
            if ys > tracks[port][-1] + dy:
                top.box(MET2, xs - 0.13, tracks[port][-1] + dy, xs + 0.13, ys)
            via2_stack(top, xs, ys)
            top.box(MET3, xs - 0.165, ys - 0.15, xb + 0.165, ys + 0.15)
            via2_stack(top, xb, ys)
            low, high = reach_y.get(net, (ys, ys))
            reach_y[net] = (min(low, ys), max(high, ys))

    # BUSES AND PINS
    pins = {}
    for net, xb in columns.items():
        if net not in reach_y:
            raise ValueError(f"bus {net} reaches no leaf")
        low, high = reach_y[net]
        half = WIDE.get(net, 0.3) / 2
        if net in ports:
            low = 0.0
            pins[net] = (snap(xb - half), 0.0, snap(xb + half), PIN_HEIGHT)
            top.box(MET2_PIN, *pins[net])
            top.label(MET2_LABEL, xb, PIN_HEIGHT / 2, net)
        top.box(MET2, xb - half, low - (0 if net in ports else 0.185), xb + half, high + 0.185)
    missing = set(ports) - set(pins)
    if missing:
        raise ValueError(f"macro ports without a pin: {sorted(missing)}")
    return blocks, top, (width_macro, height), {net: pins[net] for net in ports}


# ABSTRACT VIEWS

def lef(size, pins):
    width, height = size
    lines = [
        "# Spicla macro abstract, generated by layout/spicla_sh.py from the drawn layout",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {CELL}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {width:.3f} BY {height:.3f} ;",
    ]
    for net, (x0, y0, x1, y1) in pins.items():
        lines += [f"  PIN {net}",
                  f"    DIRECTION {DIRECTIONS.get(net, 'INPUT')} ;",
                  f"    USE {USE.get(net, 'SIGNAL')} ;",
                  "    PORT",
                  "      LAYER met2 ;",
                  f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;",
                  "    END",
                  f"  END {net}"]
    # every layer blocked over the whole macro: the hold capacitors' top plates (met4) are
    # the summing nodes, so no route may pass above them; met2 leaves the pin strip open
    lines.append("  OBS")
    for layer in LEF_LAYERS:
        bottom = PIN_HEIGHT if layer == "met2" else 0.0
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 {bottom:.3f} {width:.3f} {height:.3f} ;"]
    lines += ["  END", f"END {CELL}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def blackbox(pins):
    ports = ",\n".join(f"    {DIRECTIONS.get(net, 'INPUT').lower():<6} wire {net}" for net in pins)
    return (f"// Spicla sample-and-hold hard macro: a blackbox for synthesis and placement (generated by layout/spicla_sh.py).\n"
            f"(* blackbox *)\nmodule {CELL} (\n{ports}\n);\nendmodule\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematics", default=str(ROOT / "cells"))
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    blocks, top, size, pins = build(pathlib.Path(args.schematics))
    for name, block in blocks.items():
        write_gds([block.draw.cell], out / "layout" / f"{name}.gds")
    write_gds([top.cell] + [block.draw.cell for block in blocks.values()], out / "layout" / f"{CELL}.gds")
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{CELL}.lef").write_text(lef(size, pins))
    (out / "lef" / f"{CELL}.v").write_text(blackbox(pins))
    (x0, y0), (x1, y1) = top.cell.bounding_box()
    print(f"{CELL}: outline {size[0]:.2f} x {size[1]:.2f} um = {size[0] * size[1]:.0f} um2, "
          f"drawn from ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")


if __name__ == "__main__":
    main()
