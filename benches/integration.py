"""The macro in a small digital top, through the kit's stock OpenROAD flow: placed, powered, routed.

The top (tests/cases/integration) holds the macro and a 3-bit trim register shifted in from a pin.
The flow reads the macro's LEF, blackbox and GDS from build/ (make layout first), whose ports must
be the extracted macro's ($SIGNOFF_NETLIST). Prints the ports that differ, the supply pins that
the grid leaves unconnected, the route and antenna violations of the flow and of Magic on the
merged GDS, cells added on analog nets and unrouted nets; exits non-zero when the flow stops or
a report cannot be read.
"""

import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from spicla import flow, magic, netlist  # noqa: E402

CASE = ROOT / "tests" / "cases" / "integration"
DESIGN = "spicla_top"
PLATFORM = "sky130hd"
GRID = {"POWER": "VDD", "GROUND": "VSS"}  # the stock grid's nets, by the macro pin's use


def run(command, log, timeout, **options):
    """Runs command with its output in log; returns the output, or raises on a non-zero exit."""
    done = subprocess.run(command, capture_output=True, text=True, timeout=timeout, **options)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        found = flow.errors(text) or text.strip().splitlines()[-3:]
        raise RuntimeError(f"{command[0]} exited {done.returncode} (log {log}): " + " | ".join(found))
    return text


def run_flow(work, config=CASE / "config.mk"):
    """The stock flow from synthesis to the merged GDS in work; its results folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME names no OpenROAD flow")
    work.mkdir(parents=True, exist_ok=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}"], work / "flow.log", 1800)
    return work / "results" / PLATFORM / DESIGN / "base"


def port_mismatches():
    """Ports of the extracted macro missing from the LEF or the blackbox, and theirs that it lacks."""
    ports = set(netlist.ports(netlist.subckt(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "spicla_sh")))
    lef = set(magic.lef_antenna((ROOT / "build" / "lef" / "spicla_sh.lef").read_text()))
    blackbox = set(re.findall(r"wire\s+(\w+)", (ROOT / "build" / "lef" / "spicla_sh.v").read_text()))
    for name, view in (("LEF", lef), ("blackbox", blackbox)):
        for port in sorted(ports ^ view):
            print(f"port {port}: {'not in the ' + name if port in ports else 'in the ' + name + ' only'}")
    return len(ports ^ lef) + len(ports ^ blackbox)


def main():
    print(f"port_mismatches = {port_mismatches()}")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "integration")) / "flow"
    start = time.time()
    try:
        results = run_flow(work)
    except RuntimeError as error:
        # a grid that refuses the macro's supply pins stops the flow: those pins stay unconnected
        pdn = work / "logs" / PLATFORM / DESIGN / "base" / "2_4_floorplan_pdn.log"
        refused = flow.refused_supplies(pdn.read_text(), "u_sh") if pdn.is_file() else set()
        if not refused:
            raise
        print(f"flow stopped in the power grid step: {error}")
        print(f"unconnected_supply_pins = {len(refused)}")
        return
    print(f"flow finished in {time.time() - start:.0f} s")

    # THE FLOW'S OWN REPORTS
    route = (work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log").read_text()
    nets, pins = flow.antenna_violations(route)

    # THE ROUTED TOP: supply pins, analog nets, wires
    odb = {**os.environ, "ODB": str(results / "6_final.odb")}
    report = flow.block_report(run(["openroad", "-exit", "-no_init", str(ROOT / "benches" / "integration.tcl")],
                                   work / "check.log", 300, env=odb))
    for pin, (kind, net, vias) in sorted(report["supply"].items()):
        print(f"supply pin {pin} ({kind}): net {net}, {vias} met4 to met5 vias")

    # THE MERGED GDS IN MAGIC
    violations = magic.antenna_violations(magic.run(results / "6_final.gds", DESIGN, work / "antenna"))
    for cell, plane, ratio, limit in violations:
        print(f"antenna violation in {cell} on {plane}: ratio {ratio:g} over {limit:g}")

    print(f"unconnected_supply_pins = {flow.unconnected_supplies(report, GRID)}")
    print(f"route_violations = {flow.route_violations(route)}")
    print(f"antenna_violations = {nets + pins}")
    print(f"magic_antenna_violations = {len(violations)}")
    print(f"analog_net_cells = {sum(report['analog'].values())}")
    print(f"unrouted_nets = {report['unrouted']}")


if __name__ == "__main__":
    main()
