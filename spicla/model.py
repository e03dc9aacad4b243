"""Parameters of the real-number model: fitted from block runs, written for the model, and its runs in Icarus."""

import dataclasses
import math
import pathlib
import subprocess

import numpy as np

from spicla.measure import _scalar, _vector, held_error_mv

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "spicla_sh.sv", ROOT / "model" / "tb_spicla_sh.sv")
CODES = 8
SINE_SAMPLES = 1024
SINE_CYCLES = 31  # prime: every sample of the coherent record falls on its own phase
SINE_AMPLITUDE = 0.5  # V differential peak: 1.0 Vpp


# PARAMETERS

@dataclasses.dataclass(frozen=True)
class Parameters:
    gain_error_pct: tuple  # by trim code
    gain_cubic_per_v2: float
    pedestal_v: float
    pedestal_even_per_v: float
    reset_v: float
    out_cm_v: float
    slew_v_per_us: float
    tau_us: float
    hold_start_ns: float
    noise_v_rms: float

    def entries(self):
        """(name, value) pairs in the order that the model reads them."""
        out = [(f"gain_error_pct_code{code}", value) for code, value in enumerate(self.gain_error_pct)]
        for field in dataclasses.fields(self)[1:]:
            out.append((field.name, getattr(self, field.name)))
        return out


NAMES = tuple(name for name, _ in Parameters((0.0,) * CODES, *[0.0] * 9).entries())


def write_parameters(parameters, path, note):
    if len(parameters.gain_error_pct) != CODES:
        raise ValueError(f"{len(parameters.gain_error_pct)} gain errors, {CODES} codes")
    lines = [f"# {line}" for line in note.splitlines()]
    for name, value in parameters.entries():
        lines.append(f"{name} {_scalar(value, name):.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameter file as the model reads it: every name once, in order, each a finite number."""
    values = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        if len(values) == len(NAMES):
            raise ValueError(f"{path}:{number}: entry after the last parameter: {line!r}")
        expected = NAMES[len(values)]
        if len(tokens) != 2 or tokens[0] != expected:
            raise ValueError(f"{path}:{number}: {expected} expected, found {line!r}")
        try:
            value = float(tokens[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: {expected} is not a number: {tokens[1]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {expected} is {value}")
        values.append(value)
    if len(values) != len(NAMES):
        raise ValueError(f"{path}: {NAMES[len(values)]} missing")
    return Parameters(tuple(values[:CODES]), *values[CODES:])


# FITS

def fit_transfer(vin, held):
    """Held output against DC input: held = (1 + g) v + a3 v^3 + p0 + p2 v^2.

    Returns the gain error g in %, a3 (1/V^2), the pedestal p0 (V) and its even part p2 (1/V).
    """
    vin = _vector(vin, "vin", 5)
    held = _vector(held, "held", 5)
    if vin.size != held.size:
        raise ValueError(f"vin has {vin.size} points, held {held.size}")
    if np.unique(vin).size != vin.size:
        raise ValueError("vin: repeated input value")
    basis = np.column_stack([vin, vin ** 3, np.ones_like(vin), vin ** 2])
    (linear, cubic, offset, even), *_ = np.linalg.lstsq(basis, held, rcond=None)
    return {"gain_error_pct": (linear - 1.0) * 100.0, "gain_cubic_per_v2": cubic,
            "pedestal_v": offset, "pedestal_even_per_v": even}


def fit_settling(t, v, final, start=None, window=100e-9):
    """Slew rate (V/us) and linear time constant (us) of a hold-phase step toward final.

    The slew rate is the steepest slope over any `window` of the record, so that the few-ns
    charge-sharing jump when the hold capacitor flips does not count as slewing. The time
    constant comes from a straight line through log |error| while the error falls from 10%
    to 0.3% of the step, where the output is linear but still above the record's resolution.
    """
    t = _vector(t, "t", 8)
    v = _vector(v, "v", 8)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points, v {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not increasing")
    final = _scalar(final, "final")
    start = v[0] if start is None else _scalar(start, "start")
    step = final - start
    if abs(step) < 1e-3:
        raise ValueError(f"step of {step} V too small to fit")

    window = _scalar(window, "window")
    if not 0 < window < t[-1] - t[0]:
        raise ValueError(f"window {window} s outside the record")
    grid = np.arange(t[0], t[-1], window / 10)
    uniform = np.interp(grid, t, v)
    slew = float(np.max(np.abs(uniform[10:] - uniform[:-10])) / window) * 1e-6
    error = (final - v) / step  # 1 at the start, 0 when settled
    tail = (error < 0.1) & (error > 0.003)
    first = np.argmax(error < 0.1)
    tail[:first] = False
    if np.count_nonzero(tail) < 3:
        raise ValueError("too few points between 10% and 0.3% of the step")
    slope, _ = np.polyfit(t[tail], np.log(error[tail]), 1)
    if slope >= 0:
        raise ValueError("the error does not decay")
    return slew, float(-1.0 / slope * 1e6)


# MODEL RUNS IN ICARUS

def compile_model(work):
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "spicla_sh.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{proc.stdout}{proc.stderr}")
    return binary


def run_model(binary, parameters_path, work, name, code, vdd, levels=None, sine=None, noise=False, seed=1):
    """Held samples (input, output) of the model on a level list or a coherent sine (cycles, samples)."""
    work = pathlib.Path(work)
    held_path = work / f"{name}.held"
    args = ["vvp", "-n", str(binary), f"+spicla_sh_parameters={parameters_path}", f"+held={held_path}",
            f"+code={int(code)}", f"+vdd={vdd}", f"+spicla_sh_seed={int(seed)}"]
    if not noise:
        args.append("+spicla_sh_noiseless")
    if levels is not None:
        levels_path = work / f"{name}.levels"
        levels_path.write_text("".join(f"{_scalar(v, 'level'):.9g}\n" for v in levels))
        args.append(f"+levels={levels_path}")
        count = len(levels)
    else:
        cycles, count = sine
        args += [f"+sine_cycles={cycles}", f"+samples={count}", f"+amplitude={SINE_AMPLITUDE}"]
    proc = subprocess.run(args, capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr:
        raise RuntimeError(f"model run {name} failed: see {work / (name + '.log')}")
    table = np.loadtxt(held_path, ndmin=2)
    if table.shape != (count, 2) or not np.all(np.isfinite(table)):
        raise RuntimeError(f"{held_path}: {table.shape[0]} samples, {count} expected")
    return table[:, 0], table[:, 1]


def agreement_mv(model_held, transistor_held):
    """Largest difference between the model's and the transistors' held outputs, in mV."""
    return held_error_mv(transistor_held, model_held)
