"""Wiring capacitance of an extracted subcircuit: each net's total and the coupling between nets."""

import math
import re

from spicla import netlist

VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum])?(f)?", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}


def value(text):
    """A SPICE number in farads: 4.36e-17, 12.5f, 0.1pF."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    farads = float(match[1]) * SCALE[match[2].lower() if match[2] else None]
    if not math.isfinite(farads) or farads < 0:
        raise ValueError(f"not a capacitance: {text}")
    return farads


def capacitors(text, cell):
    """{(net, net): farads} of the two-terminal capacitors of subcircuit cell, the pair sorted."""
    table = {}
    for line in netlist.subckt(text, cell)[1:-1]:
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise ValueError(f"capacitor line not understood: {line}")
        pair = tuple(sorted((words[1], words[2])))
        table[pair] = table.get(pair, 0.0) + value(words[3])
    if not table:
        raise ValueError(f"no capacitors in {cell}")
    return table


def total(table, net):
    """Everything that net couples to, ground included (F)."""
    found = [farads for pair, farads in table.items() if net in pair and pair[0] != pair[1]]
    if not found:
        raise ValueError(f"no wiring capacitance on {net}")
    return sum(found)


def coupling(table, first, second):
    return table.get(tuple(sorted((first, second))), 0.0)


def mismatch_pct(table, first, second):
    """Difference of two nets' totals as a share of their mean."""
    a, b = total(table, first), total(table, second)
    return 100 * abs(a - b) / ((a + b) / 2)
