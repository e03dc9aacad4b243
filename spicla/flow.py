"""Figures of a stock OpenROAD flow run: route and antenna counts, the block report, DRC items."""

import re

ROUTE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
ERROR = re.compile(r"^\[ERROR [A-Z]+-\d+\].*$", re.M)
BLOCKED = re.compile(r"\[ERROR PDN-0006\] (\S+) on \S+ is blocked by obstructions on [\w, ]+ for (\S+)")
UNCONNECTED = re.compile(r"\[WARNING PDN-0189\] Supply pin (\S+)/(\S+) is not connected to any net\.")


def last(pattern, log, what):
    found = pattern.findall(log)
    if not found:
        raise ValueError(f"the log has no {what}")
    return int(found[-1])


def route_violations(log):
    """Violations left after the detailed router's last pass."""
    return last(ROUTE, log, "detailed-route violation count")


def antenna_violations(log):
    """(net, pin) violations of the last antenna check in a route log."""
    return last(NETS, log, "antenna net count"), last(PINS, log, "antenna pin count")


def errors(log):
    return ERROR.findall(log)


def refused_supplies(log, instance):
    """Supply pins of instance that the power grid step found blocked or left on no net."""
    pins = {pin for pin, owner in BLOCKED.findall(log) if owner == instance}
    return pins | {pin for owner, pin in UNCONNECTED.findall(log) if owner == instance}


def block_report(text):
    """The lines that integration/check.tcl prints: {"macro": (master, orient), "supply": {pin:
    (POWER or GROUND, net or None, vias)}, "analog": {net: other instances}, "unrouted": count}.
    Raises on a missing part or a line it cannot read."""
    report = {"supply": {}, "analog": {}}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("macro", "supply", "analog", "unrouted"):
            continue
        try:
            if words[0] == "macro" and len(words) == 3:
                report["macro"] = (words[1], words[2])
            elif words[0] == "supply" and len(words) == 5 and words[2] in ("POWER", "GROUND"):
                report["supply"][words[1]] = (words[2], None if words[3] == "none" else words[3], int(words[4]))
            elif words[0] == "analog" and len(words) == 3:
                report["analog"][words[1]] = int(words[2])
            elif words[0] == "unrouted" and len(words) == 2:
                report["unrouted"] = int(words[1])
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"block report line not understood: {line}") from None
    missing = [part for part in ("macro", "unrouted") if part not in report]
    missing += [part for part in ("supply", "analog") if not report[part]]
    if missing:
        raise ValueError(f"the block report has no {', '.join(missing)}")
    return report


def unconnected_supplies(report, grid):
    """Supply pins of a block report off the grid's net for their use, or without a via of it,
    plus each use in grid that no pin has."""
    pins = report["supply"].values()
    count = sum(1 for kind, net, vias in pins if net != grid.get(kind) or vias == 0)
    return count + sum(1 for kind in grid if kind not in {kind for kind, _, _ in pins})


def drc_items(text):
    """Markers in a KLayout report database."""
    if "<report-database>" not in text or "</report-database>" not in text:
        raise ValueError("not a whole KLayout report database")
    return text.count("<item>")
