import dataclasses
import math
import pathlib
import shutil

import numpy as np
import pytest

from spicla import model
from spicla.shrecord import Sample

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
    class_ab_knee_v=0.05,
    hold_start_ns=80.0,
    response_delay_ns=200.0,
    noise_v_rms=150e-6,
)
# slower dynamics: tau 3.0 us and slew 0.1 V/us
SLOW = dataclasses.replace(KNOWN, slew_v_per_us=0.1, tau_us=3.0)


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


def integrated_error(step, slew, tau, knee, delay_ns, stop_us=8.0, dt_us=1e-4):
    """The class AB law integrated in small steps: |e| waits, then falls at min(slew, knee/tau sinh(|e|/knee))."""
    t = np.arange(0.0, stop_us, dt_us)
    error = np.empty_like(t)
    magnitude = abs(step)
    for k, now in enumerate(t):
        error[k] = magnitude
        if now >= delay_ns * 1e-3:
            magnitude -= min(slew, knee / tau * math.sinh(magnitude / knee)) * dt_us
    return t, error


@pytest.mark.parametrize("knee", [0.02, 0.05, 0.2])
def test_settling_error_is_the_integral_of_its_law(knee):
    t, error = integrated_error(0.5, 0.4, 0.6, knee, 150.0)
    closed = model.settling_error(t, 0.5, 0.4, 0.6, knee, 150.0)
    assert closed == pytest.approx(error, abs=2e-4)


def test_settling_error_without_knee_is_slew_then_exponential():
    t, v = slew_then_settle(0.4, 0.6, -0.5)
    closed = model.settling_error(t * 1e6, -0.5, 0.4, 0.6, 1e3, 0.0)
    assert closed == pytest.approx(0.5 - np.abs(v), abs=1e-5)


def test_settling_error_refuses_a_zero_knee():
    with pytest.raises(ValueError):
        model.settling_error([0.0, 1.0], 0.5, 0.4, 0.6, 0.0, 100.0)


def class_ab_record(step, slew=0.4, tau=0.6, knee=0.05, delay_ns=200.0, stop_us=20.0):
    t, error = integrated_error(step, slew, tau, knee, delay_ns, stop_us, dt_us=1e-3)
    return t * 1e-6, math.copysign(1.0, step) * (abs(step) - error)


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_onset_known_answer_both_polarities(step):
    t, v = class_ab_record(step)
    slew, tau = model.fit_settling(t, v, final=step)
    assert slew == pytest.approx(0.4, rel=0.02)
    assert tau == pytest.approx(0.6, rel=0.02)
    knee, delay = model.fit_onset(t, v, step, 0.4, 0.6)
    assert knee == pytest.approx(0.05, rel=0.05)
    assert delay == pytest.approx(200.0, abs=5.0)


def test_onset_tells_knee_from_delay():
    t, v = class_ab_record(0.5, knee=0.1, delay_ns=400.0)
    knee, delay = model.fit_onset(t, v, 0.5, 0.4, 0.6)
    assert knee == pytest.approx(0.1, rel=0.05)
    assert delay == pytest.approx(400.0, abs=5.0)


@pytest.mark.parametrize("case", ["flat", "late", "unsettled"])
def test_onset_garbled(case):
    t, v = class_ab_record(0.5)
    with pytest.raises(ValueError):
        if case == "flat":
            model.fit_onset(t, np.zeros_like(t), 0.0, 0.4, 0.6)
        elif case == "late":
            model.fit_onset(*class_ab_record(0.5, delay_ns=1500.0), 0.5, 0.4, 0.6)
        else:
            model.fit_onset(t[t < 1e-6], v[t < 1e-6], 0.5, 0.4, 0.6)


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


def test_zero_parameters_are_refused(binary, tmp_path):
    zero = model.Parameters((0.0,) * 8, *[0.0] * 11)
    with pytest.raises(RuntimeError):
        model.run_model(binary, written(tmp_path, zero), tmp_path, "zero", 6, 1.8, levels=RAMP_LEVELS)


def test_gain_error_fails_agreement_on_the_ramp(binary, tmp_path):
    table = np.loadtxt(CASES / "model_ramp_tt.txt")
    quiet = dataclasses.replace(KNOWN, gain_error_pct=(0.0,) * 6 + (1.0, 0.0), gain_cubic_per_v2=0.0,
                                pedestal_v=0.0, pedestal_even_per_v=0.0)
    _, held = model.run_model(binary, written(tmp_path, quiet), tmp_path, "gain", 6, 1.8, levels=RAMP_LEVELS)
    assert model.agreement_mv(held[4:], table[:, 1]) == pytest.approx(5.0, abs=0.3)


# TRAJECTORY

def test_model_instants_known_answer():
    assert model.model_instants_ns(175.0) == pytest.approx([1175.0, 2175.0, 4175.0, 6000.0])
    for bad in (-1.0, 1500.0, math.nan):
        with pytest.raises(ValueError):
            model.model_instants_ns(bad)


def linear_record(stop=60e-6):
    """An output that reads its own time in us: v = t / 1 us."""
    t = np.arange(0.0, stop, 50e-9)
    return t, t * 1e6


HOLD = Sample(t_sample=25.03e-6, vin=0.5, t_hold=25.2e-6, t_end=50.01e-6, held=0.5)


def test_transistor_trajectory_reads_from_p2_and_from_clk():
    t, v = linear_record()
    got = model.transistor_trajectory(t, v, HOLD, 25.005e-6)
    assert got == pytest.approx([26.2, 27.2, 29.2, 31.005], abs=1e-6)


@pytest.mark.parametrize("case", ["short hold", "truncated", "clock early", "garbled"])
def test_transistor_trajectory_garbled(case):
    t, v = linear_record()
    with pytest.raises(ValueError):
        if case == "short hold":
            model.transistor_trajectory(t, v, dataclasses.replace(HOLD, t_end=30e-6), 25.005e-6)
        elif case == "truncated":
            model.transistor_trajectory(t[t < 28e-6], v[t < 28e-6], HOLD, 25.005e-6)
        elif case == "clock early":
            model.transistor_trajectory(t, v, HOLD, 19e-6)  # 6 us after it is before p2 rises
        else:
            model.transistor_trajectory(t, v, HOLD, "25 us")


def test_trajectory_mv_takes_the_largest_at_6_us_in_either_order():
    transistors = [[0.44, 0.48, 0.498, 0.4997], [-0.44, -0.48, -0.498, -0.4997]]
    model_rows = [[0.39, 0.48, 0.498, 0.4992], [-0.44, -0.48, -0.498, -0.4994]]  # 50 mV at 1 us is not judged
    assert model.trajectory_mv(model_rows, transistors) == pytest.approx(0.5)
    assert model.trajectory_mv(model_rows[::-1], transistors[::-1]) == pytest.approx(0.5)
    differences = model.trajectory_differences_mv(model_rows, transistors)
    assert differences[0] == pytest.approx([-50.0, 0.0, 0.0, -0.5])
    assert differences[1] == pytest.approx([0.0, 0.0, 0.0, 0.3])


@pytest.mark.parametrize("model_rows, transistors", [
    ([[0.4, 0.48, 0.498]], [[0.4, 0.48, 0.498]]),  # an instant missing
    ([[0.4, 0.48, 0.498, 0.5]], [[0.4, 0.48, 0.498, 0.5], [0.4, 0.48, 0.498, 0.5]]),
    ([[0.4, 0.48, 0.498, math.nan]], [[0.4, 0.48, 0.498, 0.5]]),
    ([["a", "b", "c", "d"]], [[0.4, 0.48, 0.498, 0.5]]),
    ([], []),
])
def test_trajectory_mv_garbled(model_rows, transistors):
    with pytest.raises(ValueError):
        model.trajectory_mv(model_rows, transistors)


def test_model_trajectory_follows_its_closed_form(binary, tmp_path):
    levels = [0.0, 0.5, -0.5]
    instants = model.model_instants_ns(SLOW.hold_start_ns)
    _, held, trajectory = model.run_model(binary, written(tmp_path, SLOW), tmp_path, "slow", 5, 1.8,
                                          levels=levels, instants_ns=instants)
    after_p2_us = (np.array(instants) - SLOW.hold_start_ns) * 1e-3
    for row, value in zip(trajectory[1:], held[1:]):
        step = value - SLOW.reset_v
        error = model.settling_error(after_p2_us, step, SLOW.slew_v_per_us, SLOW.tau_us,
                                     SLOW.class_ab_knee_v, SLOW.response_delay_ns)
        assert row == pytest.approx(value - math.copysign(1.0, step) * error, abs=3e-3)


def test_model_refuses_instants_past_the_hold(binary, tmp_path):
    with pytest.raises(RuntimeError):
        model.run_model(binary, written(tmp_path), tmp_path, "late", 5, 1.8, levels=[0.0, 0.2],
                        instants_ns=[1000.0, 24850.0])
    with pytest.raises(ValueError):
        model.run_model(binary, written(tmp_path), tmp_path, "backwards", 5, 1.8, levels=[0.0, 0.2],
                        instants_ns=[2000.0, 1000.0])


def test_slower_dynamics_fail_trajectory_but_pass_agreement(binary, tmp_path):
    table = np.loadtxt(CASES / "model_trajectory_tt.txt")
    fitted = model.read_parameters(CASES / "model_tt.params")
    figures = {}
    for name, parameters in (("fitted", fitted), ("slow", dataclasses.replace(fitted, slew_v_per_us=0.1, tau_us=3.0))):
        _, held, trajectory = model.run_model(
            binary, written(tmp_path, parameters), tmp_path, name, 6, 1.8, levels=RAMP_LEVELS,
            instants_ns=model.model_instants_ns(parameters.hold_start_ns))
        figures[name] = (model.agreement_mv(held[4:], table[:, 1]),
                         model.trajectory_mv(trajectory[-3:], table[-3:, 2:]))
    # agreement_mv, trajectory_mv: the fitted model passes both rows, the slower one agreement alone
    assert figures["fitted"] == pytest.approx((0.10, 0.03), abs=0.03)
    assert figures["slow"][0] == pytest.approx(0.10, abs=0.03)
    assert figures["slow"][1] == pytest.approx(50.2, abs=2.0)
