"""Input-referred noise of the S/H: .noise in the sampling and in the hold configuration."""

import dataclasses
import math
import pathlib
import re

import numpy as np

from spicla import kit
from spicla.measure import _vector, read_wrdata

BLOCKS = {"xbias": "spicla_bias", "xclk": "spicla_clkgen", "xsh": "spicla_sampler", "xota": "spicla_ota",
          "xcm": "spicla_cmfb"}
NOMINAL_CODE = 5
CH = 2e-12  # hold capacitor per side, as drawn
SAMPLINGS = 2  # p1a opening, one on each side; closing S2 in hold samples nothing
SAMPLE_RATE = 20e3
BOLTZMANN = 1.380649e-23
PHASES = ("hold", "sampling")

# Offset and slow noise stored on CH in reset are taken off again in hold, at most one period
# (50 us) later, which removes the noise below about 3 kHz; the band starts lower to keep margin.
F_LOW = 1e3
F_HIGH = 1e9
POINTS_PER_DECADE = 20
TAIL_LIMIT = 0.01  # noise power above the band, extrapolated from its last decade, per power in the band
INTEGRAL_AGREEMENT = 0.02  # own integral against ngspice's onoise_total
GAIN_RANGE = (0.9, 1.1)  # signal gain of either phase at the band's lower edge
OUT_DIFF_LIMIT = 0.01  # V, operating point at mid-scale
OUT_CM_LIMIT = 0.1  # V from vcm

# ngspice's integrated noise vectors (noise2): a device's total is onoise_total, then "." or "_",
# then the device; its sources add ".id", ".1overf" (MOS) or "_thermal", "_1overf" (R)
TOTAL = "onoise_total"
POLY_ELEMENTS = ("rbody", "rhead")  # the kit's res_high_po is these two R elements


class NoiseError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Phase:
    gain: float  # |signal gain| at the band's lower edge: held voltage to output, or input to held voltage
    f3db_hz: float  # first -3 dB of that gain: the closed-loop bandwidth in hold
    out_vrms: float  # over the band: v(outp,outn) in hold, the voltage across CHp less CHn in sampling
    tail_share: float  # power above the band, per out power: the integral has converged
    share_above_10x_f3db: float  # of out power
    share_below_fs: float  # of out power below the sample rate, which offset cancellation partly removes
    resistor_share: float  # of out power, res_high_po devices
    resistor_shares: dict  # of out power, by drawn resistor ('ota x1-z': its segments together)
    block_shares: dict  # of out power, by block (ota, bias, sampler, cmfb, clkgen)
    contributors: tuple  # (device, description, share) largest first


@dataclasses.dataclass(frozen=True)
class NoiseEstimate:
    code: int
    temp_c: float  # as ngspice ran both phases
    band_hz: tuple  # integration band of both phases
    hold: Phase
    sampling: Phase
    hold_in_vrms: float  # hold-phase noise referred to the input
    sampling_in_vrms: float  # noise frozen on CH when p1a opens, referred to the input
    total_vrms: float  # input-referred, the two phases added in power


# DENSITY INTEGRALS


def _band(freq, density):
    freq = _vector(freq, "freq", 2)
    density = _vector(density, "density", 2)
    if freq.size != density.size:
        raise ValueError(f"freq has {freq.size} points, density {density.size}")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and increasing")
    if np.any(density < 0):
        raise ValueError("negative noise density")
    return freq, density


def _segments(freq, power):
    """Power in each interval, the density a power law between points (exact for 1/f and f^-2)."""
    f1, f2 = freq[:-1], freq[1:]
    s1, s2 = power[:-1], power[1:]
    out = (s1 + s2) / 2 * (f2 - f1)  # where a point is zero
    both = (s1 > 0) & (s2 > 0)
    f1, s1, ratio = f1[both], s1[both], np.log(f2[both] / f1[both])
    grown = np.log(s2[both] / s1) / ratio + 1  # exponent of the power law, plus one
    flat = np.abs(grown) < 1e-9  # 1/f: a logarithm
    out[both] = np.where(flat, s1 * f1 * ratio,
                         s1 * f1 / np.where(flat, 1.0, grown) * np.expm1(grown * ratio))
    return out


def integrate(freq, density, f_low=None, f_high=None):
    """RMS of a noise density (per root hertz) over [f_low, f_high], the analysis points by default."""
    freq, density = _band(freq, density)
    f_low = freq[0] if f_low is None else float(f_low)
    f_high = freq[-1] if f_high is None else float(f_high)
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise ValueError(f"band [{f_low:g}, {f_high:g}] outside the analysis [{freq[0]:g}, {freq[-1]:g}]")
    grid = np.unique(np.concatenate((freq[(freq > f_low) & (freq < f_high)], [f_low, f_high])))
    # power-law interpolation to the band edges
    logs = np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300)))
    power = np.exp(2 * logs)
    power[power < 1e-290] = 0.0
    return float(math.sqrt(np.sum(_segments(grid, power))))


def share_above(freq, density, f):
    """Share of the noise power of the whole analysis that lies above f."""
    freq, density = _band(freq, density)
    total = integrate(freq, density) ** 2
    if total <= 0:
        raise ValueError("no noise in the analysis")
    if f <= freq[0]:
        return 1.0
    if f >= freq[-1]:
        return 0.0
    return integrate(freq, density, f_low=f) ** 2 / total


def tail_share(freq, density):
    """Noise power above the analysis, per power within it, from the power law of its last decade.

    A power falling no faster than 1/f has no finite tail, which is returned as infinity.
    """
    freq, density = _band(freq, density)
    if freq[-1] / freq[0] < 10:
        raise ValueError("the analysis spans less than a decade")
    first = np.searchsorted(freq, freq[-1] / 10, side="right") - 1
    if density[first] <= 0 or density[-1] <= 0:
        raise ValueError("zero noise density at the end of the analysis")
    exponent = 2 * math.log(density[-1] / density[first]) / math.log(freq[-1] / freq[first])
    if exponent >= -1:
        return math.inf
    tail = density[-1] ** 2 * freq[-1] / (-exponent - 1)
    return tail / integrate(freq, density) ** 2


def sampled_ktc(temp_c, ch=CH, samplings=SAMPLINGS):
    """RMS of the kT/C noise of `samplings` independent samplings on capacitors of ch.

    The estimate does not add it: the sampling .noise holds it, with the OTA's share. It is printed
    beside that run for comparison.
    """
    kelvin = float(temp_c) + 273.15
    if kelvin <= 0 or ch <= 0 or samplings < 1:
        raise ValueError(f"kT/C needs a positive temperature and capacitance ({temp_c} C, {ch} F)")
    return math.sqrt(samplings * BOLTZMANN * kelvin / ch)


def corner_frequency(freq, gain):
    """First frequency where |gain| falls below its first point's over root two (log interpolated)."""
    freq = _vector(freq, "freq", 2)
    magnitude = np.abs(np.asarray(gain))
    if magnitude.shape != freq.shape or not np.all(np.isfinite(magnitude)):
        raise ValueError("gain: not a finite vector as long as freq")
    if magnitude[0] <= 0:
        raise ValueError("gain: zero at the first point")
    edge = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < edge)
    if below.size == 0 or below[0] == 0:
        raise ValueError("gain never falls by 3 dB in the swept range")
    k = below[0] - 1
    fraction = (math.log(magnitude[k]) - math.log(edge)) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    return float(math.exp(math.log(freq[k]) + fraction * math.log(freq[k + 1] / freq[k])))


# NGSPICE OUTPUT


def read_raw(path):
    """An ngspice ASCII raw file of real vectors: {name: array}, names without v( )."""
    path = pathlib.Path(path)
    lines = path.read_text().splitlines()
    fields = {}
    for number, line in enumerate(lines):
        if line.strip() in ("Variables:", "Values:"):
            fields[line.strip()] = number
        elif ":" in line and "Variables:" not in fields:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start, values = fields["Variables:"], fields["Values:"]
    except (KeyError, ValueError):
        raise ValueError(f"{path}: not an ngspice raw file") from None
    if fields.get("Flags") != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, real vectors expected")
    if count < 1 or points < 1 or values != start + count + 1:
        raise ValueError(f"{path}: {values - start - 1} variable lines for {count} variables")
    names = []
    for k, line in enumerate(lines[start + 1:values]):
        parts = line.split()
        if len(parts) < 2 or parts[0] != str(k):
            raise ValueError(f"{path}:{start + k + 2}: garbled variable line")
        names.append(re.sub(r"^v\((.*)\)$", r"\1", parts[1]))
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a variable is listed twice")
    tokens = " ".join(lines[values + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    table = np.empty((points, count))
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise ValueError(f"{path}: point {point} is numbered {row[0]!r}")
        try:
            table[point] = [float(token) for token in row[1:]]
        except ValueError:
            raise ValueError(f"{path}: point {point} has a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return {name: table[:, k] for k, name in enumerate(names)}


def device_totals(vectors, tolerance=1e-3):
    """Integrated output noise of each device from ngspice's noise2 vectors, in V rms.

    A name is a device when no shorter name is it less a source suffix. The devices' powers must
    add up to onoise_total, or the names were misread.
    """
    if TOTAL not in vectors:
        raise ValueError(f"no {TOTAL} among the noise vectors")
    total = float(np.asarray(vectors[TOTAL]).ravel()[0])
    if not math.isfinite(total) or total <= 0:
        raise ValueError(f"{TOTAL} = {total}")
    parts = {}
    for name, value in vectors.items():
        if name.startswith(TOTAL) and len(name) > len(TOTAL):
            if name[len(TOTAL)] not in "._":
                raise ValueError(f"unexpected noise vector {name}")
            parts[name[len(TOTAL) + 1:]] = float(np.asarray(value).ravel()[0])
    devices = {name: value for name, value in parts.items()
               if not any(name[len(other)] in "._" for other in parts
                          if len(other) < len(name) and name.startswith(other))}
    if not devices:
        raise ValueError("no device noise vectors")
    power = sum(value ** 2 for value in devices.values())
    if abs(power - total ** 2) > tolerance * total ** 2:
        raise ValueError(f"device powers add up to {power:.4g} V^2, {TOTAL}^2 is {total ** 2:.4g} V^2")
    return devices


def is_poly_resistor(device):
    """A res_high_po body or head, by the kit's element names (r.<path>.rbody)."""
    return device.startswith("r.") and device.rsplit(".", 1)[-1] in POLY_ELEMENTS


def shares(devices):
    """Share of the total noise power of each device, largest first (ties by name)."""
    power = {name: value ** 2 for name, value in devices.items()}
    total = sum(power.values())
    if total <= 0:
        raise ValueError("no noise power")
    return sorted(((name, value / total) for name, value in power.items()), key=lambda item: (-item[1], item[0]))


def resistor_share(devices):
    return sum(share for name, share in shares(devices) if is_poly_resistor(name))


def block_of(device):
    """The S/H block a device path lies in (m.xota.x16.m... -> ota)."""
    parts = device.split(".")
    if len(parts) < 3 or parts[1] not in BLOCKS:
        raise ValueError(f"{device}: not inside one of the S/H blocks")
    return BLOCKS[parts[1]]


def block_shares(devices):
    out = {}
    for name, share in shares(devices):
        block = block_of(name)
        out[block] = out.get(block, 0.0) + share
    return out


def _code(line):
    """A netlist line without its inline comment."""
    return re.split(r"\s\$", line, maxsplit=1)[0]


def _element_lines(cells):
    """(subcircuit, first token, tokens) of every element line inside a subcircuit."""
    current = None
    for line in cells.splitlines():
        tokens = _code(line).split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            current = tokens[1].lower()
        elif head == ".ends":
            current = None
        elif current:
            yield current, head, tokens


def instances(cells):
    """{(subcircuit, instance): 'model node node ...'} of every X line inside a subcircuit."""
    out = {}
    for current, head, tokens in _element_lines(cells):
        if head.startswith("x"):
            plain = [token for token in tokens[1:] if "=" not in token]
            if len(plain) >= 2:
                model = plain[-1].replace("sky130_fd_pr__", "")
                out[(current, head)] = " ".join([model] + plain[:-1])
    return out


def resistor_ends(cells):
    """{(subcircuit, instance): 'node-node'}: res_high_po segments joined into the resistors drawn.

    Segments that share a node no other device touches (capacitors aside) are one resistor, named
    by its two outer nodes; a schematic resistor is a segment of its own.
    """
    segments = {}
    touched = {}
    for current, head, tokens in _element_lines(cells):
        if head[0] in "*+.c":
            continue
        plain = [token.lower() for token in tokens[1:] if "=" not in token]
        if head.startswith("x") and plain and "res_high_po" in plain[-1]:
            segments[(current, head)] = plain[:2]
        for node in plain[:-1] if head.startswith("x") else plain[:2]:
            touched[(current, node)] = touched.get((current, node), 0) + 1

    parent = {key: key for key in segments}

    def root(key):
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    by_node = {}
    for key, nodes in segments.items():
        for node in nodes:
            by_node.setdefault((key[0], node), set()).add(key)

    def inner(cell, node):
        return len(by_node[(cell, node)]) == 2 and touched[(cell, node)] == 2

    for (cell, node), keys in by_node.items():
        if inner(cell, node):
            first, second = sorted(keys)
            parent[root(first)] = root(second)
    ends = {}
    for key, nodes in segments.items():
        ends.setdefault(root(key), []).extend(node for node in nodes if not inner(key[0], node))
    return {key: "-".join(sorted(ends.get(root(key), ["?"]))) for key in segments}


def resistor_shares(devices, ends):
    """Share of the noise power of each drawn res_high_po resistor, named 'block a-b'."""
    out = {}
    for name, share in shares(devices):
        if is_poly_resistor(name):
            parts = name.split(".")
            block = block_of(name)
            label = f"{block} {ends.get((block, parts[2]), parts[2])}"
            out[label] = out.get(label, 0.0) + share
    return dict(sorted(out.items(), key=lambda item: (-item[1], item[0])))


def describe(device, table):
    """The netlist line behind a device path: its model and nodes."""
    parts = device.split(".")
    if len(parts) < 3:
        return ""
    return table.get((BLOCKS.get(parts[1], ""), parts[2]), "")


def analysis_temperature(log):
    """The one temperature ngspice ran every analysis at, in C."""
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)}
    if len(temps) != 1:
        raise ValueError(f"analysis temperatures in the log: {sorted(temps) or 'none'}")
    return temps.pop()


def check_solver(log):
    solvers = set(re.findall(r"Using (.+?) as Direct Linear Solver", log))
    if not solvers or any("SPARSE" not in solver for solver in solvers):
        raise ValueError(f"solvers in the log: {sorted(solvers) or 'none'}; .noise needs Sparse, not KLU")


def op_point(log):
    values = {}
    for name in ("out_diff_v", "out_cm_err_v", "sum_diff_v", "sum_cm_err_v"):
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
        if len(found) != 1:
            raise ValueError(f"{name}: printed {len(found)} times in the log")
        values[name] = float(found[0])
    if abs(values["out_diff_v"]) > OUT_DIFF_LIMIT or abs(values["out_cm_err_v"]) > OUT_CM_LIMIT:
        raise ValueError(f"operating point not at mid-scale: {values}")
    return values


# DECKS


def _common(code, clock):
    return f"""
Vdd vdd 0 {{vdd}}
Iref vdd iref 100n
{kit.trim_sources(code, ("t0", "t1", "t2"))}Vck clk 0 dc {clock}
Vcm vcm 0 {{vdd/2}}
"""


def _blocks(sampler_outp, sampler_outn):
    return f"""Xbias vdd 0 iref vbn vbp vbcm spicla_bias
Xclk vdd 0 clk p1 p1b p1a p1ab p2 p2b spicla_clkgen
Xsh vdd 0 inp inn sump sumn {sampler_outp} {sampler_outn} p1 p1b p1a p1ab p2 p2b spicla_sampler
Xota vdd 0 sumn sump outp outn vbn vbp cmfb vcm t0 t1 t2 spicla_ota
Xcm vdd 0 outp outn vcm vbcm cmfb p1 p1b p2 p2b spicla_cmfb
Clp outp 0 5p
Cln outn 0 5p
"""


# Noiseless resistor. 100 MOhm on cmfb keeps the simulator's leakage from moving the common mode,
# which the differential output does not see.
CMFB_PATH = """Ecm ecm 0 vol='(V(outp) + V(outn))/2 - V(vcm) + V(vbcm)'
Rcm ecm cmfb 1e8 noisy=0
"""


# The clock is held low: hold (p2), S2 flips CH to the outputs, S1 and S1a are open. The
# differential AC source sits in series with each flip path (sampler output pin to OTA output),
# which is a change of the voltage held on CH: its gain is the S/H's signal gain.
def hold_circuit(code):
    return _common(code, 0) + """* source impedance of the driver: its noise is not the macro's
Rip vcm inp 1k noisy=0
Rin vcm inn 1k noisy=0
""" + _blocks("fbp", "fbn") + """
* HELD-VOLTAGE SOURCE
Vfp fbp outp dc 0 ac 0.5
Vfn fbn outn dc 0 ac -0.5

* DC PATHS FOR THE OPERATING POINT
* Noiseless resistors. 10 GOhm on the summing nodes carries 1/(2 w R CH) = 0.4% of CH's current
* at 1 kHz.
Esp esp 0 vol='V(vcm) + (V(outp) - V(outn))/2'
Esn esn 0 vol='V(vcm) - (V(outp) - V(outn))/2'
Rsp esp sump 1e10 noisy=0
Rsn esn sumn 1e10 noisy=0
""" + CMFB_PATH


# The clock is held high: sampling (p1 and p1a), S1 drives each CH's left plate from the input,
# S1a closes the OTA in unity gain on its right plate, S2 is open. Noise output is the voltage
# across CHp less that across CHn, which p1a freezes. The probes reach into the sampler for the
# left plates (lp, ln), which are named nets of the drawn sampler too.
def sampling_circuit(code):
    return _common(code, "{vdd}") + """* source impedance of the driver: its noise is not the macro's
Vip drivep vcm dc 0 ac 0.5
Vin driven vcm dc 0 ac -0.5
Rip drivep inp 1k noisy=0
Rin driven inn 1k noisy=0
""" + _blocks("outp", "outn") + """
* HELD-VOLTAGE PROBES
Ehp heldp 0 xsh.lp sump 1
Ehn heldn 0 xsh.ln sumn 1

* DC PATH FOR THE OPERATING POINT
""" + CMFB_PATH


OUTPUTS = {"hold": ("outp", "outn", "vfp"), "sampling": ("heldp", "heldn", "vip")}


def control(phase):
    positive, negative, source = OUTPUTS[phase]
    sweep = f"dec {POINTS_PER_DECADE} {F_LOW:g} {F_HIGH:g}"
    return f""".option sparse
.control
set wr_singlescale
set filetype=ascii
op
let out_diff_v = v(outp) - v(outn)
let out_cm_err_v = (v(outp) + v(outn))/2 - v(vcm)
let sum_diff_v = v(sump) - v(sumn)
let sum_cm_err_v = (v(sump) + v(sumn))/2 - v(vcm)
echo "out_diff_v = $&out_diff_v"
echo "out_cm_err_v = $&out_cm_err_v"
echo "sum_diff_v = $&sum_diff_v"
echo "sum_cm_err_v = $&sum_cm_err_v"
ac {sweep}
let gain = v({positive}) - v({negative})
wrdata gain.txt gain
noise v({positive},{negative}) {source} {sweep} 1
setplot noise1
wrdata density.txt onoise_spectrum
setplot noise2
write totals.raw
.endc
.end
"""


def deck(header, leaves, code, phase):
    circuit = {"hold": hold_circuit, "sampling": sampling_circuit}[phase]
    return f"* noise, {phase}, code {code}\n{header}{leaves}{circuit(code)}{control(phase)}"


# ESTIMATE


def estimate(header, leaves, work, code=NOMINAL_CODE):
    """Run the hold and the sampling .noise of the whole S/H under work and return the estimate.

    header: the corner's model lines with .temp and .param vdd; leaves: the netlists of the five
    leaf cells (extracted where drawn). Each phase runs in its own folder (work/hold, work/sampling).
    """
    if code not in range(8):
        raise ValueError(f"not a trim code: {code!r}")
    work = pathlib.Path(work)
    for phase in PHASES:
        kit.run_deck(deck(header, leaves, code, phase), work / phase)
    return read_runs(work, code, leaves)


def read_runs(work, code, cells):
    """The estimate from the two finished runs under work; cells: the leaves' netlists."""
    work = pathlib.Path(work)
    conditions = {}
    phases = {}
    for phase in PHASES:
        conditions[phase], phases[phase] = read_phase(work / phase, cells)
    if conditions["hold"] != conditions["sampling"]:
        raise NoiseError(f"phases ran at other temperatures or bands: {conditions}")
    temp_c, band = conditions["hold"]
    hold, sampling = phases["hold"], phases["sampling"]
    hold_in, sampling_in, total = input_referred(hold.out_vrms, hold.gain, sampling.out_vrms, sampling.gain)
    return NoiseEstimate(code=code, temp_c=temp_c, band_hz=band, hold=hold,
                         sampling=sampling, hold_in_vrms=hold_in, sampling_in_vrms=sampling_in,
                         total_vrms=total)


def input_referred(hold_out, hold_gain, sampling_out, sampling_gain):
    """(hold, sampling, total) rms at the input; the phases are independent and add in power.

    A held sample is the input times the sampling gain times the hold gain. The noise frozen on CH
    reaches the output through the hold gain as the signal does, so it is divided by the sampling
    gain alone, the hold-phase noise by both.
    """
    values = (hold_out, hold_gain, sampling_out, sampling_gain)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"not finite numbers: {values}")
    if hold_out < 0 or sampling_out < 0 or hold_gain <= 0 or sampling_gain <= 0:
        raise ValueError(f"negative noise or gain not positive: {values}")
    hold_in = hold_out / (hold_gain * sampling_gain)
    sampling_in = sampling_out / sampling_gain
    return hold_in, sampling_in, math.hypot(hold_in, sampling_in)


def read_phase(folder, cells):
    """((temperature, band), Phase) of one finished .noise run in folder (run.log and its output files)."""
    folder = pathlib.Path(folder)
    try:
        log = (folder / "run.log").read_text()
        check_solver(log)
        op_point(log)
        temp_c = analysis_temperature(log)
        freq, (gain,) = _read_ac(folder / "gain.txt")
        density = read_wrdata(folder / "density.txt", singlescale=True)
        devices = device_totals(read_raw(folder / "totals.raw"))
        if density.values.shape[1] != 1:
            raise ValueError(f"density.txt: {density.values.shape[1]} columns, one expected")
        if density.scale.shape != freq.shape or np.any(density.scale != freq):
            raise ValueError(".noise and .ac frequencies differ")
        onoise = density.values[:, 0]
        out = integrate(freq, onoise)
        f3db = corner_frequency(freq, gain)
        tail = tail_share(freq, onoise)
    except (OSError, ValueError) as error:
        raise NoiseError(f"noise run in {folder}: {error}") from error

    reported = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(out / reported - 1) > INTEGRAL_AGREEMENT:
        raise NoiseError(f"{folder}: integral {out:.4g} V against ngspice's {reported:.4g} V")
    if tail > TAIL_LIMIT:
        raise NoiseError(f"{folder}: noise not converged by {freq[-1]:g} Hz: "
                         f"{100 * tail:.3g} % of the band's power lies above it")
    bench = [name for name in devices if len(name.split(".")) < 3 or name.split(".")[1] not in BLOCKS]
    if bench:
        raise NoiseError(f"{folder}: bench elements make noise: {bench}")
    resistors = resistor_share(devices)
    if resistors <= 0:
        raise NoiseError(f"{folder}: res_high_po devices make no noise: the kit's resistor model is silent")
    magnitude = float(np.abs(gain[0]))
    if not GAIN_RANGE[0] <= magnitude <= GAIN_RANGE[1]:
        raise NoiseError(f"{folder}: signal gain {magnitude:.4g} at {freq[0]:g} Hz, outside {GAIN_RANGE}")

    table = instances(cells)
    return (temp_c, (float(freq[0]), float(freq[-1]))), Phase(
        gain=magnitude,
        f3db_hz=f3db,
        out_vrms=out,
        tail_share=tail,
        share_above_10x_f3db=share_above(freq, onoise, 10 * f3db),
        share_below_fs=1 - share_above(freq, onoise, SAMPLE_RATE),
        resistor_share=resistors,
        resistor_shares=resistor_shares(devices, resistor_ends(cells)),
        block_shares=block_shares(devices),
        contributors=tuple((name, describe(name, table), share) for name, share in shares(devices)[:8]),
    )


def _read_ac(path):
    wave = read_wrdata(path, singlescale=True)
    if wave.values.shape[1] != 2:
        raise ValueError(f"{path}: {wave.values.shape[1]} columns, a complex vector expected")
    return wave.scale, [wave.values[:, 0] + 1j * wave.values[:, 1]]
