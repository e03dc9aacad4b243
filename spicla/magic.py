"""Magic's antenna check on a drawn layout, and the antenna areas that its LEF writer gives."""

import os
import pathlib
import re
import subprocess

VIOLATION = re.compile(
    r"Cell: (\S+)\nAntenna violation detected at plane (\S+)\n"
    r"Effective antenna ratio ([-+.\deE]+) > limit ([-+.\deE]+)\n")
PIN = re.compile(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", re.M | re.S)
AREA = re.compile(r"^\s*(ANTENNAGATEAREA|ANTENNADIFFAREA)\s+(\S+)(?:\s+LAYER\s+\S+)?\s*;\s*$")


def magicrc():
    return pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def script(gds, cell, lef=None):
    """Batch commands: read, extract, check antennas, and write a LEF where one is asked for."""
    lines = [f"gds read {gds}", f"load {cell}", "select top cell", "extract all",
             # the report reaches the log only with debug on
             "antennacheck debug", "antennacheck"]
    if lef is not None:
        lines.append(f"lef write {lef} -hide")
    return "\n".join(lines + ["quit -noprompt", ""])


def run(gds, cell, folder, lef=None, timeout=900):
    """Runs Magic in folder on one cell of gds; returns its log. Fails on a missing file, a
    non-zero exit or a time-out."""
    gds, folder = pathlib.Path(gds).resolve(), pathlib.Path(folder)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "antenna.tcl").write_text(script(gds, cell, lef))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "antenna.tcl"],
                          cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "antenna.log").write_text(log)
    if done.returncode:
        raise RuntimeError(f"magic on {cell} exited {done.returncode} (log in {folder})")
    return log


def antenna_violations(log):
    """[(cell, plane, ratio, limit)] of the violations in a Magic log. Raises where the log does
    not show the check running to its end, or holds a violation it cannot read."""
    if "Running antenna checks." not in log or "antennacheck finished." not in log:
        raise ValueError("the log does not show Magic's antenna check run to its end")
    found = [(cell, plane, float(ratio), float(limit)) for cell, plane, ratio, limit in VIOLATION.findall(log)]
    if len(found) != log.count("Antenna violation detected"):
        raise ValueError("an antenna violation in the log could not be read")
    return found


def lef_antenna(text):
    """{pin: (gate um2, diffusion um2)} of every pin of a LEF macro, 0 where a figure is absent."""
    areas = {}
    for name, body in PIN.findall(text):
        gate = diffusion = 0.0
        for line in body.splitlines():
            if "ANTENNA" not in line:
                continue
            match = AREA.match(line)
            if not match:
                raise ValueError(f"pin {name}: antenna line not understood: {line.strip()}")
            value = float(match[2])
            if match[1] == "ANTENNAGATEAREA":
                gate += value
            else:
                diffusion += value
        areas[name] = (gate, diffusion)
    if not areas:
        raise ValueError("no PIN in the LEF")
    return areas
