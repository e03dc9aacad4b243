import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = ("sizing/ota.py", "sizing/switches.py", "sizing/clkgen.py", "sizing/antenna.py")
MODEL = re.compile(r"sky130_fd_pr__\w+", re.I)


def cell_sizes(text):
    """{(cell, instance): (model, W, L, nf)} of every sky130_fd_pr__ device in a netlist.

    A missing nf is one finger; the high-poly resistors have no W, their width is in the model name;
    a diode's area and perimeter stand for W and L.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    sizes, cell = {}, None
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            continue
        models = [index for index, word in enumerate(words) if MODEL.fullmatch(word)]
        if words[0][0] not in "Xx" or not models:
            continue
        model = words[models[0]]
        parameters = {}
        for word in words[models[0] + 1:]:
            key, _, value = word.partition("=")
            parameters[key.lower()] = float(value)
        resistor = re.search(r"res_high_po_(\d)p(\d+)$", model)
        width, length = parameters.get("w"), parameters.get("l")
        if width is None and resistor:
            width = float(f"{resistor[1]}.{resistor[2]}")
        if "__diode_" in model:
            width, length = parameters.get("area"), parameters.get("perim")
        key = (cell, words[0])
        assert key not in sizes, f"{cell} {words[0]} appears twice"
        sizes[key] = (model, width, length, int(parameters.get("nf", 1)))
    return sizes


def listed_sizes(outputs):
    """{(cell, instance): (model, W, L, nf)} from the --devices lines of the sizing scripts."""
    sizes = {}
    for script, output in outputs.items():
        for line in output.splitlines():
            cell, name, model, width, length, fingers = line.split()
            key = (cell, name)
            assert key not in sizes, f"{cell} {name} is listed twice ({script})"
            sizes[key] = (model, float(width), float(length), int(fingers))
    return sizes


def differences(cells, listed):
    """One line per device whose cell and sizing entries disagree, or that only one of them has."""
    out = []
    for key in sorted(cells.keys() | listed.keys()):
        name = " ".join(key)
        if key not in listed:
            out.append(f"{name}: in cells/ but in no sizing script")
        elif key not in cells:
            out.append(f"{name}: in a sizing script but in no cell")
        else:
            (cell_model, *cell_size), (sized_model, *sized_size) = cells[key], listed[key]
            if cell_model != sized_model:
                out.append(f"{name}: model {cell_model} in the cell, {sized_model} in sizing")
            for label, have, want in zip(("W", "L", "nf"), cell_size, sized_size):
                if have is None or abs(have - want) > 1e-9:
                    out.append(f"{name}: {label} {have} in the cell, {want} in sizing")
    return out


def all_cells():
    return "\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")))


@pytest.fixture(scope="module")
def listed():
    outputs = {}
    for script in SCRIPTS:
        run = subprocess.run([sys.executable, script, "--devices"], cwd=ROOT,
                             capture_output=True, text=True, timeout=60)
        assert run.returncode == 0, f"{script} --devices: {run.stderr}"
        assert run.stdout.strip(), f"{script} --devices lists nothing"
        outputs[script] = run.stdout
    return listed_sizes(outputs)


def test_every_cell_device_has_the_size_of_its_sizing_script(listed):
    cells = cell_sizes(all_cells())
    assert {cell for cell, _ in cells} == {"spicla_bias", "spicla_ota", "spicla_cmfb", "spicla_sampler", "spicla_clkgen"}
    assert differences(cells, listed) == []


def test_altered_width_is_caught(listed):
    text = all_cells()
    line = "XMA1 x1 inp sa1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 nf=2"
    assert line in text
    altered = text.replace(line, line.replace("W=10", "W=11"))
    assert differences(cell_sizes(altered), listed) == ["spicla_ota XMA1: W 11.0 in the cell, 10.0 in sizing"]


def test_dropped_fingers_are_caught(listed):
    text = all_cells()
    line = "XM41 p1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=2 nf=10"
    assert line in text
    altered = text.replace(line, line.replace(" nf=10", ""))
    assert differences(cell_sizes(altered), listed) == ["spicla_ota XM41: nf 1 in the cell, 10 in sizing"]


def test_altered_resistor_length_is_caught(listed):
    text = all_cells()
    line = "XRF iref vbn vss sky130_fd_pr__res_high_po_0p35 l=100"
    assert line in text
    altered = text.replace(line, line.replace("l=100", "l=120"))
    assert differences(cell_sizes(altered), listed) == ["spicla_bias XRF: L 120.0 in the cell, 100.0 in sizing"]


def test_renamed_instance_is_caught(listed):
    text = all_cells()
    line = "XMst3 vss ckn stp vdd sky130_fd_pr__pfet_01v8"
    assert line in text
    altered = text.replace(line, line.replace("XMst3", "XMst9"))
    assert differences(cell_sizes(altered), listed) == [
        "spicla_clkgen XMst3: in a sizing script but in no cell",
        "spicla_clkgen XMst9: in cells/ but in no sizing script",
    ]
