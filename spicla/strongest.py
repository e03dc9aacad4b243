"""The case of strongest positive feedback in the OTA's load, built from the ff_hot corner's models.

The PPFB loop gain L = gm5 (R || r_eq) is largest with fast devices, high-resistance poly and the
largest reference current that the iref pin allows. No specification corner has ff devices with
high res and cap, so the case takes the ff_hot corner's header (as signoff writes it) and swaps its
low res and cap model files for the high ones, then sets the supply and temperature of the point
that benches/strongest.py shows strongest.
"""

import re

CORNER = "ff_hot"  # the corner whose run builds the case (its fet models are the ff ones)
IREF = "130n"  # the iref pin's specified maximum (70 to 130 nA)
# the sweep's point of largest L at code 7 over 1.62 to 1.98 V and 0 to 70 C: the highest supply
# and the coldest (weak-inversion gm5 = I/(n kT/q) rises as T falls by more than R falls with
# tc1 = +0.5e-3/K); make strongest checks it, doc/design-notes.md gives the sweep's run
VDD = 1.98
TEMP = 0

# model files of the corner's passives: ff_hot's low ones and the high ones that replace them
PASSIVES = (
    ("continuous/parameters_res_low.spice", "continuous/parameters_res_high.spice"),
    ("continuous/parameters_cap_low.spice", "continuous/parameters_cap_high.spice"),
    ("rescap/res_low__cap_low.spice", "rescap/res_high__cap_high.spice"),
    ("rescap/res_low__cap_low__lin.spice", "rescap/res_high__cap_high__lin.spice"),
)
FF_DEVICES = ("continuous/parameters_fet_ff.spice", "corners/ff.spice")


def _includes(lines, tail):
    """Indexes of the .include lines whose path ends in /tail."""
    return [k for k, line in enumerate(lines)
            if line.split()[:1] == [".include"] and line.rstrip().endswith("/" + tail)]


def high_passives(header):
    """The header with its low res and cap model files replaced by the high ones.

    Refuses a header that is not an ff corner with low passives: each low file must be included
    exactly once, and no low res or cap file may remain afterwards.
    """
    lines = header.splitlines()
    for tail in FF_DEVICES:
        if len(_includes(lines, tail)) != 1:
            raise ValueError(f"the header does not include {tail} once: not the ff corner's models")
    for low, high in PASSIVES:
        found = _includes(lines, low)
        if len(found) != 1:
            raise ValueError(f"the header includes {low} {len(found)} times, once expected")
        k = found[0]
        lines[k] = lines[k].rstrip()[:-len(low)] + high
    left = [line for line in lines if line.split()[:1] == [".include"]
            and re.search(r"res_low|cap_low", line)]
    if left:
        raise ValueError(f"low passives left in the header: {left}")
    for _, high in PASSIVES:
        if len(_includes(lines, high)) != 1:
            raise ValueError(f"{high} is not included once after the replacement")
    return "\n".join(lines) + "\n"


def at(header, vdd, temp):
    """The header with its one .temp line and its one .param vdd line set to this point."""
    lines = header.splitlines()
    temps = [k for k, line in enumerate(lines) if re.fullmatch(r"\.temp\s+\S+\s*", line)]
    supplies = [k for k, line in enumerate(lines) if re.fullmatch(r"\.param\s+vdd\s*=\s*\S+\s*", line)]
    if len(temps) != 1 or len(supplies) != 1:
        raise ValueError(f"the header has {len(temps)} .temp and {len(supplies)} .param vdd lines, "
                         "one of each expected")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def mismatched(header):
    """True for a mismatch sample's header (MC_MM_SWITCH=1), False for a nominal one (0); refuses
    a header that does not set the switch exactly once."""
    switches = re.findall(r"^\.param MC_MM_SWITCH=(\S+)\s*$", header, re.M)
    if switches not in (["0"], ["1"]):
        raise ValueError(f"the header sets MC_MM_SWITCH to {switches}, once to 0 or 1 expected")
    return switches == ["1"]


def header(corner_header, vdd=VDD, temp=TEMP):
    """The strongest case's header: ff devices, high res and cap, at vdd and temp."""
    return at(high_passives(corner_header), vdd, temp)
