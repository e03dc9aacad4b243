"""SKY130 corners and ngspice runs for sizing scripts and block development."""

import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "spicla.limits.toml"


def pdk_combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise RuntimeError(f"no sky130A combined models under {path}")
    return path


def corners():
    """The specification's corners, by name, as the locked limits file states them."""
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {c["name"]: c for c in data["corner"]}


def corner(name):
    table = corners()
    if name in table:
        return table[name]
    # crossings outside the locked set: PROCESS_TEMP[_VDD], e.g. ff_hot_1v62
    match = re.fullmatch(r"(tt|ss|ff|sf|fs)_(cold|hot|room)(?:_(\d)v(\d+))?", name)
    if not match:
        raise KeyError(f"unknown corner {name}")
    process, temp, volt, frac = match.groups()
    temps = {"cold": 0, "hot": 70, "room": 27}
    vdd = float(f"{volt}.{frac}") if volt else {"ss": 1.62, "ff": 1.98}.get(process, 1.8)
    res = {"ss": "high", "ff": "low"}.get(process, "nom")
    return {"name": name, "process": process, "vdd": vdd, "temp": temps[temp],
            "res": res, "cap": res}


def header(name, mismatch=False, seed=1):
    """Model lines for one corner, the same files that the sign-off decks include."""
    c = corner(name)
    lib = pdk_combined()
    res = c.get("res", "nom")
    cap = c.get("cap", "nom")
    rescap = {"nom": "typical"}.get(res, res), {"nom": "typical"}.get(cap, cap)
    cont = lib / "continuous"
    lines = [
        f"* corner {name}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{c['process']}.spice",
        f".include {cont}/parameters_res_{res}.spice",
        f".include {cont}/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {lib}/corners/{c['process']}.spice",
        f".include {lib}/corners/{c['process']}/specialized_cells.spice",
        f".include {lib}/rescap/res_{rescap[0]}__cap_{rescap[1]}.spice",
        f".include {lib}/rescap/res_{rescap[0]}__cap_{rescap[1]}__lin.spice",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def trim_sources(code, nets=("trim0", "trim1", "trim2")):
    """Static trim pins of one code, each tied to vss or to the supply."""
    bits = [(code >> bit) & 1 for bit in range(3)]
    return "".join(f"Vt{bit} {net} 0 {{{bits[bit]}*vdd}}\n" for bit, net in enumerate(nets))


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def run_deck(text, workdir, name="run", timeout=1800):
    """Run one ngspice deck in batch mode in workdir; return its log, raise on failure."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                          text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^(Error|error):", log, re.M):
        raise RuntimeError(f"ngspice failed on {deck}: see {workdir / (name + '.log')}")
    return log


def figures(log):
    """Every 'name = number' line of a log, in order, as (name, value) pairs."""
    out = []
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*", line)
        if match:
            out.append((match.group(1), float(match.group(2))))
    return out


if __name__ == "__main__":
    import sys
    print(header(sys.argv[1] if len(sys.argv) > 1 else "tt"), end="")
