import dataclasses
import math
import pathlib
import shutil

import numpy as np
import pytest

from spicla import model

CASES = pathlib.Path(__file__).parent / "cases"
RAMP_LEVELS = [0.0] * 4 + [round(-0.5 + k / 15, 6) for k in range(16)] + [-0.5, 0.5, -0.5]

KNOWN = model.Parameters(
    gain_error_pct=(-0.30, -0.20, -0.10, -0.05, 0.02, 0.10, 0.20, 0.30),
    gain_cubic_per_v2=0.004,
    pedestal_v=-0.0007,
    pedestal_even_per_v=0.002,
    reset_v=0.001,
    out_cm_v=-0.003,
    slew_v_per_us=0.5,
    tau_us=0.6,
    hold_start_ns=80.0,
    noise_v_rms=150e-6,
)


def equation(parameters, code, v):
    v = np.asarray(v)
    return ((1 + parameters.gain_error_pct[code] / 100) * v + parameters.gain_cubic_per_v2 * v ** 3
            + parameters.pedestal_v + parameters.pedestal_even_per_v * v ** 2)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return model.compile_model(tmp_path_factory.mktemp("icarus"))


def written(tmp_path, parameters=KNOWN):
    path = tmp_path / "spicla_sh.params"
    model.write_parameters(parameters, path, "test parameters")
    return path


# FITS

def test_transfer_known_answer():
    v = np.linspace(-0.5, 0.5, 9)
    held = (1 - 0.0012) * v + 0.003 * v ** 3 + 0.0004 - 0.002 * v ** 2
    fit = model.fit_transfer(v, held)
    assert fit["gain_error_pct"] == pytest.approx(-0.12, abs=1e-9)
    assert fit["gain_cubic_per_v2"] == pytest.approx(0.003, abs=1e-9)
    assert fit["pedestal_v"] == pytest.approx(0.0004, abs=1e-12)
    assert fit["pedestal_even_per_v"] == pytest.approx(-0.002, abs=1e-9)


def test_transfer_order_of_points_does_not_matter():
    v = np.linspace(-0.5, 0.5, 9)
    held = 1.001 * v + 0.0002
    forward = model.fit_transfer(v, held)
    backward = model.fit_transfer(v[::-1], held[::-1])
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("vin, held", [
    ([0.0, 0.1, 0.2, 0.3], [0.0, 0.1, 0.2, 0.3]),  # too few for four terms
    ([0.0, 0.1, 0.1, 0.2, 0.3], [0.0, 0.1, 0.1, 0.2, 0.3]),  # repeated input
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 0.1, math.nan, 0.3, 0.4]),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 0.1, 0.2, 0.3]),
    (["a", "b", "c", "d", "e"], [0.0, 0.1, 0.2, 0.3, 0.4]),
])
def test_transfer_garbled(vin, held):
    with pytest.raises(ValueError):
        model.fit_transfer(vin, held)


def slew_then_settle(slew_v_per_us, tau_us, step, points=4000, stop_us=20.0):
    """Closed form of the model's large-signal step: slew until the error is slew x tau."""
    t = np.linspace(0.0, stop_us, points)
    band = slew_v_per_us * tau_us
    t_slew = max(abs(step) - band, 0.0) / slew_v_per_us
    error = np.where(t < t_slew, abs(step) - slew_v_per_us * t,
                     min(abs(step), band) * np.exp(-(t - t_slew) / tau_us))
    return t * 1e-6, math.copysign(1.0, step) * (abs(step) - error)


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_settling_known_answer_both_polarities(step):
    t, v = slew_then_settle(0.4, 0.6, step)
    slew, tau = model.fit_settling(t, v, final=step)
    assert slew == pytest.approx(0.4, rel=0.02)
    assert tau == pytest.approx(0.6, rel=0.02)


def test_settling_slower_record_gives_longer_tau():
    fast = model.fit_settling(*slew_then_settle(0.4, 0.3, 0.5), final=0.5)
    slow = model.fit_settling(*slew_then_settle(0.4, 0.9, 0.5), final=0.5)
    assert slow[1] == pytest.approx(3 * fast[1], rel=0.03)


@pytest.mark.parametrize("case", ["flat", "backwards", "growing"])
def test_settling_garbled(case):
    t, v = slew_then_settle(0.4, 0.6, 0.5)
    with pytest.raises(ValueError):
        if case == "flat":
            model.fit_settling(t, np.zeros_like(t), final=0.0)
        elif case == "backwards":
            model.fit_settling(t[::-1], v, final=0.5)
        else:
            model.fit_settling(t, 0.5 - 0.001 * np.exp(t * 1e6), final=0.5, start=0.0)


def test_agreement_known_answer():
    assert model.agreement_mv([0.1, 0.2, -0.3], [0.1002, 0.1995, -0.3]) == pytest.approx(0.5)
    assert model.agreement_mv([0.1995, 0.1], [0.2, 0.1002]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        model.agreement_mv([0.1, 0.2], [0.1])


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    assert model.read_parameters(written(tmp_path)) == KNOWN


def garble(path, how):
    lines = path.read_text().splitlines()
    body = [k for k, line in enumerate(lines) if not line.startswith("#")]
    if how == "missing":
        del lines[body[9]]
    elif how == "swapped":
        lines[body[8]], lines[body[9]] = lines[body[9]], lines[body[8]]
    elif how == "extra":
        lines.append("tau_us 0.5")
    elif how == "nan":
        lines[body[12]] = "slew_v_per_us nan"
    elif how == "word":
        lines[body[13]] = "tau_us fast"
    elif how == "truncated":
        lines = lines[:body[5]]
    elif how == "unit":
        lines[body[0]] = "gain_error_pct_code0 -0.3 %"
    path.write_text("\n".join(lines) + "\n")


GARBLED = ["missing", "swapped", "extra", "nan", "word", "truncated", "unit"]


@pytest.mark.parametrize("how", GARBLED)
def test_parameter_file_garbled_fails_to_read(tmp_path, how):
    path = written(tmp_path)
    garble(path, how)
    with pytest.raises(ValueError):
        model.read_parameters(path)


def test_parameter_file_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.read_parameters(tmp_path / "none.params")


# MODEL IN ICARUS

def test_model_follows_its_equation(binary, tmp_path):
    levels = [0.0, -0.5, -0.2, 0.1, 0.35, 0.5]
    for code in (0, 5):
        vin, held = model.run_model(binary, written(tmp_path), tmp_path, f"eq{code}", code, 1.8, levels=levels)
        assert vin == pytest.approx(levels, abs=1e-9)
        assert held == pytest.approx(equation(KNOWN, code, levels), abs=1e-6)


def test_model_slews_into_a_short_hold(binary, tmp_path):
    # 0.05 V/us cannot cover 0.5 V in a 25 us hold: the held value falls short
    slow = dataclasses.replace(KNOWN, slew_v_per_us=0.01, tau_us=0.5)
    _, held = model.run_model(binary, written(tmp_path, slow), tmp_path, "slow", 4, 1.8, levels=[0.0, 0.5])
    assert 0.2 < held[1] < 0.3


@pytest.mark.parametrize("how", GARBLED)
def test_model_refuses_a_garbled_file(binary, tmp_path, how):
    path = written(tmp_path)
    garble(path, how)
    with pytest.raises(RuntimeError):
        model.run_model(binary, path, tmp_path, "garbled", 5, 1.8, levels=[0.0, 0.2])


def test_model_refuses_a_missing_file(binary, tmp_path):
    with pytest.raises(RuntimeError):
        model.run_model(binary, tmp_path / "none.params", tmp_path, "missing", 5, 1.8, levels=[0.0])


def test_noise_has_its_rms_and_repeats_with_its_seed(binary, tmp_path):
    path = written(tmp_path)
    runs = [model.run_model(binary, path, tmp_path, f"n{seed}", 5, 1.8, sine=(31, 1024), noise=True, seed=seed)[1]
            for seed in (1, 1, 2)]
    _, quiet = model.run_model(binary, path, tmp_path, "quiet", 5, 1.8, sine=(31, 1024))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])
    assert np.std(runs[0] - quiet) == pytest.approx(KNOWN.noise_v_rms, rel=0.1)


def test_zero_parameters_fail_agreement_on_the_ramp(binary, tmp_path):
    table = np.loadtxt(CASES / "model_ramp_tt.txt")
    zero = model.Parameters((0.0,) * 8, *[0.0] * 9)
    _, held = model.run_model(binary, written(tmp_path, zero), tmp_path, "zero", 6, 1.8, levels=RAMP_LEVELS)
    assert model.agreement_mv(held[4:], table[:, 1]) > 1.0
