"""Parameters of the real-number model: fitted from block runs, written for the model, and its runs in Icarus."""

import dataclasses
import math
import pathlib
import subprocess

import numpy as np

from spicla import shrecord
from spicla.measure import _scalar, _vector, held_error_mv

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "spicla_sh.sv", ROOT / "model" / "tb_spicla_sh.sv")
CODES = 8
SINE_SAMPLES = 1024
SINE_CYCLES = 31  # prime: every sample of the coherent record falls on its own phase
SINE_AMPLITUDE = 0.5  # V differential peak: 1.0 Vpp
AFTER_HOLD_START_US = (1.0, 2.0, 4.0)  # trajectory read after p2 rises
AFTER_CLOCK_FALL_US = 6.0  # and when the SAR may start converting
INSTANTS = tuple(f"{us:g} us after p2 rises" for us in AFTER_HOLD_START_US) + (
    f"{AFTER_CLOCK_FALL_US:g} us after clk falls",)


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
    class_ab_knee_v: float
    hold_start_ns: float
    response_delay_ns: float
    noise_v_rms: float

    def entries(self):
        """(name, value) pairs in the order that the model reads them."""
        out = [(f"gain_error_pct_code{code}", value) for code, value in enumerate(self.gain_error_pct)]
        for field in dataclasses.fields(self)[1:]:
            out.append((field.name, getattr(self, field.name)))
        return out


_ZERO = Parameters((0.0,) * CODES, *[0.0] * (len(dataclasses.fields(Parameters)) - 1))
NAMES = tuple(name for name, _ in _ZERO.entries())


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
    """Slew rate (V/us) and small-signal time constant (us) of a hold-phase step toward final.

    The slew rate is the steepest slope over any `window` of the record, so that the few-ns
    charge-sharing jump when the hold capacitor flips does not count as slewing. The time
    constant comes from a straight line through log |error| while the error falls from 2%
    to 0.3% of the step, where the class AB stage is linear but the error still above the
    record's resolution.
    """
    t, v, final, step = _step_record(t, v, final, start)
    window = _scalar(window, "window")
    if not 0 < window < t[-1] - t[0]:
        raise ValueError(f"window {window} s outside the record")
    grid = np.arange(t[0], t[-1], window / 10)
    uniform = np.interp(grid, t, v)
    slew = float(np.max(np.abs(uniform[10:] - uniform[:-10])) / window) * 1e-6
    error = (final - v) / step  # 1 at the start, 0 when settled
    tail = (error < 0.02) & (error > 0.003)
    first = np.argmax(error < 0.02)
    tail[:first] = False
    if np.count_nonzero(tail) < 3:
        raise ValueError("too few points between 2% and 0.3% of the step")
    slope, _ = np.polyfit(t[tail], np.log(error[tail]), 1)
    if slope >= 0:
        raise ValueError("the error does not decay")
    return slew, float(-1.0 / slope * 1e6)


def settling_error(t_us, step, slew_v_per_us, tau_us, class_ab_knee_v, response_delay_ns):
    """|error| of the model's hold step at t_us after p2 rises: the closed form of its law.

    The output waits response_delay_ns, then slews while (knee / tau) sinh(|e| / knee) is above
    the slew rate, and from that error e_s on follows tanh(|e| / 2 knee) = tanh(e_s / 2 knee)
    exp(-t / tau).
    """
    t_us = np.asarray(t_us, dtype=float)
    magnitude = abs(_scalar(step, "step"))
    slew, tau, knee = (_scalar(value, name) for value, name in (
        (slew_v_per_us, "slew_v_per_us"), (tau_us, "tau_us"), (class_ab_knee_v, "class_ab_knee_v")))
    if min(slew, tau, knee) <= 0:
        raise ValueError(f"slew {slew}, tau {tau} and knee {knee} must be positive")
    delay = _scalar(response_delay_ns, "response_delay_ns") * 1e-3
    slewed = min(magnitude, knee * np.arcsinh(slew * tau / knee))
    t_slewed = delay + (magnitude - slewed) / slew
    with np.errstate(over="ignore", invalid="ignore"):
        settling = 2 * knee * np.arctanh(np.tanh(slewed / (2 * knee)) * np.exp(-(t_us - t_slewed) / tau))
    return np.where(t_us < delay, magnitude,
                    np.where(t_us < t_slewed, magnitude - slew * (t_us - delay), settling))


def fit_onset(t, v, final, slew_v_per_us, tau_us, start=None):
    """Class AB knee (V) and response delay (ns) of a hold-phase step, given its slew rate and tau.

    Least squares of the model's closed form against the record, on a 10 ns grid from the
    record's start until the error first falls below 0.3% of the step: a coarse grid of knee
    (1 mV to 10 V) and delay (0 to 1 us), then a fine one around the best point.
    """
    t, v, final, step = _step_record(t, v, final, start)
    grid = np.arange(t[0], t[-1], 10e-9)
    error = np.abs(final - np.interp(grid, t, v))
    settled = np.flatnonzero(error < 0.003 * abs(step))
    if settled.size == 0 or settled[0] < 10:
        raise ValueError("the error does not fall below 0.3% of the step within the record")
    t_us = (grid[:settled[0]] - t[0]) * 1e6
    error = error[:settled[0]]

    def best(knees, delays):
        costs = [[np.mean((settling_error(t_us, step, slew_v_per_us, tau_us, knee, delay) - error) ** 2)
                  for delay in delays] for knee in knees]
        row, column = np.unravel_index(np.argmin(costs), (len(knees), len(delays)))
        return knees[row], delays[column]

    # coarse, then fine
    delays = np.arange(0.0, 1000.0 + 1e-9, 10.0)
    knee, delay = best(np.geomspace(1e-3, 10.0, 81), delays)
    if delay >= delays[-1]:
        raise ValueError("the output does not start to move within 1 us")
    knee, delay = best(np.geomspace(knee / 1.13, knee * 1.13, 21),
                       np.arange(max(delay - 10.0, 0.0), delay + 10.5, 1.0))
    return float(knee), float(delay)


def _step_record(t, v, final, start):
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
    return t, v, final, step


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


def run_model(binary, parameters_path, work, name, code, vdd, levels=None, sine=None, noise=False, seed=1,
              instants_ns=None):
    """Held samples (input, output) of the model on a level list or a coherent sine (cycles, samples).

    With instants_ns (increasing times after each clk fall) it also returns the differential
    output at those times, one row a sample.
    """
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
    if instants_ns is not None:
        instants_ns = _vector(instants_ns, "instants_ns")
        if instants_ns[0] <= 0 or np.any(np.diff(instants_ns) <= 0):
            raise ValueError(f"instants_ns must be positive and increasing: {instants_ns}")
        instants_path = work / f"{name}.instants"
        trajectory_path = work / f"{name}.trajectory"
        instants_path.write_text("".join(f"{v:.3f}\n" for v in instants_ns))
        args += [f"+instants={instants_path}", f"+trajectory={trajectory_path}"]
    proc = subprocess.run(args, capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr:
        raise RuntimeError(f"model run {name} failed: see {work / (name + '.log')}")
    table = _table(held_path, count, 2)
    if instants_ns is None:
        return table[:, 0], table[:, 1]
    return table[:, 0], table[:, 1], _table(trajectory_path, count, instants_ns.size)


def _table(path, rows, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None
    if table.shape != (rows, columns) or not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path}: {table.shape[0]} x {table.shape[1]} values, {rows} x {columns} expected")
    return table


def agreement_mv(model_held, transistor_held):
    """Largest difference between the model's and the transistors' held outputs, in mV."""
    return held_error_mv(transistor_held, model_held)


# TRAJECTORY

def model_instants_ns(hold_start_ns):
    """Times after clk falls at which the model is read: after its own p2 rises, then at 6 us."""
    hold_start_ns = _scalar(hold_start_ns, "hold_start_ns")
    if not 0 <= hold_start_ns < 1e3:
        raise ValueError(f"hold start {hold_start_ns} ns outside 0 to 1000 ns")
    return [hold_start_ns + 1e3 * us for us in AFTER_HOLD_START_US] + [1e3 * AFTER_CLOCK_FALL_US]


def transistor_trajectory(t, vout, sample, clock_fall):
    """The transistors' differential output at the trajectory times of one sample (clock_fall in s)."""
    clock_fall = _scalar(clock_fall, "clock_fall")
    times = np.array([sample.t_hold + 1e-6 * us for us in AFTER_HOLD_START_US]
                     + [clock_fall + 1e-6 * AFTER_CLOCK_FALL_US])
    if times.min() < sample.t_hold or times.max() > sample.t_end - shrecord.GUARD_S:
        raise ValueError(f"trajectory times {times} s outside the hold phase "
                         f"[{sample.t_hold:.6g}, {sample.t_end:.6g}] s")
    return shrecord.values_at(t, vout, times)


def trajectory_differences_mv(model_values, transistor_values):
    """Model less transistors at each sample (rows) and trajectory time (columns of INSTANTS), in mV."""
    tables = []
    for values, name in ((model_values, "model"), (transistor_values, "transistors")):
        table = np.asarray(values)
        if table.dtype.kind not in "iuf" or table.ndim != 2 or table.size == 0 or table.shape[1] != len(INSTANTS):
            raise ValueError(f"{name}: rows of {len(INSTANTS)} numbers expected, got {table.shape} of {table.dtype}")
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{name}: non-finite value")
        tables.append(table.astype(float))
    if tables[0].shape != tables[1].shape:
        raise ValueError(f"model has {tables[0].shape[0]} rows, transistors {tables[1].shape[0]}")
    return (tables[0] - tables[1]) * 1e3


def trajectory_mv(model_values, transistor_values):
    """Largest |model - transistors| at AFTER_CLOCK_FALL_US after clk falls, in mV."""
    return float(np.max(np.abs(trajectory_differences_mv(model_values, transistor_values)[:, -1])))
