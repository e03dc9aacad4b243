import math

import pytest

from spicla.shrecord import Sample
from spicla.startup import first_valid_run, valid_after_cycles

PERIOD = 50e-6
SETTLED = 100e-6
TOL = 9.5e-3


def record(errors, vin=0.3, before=()):
    """Samples 25 us into each cycle after SETTLED, held = vin + error; None leaves a cycle empty."""
    out = [Sample(SETTLED - 25e-6 - PERIOD * k, vin, 0.0, 0.0, vin + 0.5) for k in reversed(range(len(before)))]
    for k, error in enumerate(errors):
        if error is None:
            continue
        t = SETTLED + 25e-6 + PERIOD * k
        out.append(Sample(t, vin, t + 0.1e-6, t + 25e-6, vin + error))
    return out


def count(samples, cycles=10, tol=TOL):
    return valid_after_cycles(samples, SETTLED, PERIOD, cycles, tol)


# KNOWN ANSWERS

def test_good_from_the_first_cycle():
    assert count(record([0.001] * 10)) == 1


def test_first_good_cycle_after_bad_ones():
    assert count(record([0.3, 0.2, 0.05, 0.02] + [0.001] * 6)) == 5


def test_bad_sample_in_the_middle_restarts_the_count():
    assert count(record([0.001] * 6 + [0.012] + [0.001] * 3)) == 8


def test_samples_before_the_supply_settles_are_ignored():
    assert count(record([0.001] * 10, before=[1, 2, 3])) == 1


def test_missing_sample_counts_as_bad():
    assert count(record([0.001] * 3 + [None] + [0.001] * 6)) == 5


def test_only_the_last_cycle_good():
    assert count(record([0.1] * 9 + [0.0])) == 10


# SIGN AND TOLERANCE

@pytest.mark.parametrize("error, first", [(+0.009, 1), (-0.009, 1), (+0.010, 4), (-0.010, 4)])
def test_error_of_either_sign(error, first):
    assert count(record([0.001, 0.001, error] + [0.001] * 7)) == first


def test_inverted_output_is_bad():
    samples = record([0.001] * 10)
    samples[4] = Sample(samples[4].t_sample, 0.3, samples[4].t_hold, samples[4].t_end, -0.3)
    assert count(samples) == 6


def test_tolerance_in_volts():
    assert count(record([0.02, 0.001] + [0.001] * 8), tol=0.025) == 1


# NO ANSWER

def test_last_sample_bad_raises():
    with pytest.raises(ValueError, match="last cycle"):
        count(record([0.001] * 9 + [0.2]))


def test_last_sample_missing_raises():
    with pytest.raises(ValueError, match="no sample in the last cycle"):
        count(record([0.001] * 9 + [None]))


def test_record_shorter_than_the_cycles_raises():
    with pytest.raises(ValueError, match="no sample in the last cycle"):
        count(record([0.001] * 10), cycles=12)


def test_sample_after_the_last_cycle_raises():
    with pytest.raises(ValueError, match="after cycle"):
        count(record([0.001] * 10), cycles=8)


def test_two_samples_in_one_cycle_raise():
    samples = record([0.001] * 10)
    extra = Sample(samples[3].t_sample + 10e-6, 0.3, 0.0, 0.0, 0.3)
    with pytest.raises(ValueError, match="two samples"):
        count(samples[:4] + [extra] + samples[4:])


def test_unordered_samples_raise():
    samples = record([0.001] * 10)
    samples[2], samples[3] = samples[3], samples[2]
    with pytest.raises(ValueError, match="out of order"):
        count(samples)


@pytest.mark.parametrize("field", ["t_sample", "vin", "held"])
@pytest.mark.parametrize("value", [math.nan, math.inf, "0.3", None])
def test_garbled_sample_raises(field, value):
    samples = record([0.001] * 10)
    fields = dict(samples[5].__dict__)
    fields[field] = value
    samples[5] = Sample(**fields)
    with pytest.raises(ValueError):
        count(samples)


@pytest.mark.parametrize("samples", [None, []])
def test_no_samples_raise(samples):
    with pytest.raises(ValueError):
        count(samples)


@pytest.mark.parametrize("arguments", [
    dict(period=0.0), dict(period=-PERIOD), dict(tol=0.0), dict(tol=-TOL), dict(t_settled=math.nan),
    dict(cycles=0), dict(cycles=2.5), dict(cycles=True),
])
def test_bad_arguments_raise(arguments):
    settings = dict(t_settled=SETTLED, period=PERIOD, cycles=10, tol=TOL) | arguments
    with pytest.raises(ValueError):
        valid_after_cycles(record([0.001] * 10), **settings)


# FIRST RUN OF VALID HOLDS (restart)

def first_run(samples, cycles=10, tol=TOL, run=3):
    return first_valid_run(samples, SETTLED, PERIOD, cycles, tol, run)


def test_run_from_the_first_cycle():
    assert first_run(record([0.001] * 10)) == 1


def test_run_after_bad_cycles():
    assert first_run(record([0.3, 0.2, 0.05] + [0.001] * 7)) == 4


def test_short_run_does_not_count():
    assert first_run(record([0.3, 0.001, 0.001, 0.02] + [0.001] * 6)) == 5


def test_run_may_end_in_the_last_cycle():
    assert first_run(record([0.1] * 7 + [0.001] * 3)) == 8


def test_later_bad_sample_keeps_an_earlier_run():
    assert first_run(record([0.1, 0.001, 0.001, 0.001, 0.1] + [0.001] * 5)) == 2


@pytest.mark.parametrize("error, first", [(+0.009, 1), (-0.009, 1), (+0.010, 4), (-0.010, 4)])
def test_run_error_of_either_sign(error, first):
    assert first_run(record([0.001, 0.001, error] + [0.001] * 7)) == first


def test_missing_sample_breaks_a_run():
    assert first_run(record([0.001, None] + [0.001] * 8)) == 3


def test_no_run_in_the_record():
    assert first_run(record([0.001, 0.001, 0.1] * 3 + [0.001])) is None


def test_run_of_one():
    assert first_run(record([0.1, 0.001] + [0.1] * 8), run=1) == 2


def test_run_record_cut_short_raises():
    with pytest.raises(ValueError, match="no sample in the last cycle"):
        first_run(record([0.001] * 10), cycles=12)


@pytest.mark.parametrize("run", [0, -1, 2.0, True, None])
def test_bad_run_raises(run):
    with pytest.raises(ValueError):
        first_run(record([0.001] * 10), run=run)


def test_garbled_sample_in_a_run_raises():
    samples = record([0.001] * 10)
    samples[2] = Sample(samples[2].t_sample, math.nan, 0.0, 0.0, 0.3)
    with pytest.raises(ValueError):
        first_run(samples)
