"""Plot of the function bench's record: differential input, held output and the hold phase."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from spicla import measure  # noqa: E402


def conditions(run):
    """Corner and netlists of a function run folder (spec/function/CORNER), as the run wrote them."""
    run = pathlib.Path(run)
    first = (run / "run.sp").read_text().splitlines()[0]
    match = re.match(r"\* run at \w+, ([\d.]+) V, (-?[\d.]+) C", first)
    if not match:
        raise ValueError(f"no corner line in {run / 'run.sp'}: {first}")
    # each cell's netlist opens with "* NAME" or "* NAME, extracted by Magic"
    cells = re.findall(r"^\* (\w+)(.*)\n\.subckt (\w+)", (run / "cells.spice").read_text(), re.M | re.I)
    cells = [(name, note) for name, note, subckt in cells if name.lower() == subckt.lower()]
    if "spicla_ota" not in [name for name, _ in cells]:
        raise ValueError(f"no OTA in {run / 'cells.spice'}")
    extracted = [name for name, note in cells if "extracted" in note]
    blocks = [name.removeprefix("spicla_") for name in extracted]
    names = ", ".join(block.upper() if block == "ota" else block for block in blocks)
    if "spicla_sh" in extracted:
        netlist = "whole macro extracted"
    elif extracted and len(extracted) == len(cells):
        netlist = f"extracted {names}, top level schematic"
    elif extracted:
        netlist = f"extracted {names}, other cells schematic"
    else:
        netlist = "schematic"
    return f"{run.name} ({match.group(1)} V, {match.group(2)} C), {netlist}"


def main(run, image):
    title = f"Spicla S/H, {conditions(run)}\nramp and full-scale reversals, code 5"
    record = pathlib.Path(run) / "wave.txt"
    wave = measure.read_wrdata(record, singlescale=True)
    t_us = wave.scale * 1e6
    figure, axis = plt.subplots(figsize=(7, 3.4), dpi=100)
    axis.plot(t_us, wave.values[:, 0], label="input (inp - inn)", lw=0.8)
    axis.plot(t_us, wave.values[:, 1], label="output (outp - outn)", lw=0.8)
    hold = wave.values[:, 3] > 0.5 * wave.values[:, 3].max()
    axis.fill_between(t_us, -0.6, 0.6, where=hold, color="0.9", label="hold (p2)", step="mid")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential (V)")
    axis.set_ylim(-0.6, 0.6)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    pathlib.Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image)
    print(f"wrote {image}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
