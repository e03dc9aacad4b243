"""Start-up of the sample-and-hold: clock cycles until its held samples are valid."""

import math

import numpy as np

from spicla.measure import _scalar


def _graded(samples, t_settled, period, cycles, tol):
    """Per cycle 1 to cycles: whether its sample lies within tol of its input (a cycle without a
    sample does not), and that sample's error. Cycle k runs from t_settled + (k - 1) period to
    t_settled + k period, and the record must reach a sample in the last cycle."""
    t_settled = _scalar(t_settled, "t_settled")
    period = _scalar(period, "period")
    tol = _scalar(tol, "tol")
    if period <= 0 or tol <= 0:
        raise ValueError("period and tol must be positive")
    if isinstance(cycles, (bool, np.bool_)) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a positive whole number, got {cycles!r}")

    if samples is None:
        raise ValueError("no samples")

    good = [False] * (cycles + 1)
    taken = [False] * (cycles + 1)
    errors = [math.nan] * (cycles + 1)
    previous = -math.inf
    for sample in samples:
        t_sample = _scalar(sample.t_sample, "t_sample")
        error = _scalar(sample.held, "held") - _scalar(sample.vin, "vin")
        if t_sample <= previous:
            raise ValueError(f"samples out of order at {t_sample:.6g} s")
        previous = t_sample
        if t_sample <= t_settled:
            continue

        # the sampling instant lies inside its cycle, never on a cycle boundary
        cycle = math.ceil((t_sample - t_settled) / period)
        if cycle > cycles:
            raise ValueError(f"sample at {t_sample:.6g} s falls after cycle {cycles}")
        if taken[cycle]:
            raise ValueError(f"two samples in cycle {cycle}, at {t_sample:.6g} s")
        taken[cycle] = True
        good[cycle] = abs(error) <= tol
        errors[cycle] = error

    if not taken[cycles]:
        raise ValueError(f"no sample in the last cycle ({cycles})")
    return good, errors


def valid_after_cycles(samples, t_settled, period, cycles, tol):
    """Clock cycles from t_settled until every later held sample lies within tol of its input.

    The answer is the first cycle from which every sample is good, so a circuit whose first
    sample is already good needs 1 cycle. A cycle without a sample counts as a bad one, and a
    record whose last cycle has no good sample has no answer.
    """
    good, errors = _graded(samples, t_settled, period, cycles, tol)
    if not good[cycles]:
        raise ValueError(f"the sample of the last cycle ({cycles}) is off by {errors[cycles]:+.4g} V, "
                         f"more than {tol:g} V")
    first = cycles
    while first > 1 and good[first - 1]:
        first -= 1
    return first


def first_valid_run(samples, t_start, period, cycles, tol, run=3):
    """The first cycle after t_start that begins run consecutive good samples, or None where the
    record of cycles holds no such run. Cycles are counted as in valid_after_cycles."""
    if isinstance(run, (bool, np.bool_)) or not isinstance(run, (int, np.integer)) or run < 1:
        raise ValueError(f"run must be a positive whole number, got {run!r}")
    good, _ = _graded(samples, t_start, period, cycles, tol)
    for first in range(1, cycles - run + 2):
        if all(good[first:first + run]):
            return first
    return None
