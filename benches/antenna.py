"""Antenna check of every drawn cell and of the macro in Magic; the LEF's antenna areas against Magic's.

Reads build/layout/CELL.gds and build/lef/spicla_sh.lef (make layout first), and the diodes on each
pin from the macro's extraction ($SIGNOFF_NETLIST); runs Magic in its own folder for each cell,
prints each cell's violations and each pin's areas, and exits non-zero when a layout is missing
or Magic fails or prints a report it cannot read.
"""

import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
import spicla_sh  # noqa: E402
from spicla import magic, netlist  # noqa: E402

CELLS = ("spicla_bias", "spicla_clkgen", "spicla_cmfb", "spicla_ota", "spicla_sampler", "spicla_sh")
TOLERANCE = 0.01


def check_cell(layout, work, cell):
    """(cell, violations, path of the LEF that Magic wrote or None): the top cell's LEF too."""
    lef = work / cell / "magic.lef" if cell == spicla_sh.CELL else None
    log = magic.run(layout / f"{cell}.gds", cell, work / cell, lef=lef)
    return cell, magic.antenna_violations(log), lef


def lef_differences(ours, theirs, diodes):
    """Pins whose gate or diffusion area differs from Magic's. Magic counts each diode's area
    as gate area as well as diffusion, so a pin's diodes are added to our gate area."""
    out = []
    for pin in sorted(ours.keys() | theirs.keys()):
        if pin not in ours or pin not in theirs:
            where = "our" if pin in ours else "Magic's"
            out.append(f"{pin}: in {where} LEF only")
            continue
        (gate, diffusion), (magic_gate, magic_diffusion) = ours[pin], theirs[pin]
        for label, have, want in (("gate", gate + diodes.get(pin, 0.0), magic_gate),
                                  ("diffusion", diffusion, magic_diffusion)):
            if abs(have - want) > TOLERANCE * max(abs(want), 1e-3):
                out.append(f"{pin}: {label} area {have:.4f} um2 here, {want:.4f} in Magic's LEF")
    return out


def main():
    layout, work = ROOT / "build" / "layout", pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "antenna"))
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda cell: check_cell(layout, work, cell), CELLS))
    for cell, violations, _ in results:
        print(f"{cell}: {len(violations)} antenna violations")
        for _, plane, ratio, limit in violations:
            print(f"  {plane}: ratio {ratio:g} over {limit:g}")
        # Magic reports only what breaks the rule: the worst ratio is known only then
        if violations:
            print(f"worst_ratio_of_limit = {max(ratio / limit for _, _, ratio, limit in violations):.4g}")
        print(f"violations = {len(violations)}")

    # the macro's LEF against the one Magic writes from the same layout
    magic_lef = next(lef for cell, _, lef in results if lef is not None)
    extracted = netlist.subckt(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), spicla_sh.CELL)
    diodes = netlist.diode_areas(extracted)
    ours = magic.lef_antenna((ROOT / "build" / "lef" / "spicla_sh.lef").read_text())
    theirs = magic.lef_antenna(magic_lef.read_text())
    signals = {pin: area for pin, area in ours.items() if pin not in spicla_sh.SUPPLIES}
    differences = lef_differences(signals, {pin: area for pin, area in theirs.items()
                                            if pin not in spicla_sh.SUPPLIES}, diodes)
    for pin, (gate, diffusion) in sorted(signals.items()):
        print(f"pin {pin}: gate {gate:.4f} um2, diffusion {diffusion:.4f} um2")
    for line in differences:
        print(f"LEF differs: {line}")
    print(f"lef_mismatches = {len(differences)}")


if __name__ == "__main__":
    main()
