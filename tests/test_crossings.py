import importlib.util
import pathlib

import pytest

PATH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "crossings.py"
SPEC = importlib.util.spec_from_file_location("crossings", PATH)
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

SWITCHES = "switch_ron ss_cold_rclow: ron_s1_kohm=20.4, ron_s2_kohm=58.9, ron_s1a_kohm=59"


def test_summary_line_is_read_with_ranges():
    log = "compiling\nota_loops tt: code=0..7, ppfb_loop_gain=0.2..0.3\nNot a sign-off.\n"
    assert crossings.printed(log, "ota_loops") == {"code": [0, 7], "ppfb_loop_gain": [0.2, 0.3]}


def test_error_line_and_missing_line_are_not_figures():
    error = "ota_window tt: ngspice: measure  m1b_margin_v  min(TRIG) : no such vector as 'm_b'"
    assert crossings.printed(error, "ota_window") is None
    assert crossings.printed("switch_ron_x tt: ron_s1_kohm=1", "switch_ron") is None
    assert crossings.printed("switch_ron tt: ron_s1_kohm=", "switch_ron") is None


def test_switches_within_budget_pass():
    text, ok = crossings.judge("switch_ron", crossings.printed(SWITCHES, "switch_ron"))
    assert ok
    assert "ron_s1a_kohm 59" in text


def test_worst_of_a_range_is_judged_in_both_orders():
    # a max budget takes the larger end, a min budget the smaller, whichever comes first
    for values in ([0.3, 0.9], [0.9, 0.3]):
        figures = {"ppfb_loop_gain": values, "fvf_pm_deg": [70, 65], "fvf_to_main_ratio": [6, 9],
                   "out_cm_err_mv": [1, 2], "ota_gain_db": [68, 70]}
        text, ok = crossings.judge("ota_loops", figures)
        assert not ok and "ppfb_loop_gain 0.9" in text
    for values in ([59.5, 70], [70, 59.5]):
        figures = {"ppfb_loop_gain": [0.3], "fvf_pm_deg": values, "fvf_to_main_ratio": [6, 9],
                   "out_cm_err_mv": [1, 2], "ota_gain_db": [68, 70]}
        text, ok = crossings.judge("ota_loops", figures)
        assert not ok and "fvf_pm_deg 59.5" in text


def test_common_mode_error_is_judged_by_magnitude():
    figures = {"ppfb_loop_gain": [0.3], "fvf_pm_deg": [65], "fvf_to_main_ratio": [6],
               "ota_gain_db": [68]}
    _, ok = crossings.judge("ota_loops", {**figures, "out_cm_err_mv": [-31, 5]})
    assert not ok
    _, ok = crossings.judge("ota_loops", {**figures, "out_cm_err_mv": [-29, 5]})
    assert ok


@pytest.mark.parametrize("figures", [
    {"ron_s1_kohm": [20], "ron_s2_kohm": [59]},
    {"ron_s1_kohm": [20], "ron_s2_kohm": [59], "ron_s1a_kohm": [float("nan")]},
])
def test_missing_or_non_finite_figure_fails(figures):
    text, ok = crossings.judge("switch_ron", figures)
    assert not ok
    assert "ron_s1a_kohm" in text


@pytest.mark.parametrize("lead, passed", [([25, 150], True), ([150, 25], True), ([19, 150], False),
                                          ([25, 201], False)])
def test_clock_delays_are_held_to_both_ends(lead, passed):
    figures = {"nonoverlap_12_ns": [60], "nonoverlap_21_ns": [60], "p1a_lead_ns": lead,
               "skew_ns": [0.1], "rise_ns": [1], "fall_ns": [1], "idd_ua": [0.04]}
    text, ok = crossings.judge("clk_timing", figures)
    assert ok == passed
    assert ("FAIL" in text) != passed
