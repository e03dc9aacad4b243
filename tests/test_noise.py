import math
import pathlib

import numpy as np
import pytest

from spicla import noise

CASES = pathlib.Path(__file__).parent / "cases"
K = 1.380649e-23


def single_pole(freq, resistance=1e6, capacitance=1e-12, kelvin=300.0):
    # thermal noise of R filtered by C: integrates to kT/C over all frequencies
    pole = 1 / (2 * math.pi * resistance * capacitance)
    return np.sqrt(4 * K * kelvin * resistance / (1 + (freq / pole) ** 2)), pole


# INTEGRAL


def test_single_pole_integrates_to_kt_over_c():
    freq = np.logspace(-1, 9, 401)  # pole at 159 kHz, band from 1e-6 to 1e4 times it
    density, pole = single_pole(freq)
    expected = math.sqrt(K * 300.0 / 1e-12)  # 64.4 uV
    assert noise.integrate(freq, density) == pytest.approx(expected, rel=2e-3)
    # a power in place of a density, or the band's tail dropped at the pole, is far off
    assert noise.integrate(freq, density) != pytest.approx(expected / math.sqrt(2), rel=0.1)
    assert noise.integrate(freq, density, f_high=pole) == pytest.approx(expected * math.sqrt(0.5), rel=2e-3)


def test_one_over_f_is_exact_on_two_points():
    # power law between points: K / f over a decade is K ln 10 however coarse the grid
    freq = np.array([1e3, 1e4])
    density = np.sqrt(1e-12 / freq)
    assert noise.integrate(freq, density) == pytest.approx(math.sqrt(1e-12 * math.log(10)), rel=1e-12)


def test_white_noise_in_a_sub_band():
    freq = np.logspace(2, 8, 61)
    density = np.full(freq.size, 100e-9)
    assert noise.integrate(freq, density, 1e4, 2e6) == pytest.approx(100e-9 * math.sqrt(2e6 - 1e4), rel=1e-9)


def test_zero_density_points_are_integrated():
    freq = np.array([1.0, 2.0, 3.0])
    density = np.array([0.0, 1.0, 1.0])
    assert noise.integrate(freq, density) == pytest.approx(math.sqrt(0.5 + 1.0), rel=1e-9)


def test_swapped_or_garbled_arguments_raise():
    freq = np.logspace(3, 9, 121)
    density, _ = single_pole(freq)
    with pytest.raises(ValueError):
        noise.integrate(density, freq)  # a falling density is not a frequency axis
    with pytest.raises(ValueError):
        noise.integrate(freq, density[:-1])
    with pytest.raises(ValueError):
        noise.integrate(freq, -density)
    bad = density.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        noise.integrate(freq, bad)
    with pytest.raises(ValueError):
        noise.integrate(freq, density, f_low=10.0)
    with pytest.raises(ValueError):
        noise.integrate(freq, density, f_low=1e6, f_high=1e5)


def test_share_above_a_frequency():
    freq = np.logspace(0, 6, 61)
    density = np.ones(freq.size)
    assert noise.share_above(freq, density, 1e5) == pytest.approx((1e6 - 1e5) / (1e6 - 1), rel=1e-9)
    assert noise.share_above(freq, density, 0.5) == 1.0
    assert noise.share_above(freq, density, 1e7) == 0.0
    with pytest.raises(ValueError):
        noise.share_above(freq, np.zeros(freq.size), 1e3)


# SAMPLED KT/C


def test_ktc_of_four_samplings_on_two_picofarads():
    # 4 kT/CH at 300 K: 91 uV
    assert noise.sampled_ktc(26.85) == pytest.approx(math.sqrt(4 * K * 300.0 / 2e-12), rel=1e-12)
    assert noise.sampled_ktc(26.85) == pytest.approx(91.0e-6, rel=2e-3)


def test_ktc_scales_with_temperature_capacitance_and_samplings():
    base = noise.sampled_ktc(27.0)
    assert noise.sampled_ktc(27.0, samplings=1) == pytest.approx(base / 2, rel=1e-12)
    assert noise.sampled_ktc(27.0, ch=4e-12) == pytest.approx(base / math.sqrt(2), rel=1e-12)
    assert noise.sampled_ktc(70.0) / noise.sampled_ktc(0.0) == pytest.approx(math.sqrt(343.15 / 273.15), rel=1e-12)


def test_ktc_refuses_nonsense():
    with pytest.raises(ValueError):
        noise.sampled_ktc(-300.0)
    with pytest.raises(ValueError):
        noise.sampled_ktc(27.0, ch=0.0)
    with pytest.raises(ValueError):
        noise.sampled_ktc(27.0, samplings=0)


# CLOSED-LOOP CORNER


def test_corner_of_a_single_pole():
    freq = np.logspace(3, 9, 121)
    gain = -0.9995 / (1 + 1j * freq / 180e3)
    assert noise.corner_frequency(freq, gain) == pytest.approx(180e3, rel=0.01)


def test_corner_is_the_first_fall_below_3_db():
    freq = np.logspace(3, 9, 121)
    gain = 1 / (1 + 1j * freq / 180e3) + 0.9 * freq / 1e9  # rises again near 1 GHz
    assert noise.corner_frequency(freq, gain) == pytest.approx(180e3, rel=0.01)


def test_corner_refuses_a_flat_gain():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(ValueError):
        noise.corner_frequency(freq, np.ones(freq.size))
    with pytest.raises(ValueError):
        noise.corner_frequency(freq, np.ones(freq.size - 1))


# DEVICE CONTRIBUTIONS


def test_raw_file_and_device_totals():
    vectors = noise.read_raw(CASES / "noise_totals_raw.txt")
    assert vectors["onoise_total"][0] == 5e-5
    devices = noise.device_totals(vectors)
    assert sorted(devices) == ["m.xota.xm61.msky130_fd_pr__nfet_01v8", "r.xota.xr1.x0.rbody",
                               "r.xota.xr1.x0.rhead"]
    # powers 9 : 12 : 4 of 25
    assert noise.resistor_share(devices) == pytest.approx(16 / 25, rel=1e-12)
    assert noise.block_shares(devices) == pytest.approx({"ota": 1.0})


def test_device_missing_from_the_total_raises():
    with pytest.raises(ValueError, match="add up"):
        noise.device_totals(noise.read_raw(CASES / "noise_totals_device_missing_raw.txt"))
    with pytest.raises(ValueError):
        noise.device_totals({"inoise_total": np.array([1.0])})


@pytest.mark.parametrize("name", ["noise_totals_short_raw.txt", "noise_totals_garbled_raw.txt",
                                  "noise_totals_nan_raw.txt", "noise_totals_complex_raw.txt", "noise_run.log",
                                  "noise_absent_raw.txt"])
def test_garbled_or_missing_raw_file_raises(name):
    with pytest.raises((ValueError, OSError)):
        noise.read_raw(CASES / name)


@pytest.mark.parametrize("first, second", [(2e-5, 1e-5), (1e-5, 2e-5)])
def test_largest_contributor_comes_first_in_either_order(first, second):
    devices = {"m.xota.xma1.m": first, "m.xota.xma2.m": second}
    ranked = noise.shares(devices)
    assert ranked[0][0] == ("m.xota.xma1.m" if first > second else "m.xota.xma2.m")
    assert ranked[0][1] == pytest.approx(0.8, rel=1e-12)
    assert ranked[1][1] == pytest.approx(0.2, rel=1e-12)


def test_equal_contributors_rank_by_name():
    ranked = noise.shares({"m.xota.xb.m": 1e-5, "m.xota.xa.m": 1e-5})
    assert [name for name, _ in ranked] == ["m.xota.xa.m", "m.xota.xb.m"]


def test_poly_resistors_are_told_from_other_devices():
    assert noise.is_poly_resistor("r.xota.x2.x0.rbody")
    assert noise.is_poly_resistor("r.xbias.xrf.x0.rhead")
    assert not noise.is_poly_resistor("m.xota.x16.msky130_fd_pr__nfet_01v8")
    assert not noise.is_poly_resistor("r.rsp")


def test_device_outside_the_blocks_raises():
    with pytest.raises(ValueError):
        noise.block_of("r.rsp")
    with pytest.raises(ValueError):
        noise.block_of("m.xdut.xota.x1.m")


def test_segments_join_into_the_drawn_resistors():
    cells = (CASES / "noise_extracted.spice").read_text()
    ends = noise.resistor_ends(cells)
    assert ends[("ota", "x2")] == ends[("ota", "x3")] == ends[("ota", "x4")] == "x1-z"
    assert ends[("ota", "x5")] == "x2-z"
    assert ends[("ota", "x6")] == ends[("ota", "x7")] == "a1-sa2"
    assert ends[("ota", "x8")] == "vss-vss"
    assert ends[("bias", "xrf")] == "iref-vbn"  # inline comment left out
    devices = {"r.xota.x2.x0.rbody": 1e-5, "r.xota.x3.x0.rbody": 1e-5, "r.xota.x5.x0.rbody": 2e-5,
               "m.xota.x1.m": 2e-5}
    shares = noise.resistor_shares(devices, ends)
    assert list(shares) == ["ota x2-z", "ota x1-z"]
    assert shares["ota x1-z"] == pytest.approx(0.2, rel=1e-12)
    assert noise.describe("m.xota.x1.msky130_fd_pr__pfet_01v8_lvt", noise.instances(cells)) == \
        "pfet_01v8_lvt x1 z vdd vdd"


# RUN LOG


def test_log_temperature_solver_and_operating_point():
    log = (CASES / "noise_run.log").read_text()
    assert noise.analysis_temperature(log) == 70.0
    noise.check_solver(log)
    assert noise.op_point(log)["out_cm_err_v"] == pytest.approx(0.00523076)


def test_klu_is_refused():
    with pytest.raises(ValueError, match="KLU"):
        noise.check_solver((CASES / "noise_klu.log").read_text())


def test_two_temperatures_raise():
    with pytest.raises(ValueError):
        noise.analysis_temperature((CASES / "noise_two_temps.log").read_text())


@pytest.mark.parametrize("name", ["noise_op_missing.log", "noise_op_garbled.log", "noise_off_midscale.log"])
def test_bad_operating_point_raises(name):
    with pytest.raises(ValueError):
        noise.op_point((CASES / name).read_text())


def test_empty_log_raises():
    with pytest.raises(ValueError):
        noise.analysis_temperature("")
    with pytest.raises(ValueError):
        noise.check_solver("")
    with pytest.raises(ValueError):
        noise.op_point("")


# DECK


def test_deck_sets_the_code_and_a_noiseless_dc_path():
    text = noise.circuit(6)
    assert "Vt0 t0 0 {0*vdd}" in text and "Vt1 t1 0 {1*vdd}" in text and "Vt2 t2 0 {1*vdd}" in text
    assert "Vck clk 0 dc 0" in text
    for name in ("Rsp", "Rsn", "Rcm", "Rip", "Rin"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert line.endswith("noisy=0")
    assert ".option sparse" in noise.control()
    with pytest.raises(ValueError):
        noise.estimate("", "", "/nonexistent", code=8)
