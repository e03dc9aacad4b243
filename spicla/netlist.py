"""Small edits of SPICE subcircuits for loop-break benches: find devices by their nets, rewire, add lines."""

import re

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet\w*", re.I)
DIODE_MODEL = re.compile(r"sky130_fd_pr__diode_\w*", re.I)


def _lines(text):
    """Logical lines: continuation lines (+) joined to the line above."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt(text, name):
    """The lines of subcircuit `name` (header and .ends included)."""
    lines = _lines(text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:index + 1]
    raise ValueError(f"no subcircuit {name}")


def ports(lines):
    """Port names of a subcircuit's lines."""
    words = lines[0].split()
    if len(words) < 2 or words[0].lower() != ".subckt":
        raise ValueError(f"not a subcircuit header: {lines[0]}")
    return words[2:]


def diode_areas(lines):
    """{cathode net: area (um2)} of the kit diodes in a subcircuit's lines (anode, cathode, model)."""
    areas = {}
    for line in lines:
        words = line.split("$")[0].split()
        models = [index for index, word in enumerate(words) if DIODE_MODEL.fullmatch(word)]
        if not models:
            continue
        if models[0] != 3:
            raise ValueError(f"diode line not understood: {line}")
        values = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
        try:
            area = float(values["area"])
        except (KeyError, ValueError):
            raise ValueError(f"diode without a readable area: {line}") from None
        areas[words[2]] = areas.get(words[2], 0.0) + area
    return areas


def without_subckt(text, name):
    """The netlist with subcircuit `name` removed."""
    body = subckt(text, name)
    lines = _lines(text)
    start = lines.index(body[0])
    return "\n".join(lines[:start] + lines[start + len(body):]) + "\n"


def _device(lines, device):
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == device.lower():
            return index, words
    raise ValueError(f"no device {device}")


def mosfets(lines):
    """Every MOS line as (name, drain, gate, source): terminals d g s b, then the model."""
    out = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "XxMm" and MOS_MODEL.fullmatch(words[5]):
            out.append((words[0], words[1], words[2], words[3]))
    return out


def find_mos(lines, gate, channel):
    """Names of the MOS devices with the gate on net `gate` and a source or drain on `channel`.

    Names of device lines are not used: an extracted subcircuit renumbers its devices, writes
    each finger as its own device and may swap source and drain. It keeps the net names.
    """
    gate, channel = gate.lower(), channel.lower()
    found = [name for name, drain, g, source in mosfets(lines)
             if g.lower() == gate and channel in (drain.lower(), source.lower())]
    if not found:
        raise ValueError(f"no MOS device with its gate on {gate} and a source or drain on {channel}")
    return found


def rewire_net(lines, device, old, new):
    """Move each source or drain terminal of MOS `device` that is on net `old` to net `new`."""
    lines = list(lines)
    index, words = _device(lines, device)
    moved = False
    for pin in (1, 3):
        if words[pin].lower() == old.lower():
            words[pin] = new
            moved = True
    if not moved:
        raise ValueError(f"{device} has no source or drain on {old}")
    lines[index] = " ".join(words)
    return lines


def rewire(lines, device, pin, net):
    """Connect terminal `pin` (0 = first node) of `device` to `net` instead."""
    lines = list(lines)
    index, words = _device(lines, device)
    words[1 + pin] = net
    lines[index] = " ".join(words)
    return lines


def copy_device(lines, device, new_name, nodes):
    """Add a copy of `device` named `new_name` on `nodes`, same model and sizes, before .ends."""
    lines = list(lines)
    _, words = _device(lines, device)
    count = len(nodes)
    copy = [new_name] + list(nodes) + [w for w in words[1 + count:] if not w.startswith("$")]
    if "$" in copy:
        copy = copy[:copy.index("$")]
    lines.insert(len(lines) - 1, " ".join(copy))
    return lines


def add_lines(lines, extra):
    lines = list(lines)
    return lines[:-1] + list(extra) + lines[-1:]


def rename(lines, new_name, extra_ports=()):
    """Rename the subcircuit and append ports."""
    lines = list(lines)
    words = lines[0].split()
    words[1] = new_name
    words += list(extra_ports)
    lines[0] = " ".join(words)
    end = lines[-1].split()
    lines[-1] = ".ends " + new_name if len(end) > 1 else lines[-1]
    return lines


def strip_comments(lines):
    return [re.sub(r"\s\$\s.*$", "", line) for line in lines if not line.lstrip().startswith("*")]
