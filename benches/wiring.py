"""Wiring capacitance of the drawn macro where the differential S/H needs it balanced."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from spicla import wiring  # noqa: E402

CELL = "spicla_sh"
CLOCKS = ("clk", "p1", "p1b", "p1a", "p1ab", "p2", "p2b")


def main():
    table = wiring.capacitors(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), CELL)
    femto = 1e15
    for net in ("sump", "sumn", "outp", "outn", "xota_x1", "xota_x2", "xota_z"):
        print(f"{net}: {wiring.total(table, net) * femto:.2f} fF")

    # An output coupled to its own summing node carries no charge in sample (S1a shorts them)
    # and joins CH in hold: a gain error of -C / CH. The other side's coupling has the
    # opposite sign, so the balance is what counts.
    same = wiring.coupling(table, "outp", "sump") + wiring.coupling(table, "outn", "sumn")
    cross = wiring.coupling(table, "outp", "sumn") + wiring.coupling(table, "outn", "sump")
    print(f"outputs to summing nodes: {same * femto:.3f} fF on the same side, {cross * femto:.3f} fF across")

    # A clock edge couples charge into each summing node: only the difference is a pedestal.
    skews = {clock: abs(wiring.coupling(table, clock, "sump") - wiring.coupling(table, clock, "sumn"))
             for clock in CLOCKS}
    for clock, skew in skews.items():
        print(f"{clock} to sump less to sumn: {skew * femto:.3f} fF")

    print(f"summing_mismatch_pct = {wiring.mismatch_pct(table, 'sump', 'sumn'):.4g}")
    print(f"output_mismatch_pct = {wiring.mismatch_pct(table, 'outp', 'outn'):.4g}")
    # X and Y of the OTA: their capacitance sets the pole that bounds the positive feedback
    print(f"x_wiring_ff = {wiring.total(table, 'xota_x1') * femto:.4g}")
    print(f"y_wiring_ff = {wiring.total(table, 'xota_x2') * femto:.4g}")
    print(f"xy_mismatch_pct = {wiring.mismatch_pct(table, 'xota_x1', 'xota_x2'):.4g}")
    print(f"xy_coupling_ff = {wiring.coupling(table, 'xota_x1', 'xota_x2') * femto:.4g}")
    print(f"output_coupling_ff = {abs(same - cross) / 2 * femto:.4g}")
    print(f"clock_coupling_ff = {max(skews.values()) * femto:.4g}")


if __name__ == "__main__":
    main()
