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


def test_tail_above_a_single_pole():
    # power S0 / (1 + (f/fp)^2): band power S0 fp (atan(f2/fp) - atan(f1/fp)), tail S0 fp^2 / f2
    freq = np.logspace(3, 9, 121)
    density, pole = single_pole(freq)
    expected = pole / 1e9 / (math.atan(1e9 / pole) - math.atan(1e3 / pole))
    assert noise.tail_share(freq, density) == pytest.approx(expected, rel=0.01)
    # stopped a decade above the pole, 7% of the power is left out; the last decade falls slower
    # than the asymptote there, so the extrapolation errs high
    short = freq <= 10 * pole
    expected = pole / freq[short][-1] / (math.atan(freq[short][-1] / pole) - math.atan(1e3 / pole))
    assert expected == pytest.approx(0.069, rel=0.01)
    assert expected < noise.tail_share(freq[short], density[short]) < 1.5 * expected


def test_tail_of_a_steeper_fall():
    # power f^-4 above 1 MHz: tail S(f2) f2 / 3
    freq = np.logspace(6, 8, 41)
    density = (freq / 1e6) ** -2
    band = 1e6 / 3 * (1 - 1e-6)
    assert noise.tail_share(freq, density) == pytest.approx((1e-8 * 1e8 / 3) / band, rel=1e-6)


def test_flat_or_one_over_f_tail_does_not_converge():
    freq = np.logspace(3, 9, 121)
    assert noise.tail_share(freq, np.full(freq.size, 1e-8)) == math.inf
    assert noise.tail_share(freq, 1e-6 / np.sqrt(freq)) == math.inf
    with pytest.raises(ValueError):
        noise.tail_share(np.array([1e3, 2e3]), np.array([1e-8, 1e-9]))
    with pytest.raises(ValueError):
        noise.tail_share(freq, np.where(freq > 5e8, 0.0, 1e-8))


# SAMPLED KT/C


def test_ktc_of_one_sampling_a_side_on_two_picofarads():
    # 2 kT/CH at 300 K: 64.4 uV
    assert noise.sampled_ktc(26.85) == pytest.approx(math.sqrt(2 * K * 300.0 / 2e-12), rel=1e-12)
    assert noise.sampled_ktc(26.85) == pytest.approx(64.35e-6, rel=2e-3)


def test_ktc_scales_with_temperature_capacitance_and_samplings():
    base = noise.sampled_ktc(27.0)
    assert noise.sampled_ktc(27.0, samplings=4) == pytest.approx(base * math.sqrt(2), rel=1e-12)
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
    assert noise.block_shares(devices) == pytest.approx({"spicla_ota": 1.0})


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
    assert ends[("spicla_ota", "x2")] == ends[("spicla_ota", "x3")] == ends[("spicla_ota", "x4")] == "x1-z"
    assert ends[("spicla_ota", "x5")] == "x2-z"
    assert ends[("spicla_ota", "x6")] == ends[("spicla_ota", "x7")] == "a1-sa2"
    assert ends[("spicla_ota", "x8")] == "vss-vss"
    assert ends[("spicla_bias", "xrf")] == "iref-vbn"  # inline comment left out
    devices = {"r.xota.x2.x0.rbody": 1e-5, "r.xota.x3.x0.rbody": 1e-5, "r.xota.x5.x0.rbody": 2e-5,
               "m.xota.x1.m": 2e-5}
    shares = noise.resistor_shares(devices, ends)
    assert list(shares) == ["spicla_ota x2-z", "spicla_ota x1-z"]
    assert shares["spicla_ota x1-z"] == pytest.approx(0.2, rel=1e-12)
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


# DECKS


def test_hold_deck_sets_the_code_and_a_noiseless_dc_path():
    text = noise.hold_circuit(6)
    assert "Vt0 t0 0 {0*vdd}" in text and "Vt1 t1 0 {1*vdd}" in text and "Vt2 t2 0 {1*vdd}" in text
    assert "Vck clk 0 dc 0\n" in text
    assert "Xsh vdd 0 inp inn sump sumn fbp fbn " in text
    for name in ("Rsp", "Rsn", "Rcm", "Rip", "Rin"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert line.endswith("noisy=0")
    control = noise.control("hold")
    assert ".option sparse" in control
    assert "noise v(outp,outn) vfp dec 20 1000 1e+09 1" in control


def test_sampling_deck_samples_across_the_hold_capacitors():
    text = noise.sampling_circuit(3)
    assert "Vt0 t0 0 {1*vdd}" in text and "Vt1 t1 0 {1*vdd}" in text and "Vt2 t2 0 {0*vdd}" in text
    assert "Vck clk 0 dc {vdd}\n" in text
    assert "Xsh vdd 0 inp inn sump sumn outp outn " in text
    assert "Rsp" not in text and "Rsn" not in text  # S1a closes the summing nodes on the outputs
    # input positive on inp; the held voltage is the left plate less the summing node on each side
    assert "Vip drivep vcm dc 0 ac 0.5" in text and "Vin driven vcm dc 0 ac -0.5" in text
    assert "Ehp heldp 0 xsh.lp sump 1" in text and "Ehn heldn 0 xsh.ln sumn 1" in text
    for name in ("Rcm", "Rip", "Rin"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        assert line.endswith("noisy=0")
    control = noise.control("sampling")
    assert ".option sparse" in control
    assert "let gain = v(heldp) - v(heldn)" in control
    assert "noise v(heldp,heldn) vip dec 20 1000 1e+09 1" in control
    assert noise.deck("* corner\n", "", 3, "sampling").startswith("* noise, sampling, code 3\n* corner\n")
    with pytest.raises(KeyError):
        noise.deck("", "", 3, "reset")
    with pytest.raises(ValueError):
        noise.estimate("", "", "/nonexistent", code=8)


# SUM OF THE PHASES


@pytest.mark.parametrize("hold, sampling", [((30e-6, 0.96), (40e-6, 0.92)), ((40e-6, 0.92), (30e-6, 0.96))])
def test_phases_add_in_power_at_the_input(hold, sampling):
    hold_in, sampling_in, total = noise.input_referred(*hold, *sampling)
    # the hold noise passes the hold gain only, the signal both gains
    assert hold_in == pytest.approx(hold[0] / (hold[1] * sampling[1]), rel=1e-12)
    assert sampling_in == pytest.approx(sampling[0] / sampling[1], rel=1e-12)
    assert total == pytest.approx(math.sqrt(hold_in ** 2 + sampling_in ** 2), rel=1e-12)
    assert total != pytest.approx(hold_in + sampling_in, rel=0.05)


def test_sum_refuses_nonsense():
    for values in [(30e-6, 0.0, 40e-6, 1.0), (30e-6, 1.0, 40e-6, -1.0), (-30e-6, 1.0, 40e-6, 1.0),
                   (math.nan, 1.0, 40e-6, 1.0), (30e-6, 1.0, math.inf, 1.0), ("30e-6", 1.0, 40e-6, 1.0)]:
        with pytest.raises(ValueError):
            noise.input_referred(*values)


FREQ = np.logspace(3, 9, 121)
CELLS = (CASES / "noise_extracted.spice").read_text()


def write_run(folder, phase, out_vrms, gain, pole, temp_c=27.0, resistor=0.4):
    """A finished .noise run: single-pole density of out_vrms over the band, gain with a pole."""
    folder.mkdir(parents=True)
    band = pole * (math.atan(FREQ[-1] / pole) - math.atan(FREQ[0] / pole))
    density = np.sqrt(out_vrms ** 2 / band / (1 + (FREQ / pole) ** 2))
    response = gain / (1 + 1j * FREQ / pole)
    (folder / "run.log").write_text(
        f"Circuit: * noise, {phase}, code 5\n\n"
        + f"Doing analysis at TEMP = {temp_c:f} and TNOM = 27.000000\n\n"
        + "Using SPARSE 1.3 as Direct Linear Solver\n\n"
        + "out_diff_v = 3.9E-11\nout_cm_err_v = 0.0053\nsum_diff_v = 3.9E-11\nsum_cm_err_v = 0.0053\n"
        + f"Doing analysis at TEMP = {temp_c:f} and TNOM = 27.000000\n" * 2)
    (folder / "gain.txt").write_text("".join(f" {f:.10e} {g.real:.10e} {g.imag:.10e}\n"
                                             for f, g in zip(FREQ, response)))
    (folder / "density.txt").write_text("".join(f" {f:.10e} {d:.10e}\n" for f, d in zip(FREQ, density)))
    vectors = {"onoise_total": out_vrms,
               "onoise_total.m.xota.x1.msky130_fd_pr__pfet_01v8_lvt": out_vrms * math.sqrt(1 - resistor),
               "onoise_total_r.xota.x5.x0.rbody": out_vrms * math.sqrt(resistor)}
    lines = [f"Title: * noise, {phase}, code 5", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\tv({name})\tvoltage" for k, name in enumerate(vectors)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{value!r}" for value in vectors.values())]
    (folder / "totals.raw").write_text("\n".join(lines) + "\n")


def write_runs(work, hold=(112e-6, -0.9995, 170e3), sampling=(105e-6, 0.99999, 1.4e6), **options):
    write_run(work / "hold", "hold", *hold, **options)
    write_run(work / "sampling", "sampling", *sampling, **options)


def test_estimate_adds_the_sampling_run_to_the_hold_run(tmp_path):
    write_runs(tmp_path, hold=(90e-6, -0.95, 170e3), sampling=(120e-6, 0.98, 1.4e6), temp_c=70.0)
    result = noise.read_runs(tmp_path, 5, CELLS)
    assert result.temp_c == 70.0
    assert result.band_hz == (pytest.approx(1e3), pytest.approx(1e9))
    assert result.hold.out_vrms == pytest.approx(90e-6, rel=2e-3)
    assert result.sampling.out_vrms == pytest.approx(120e-6, rel=2e-3)
    assert result.hold.gain == pytest.approx(0.95, rel=1e-4)
    assert result.sampling.gain == pytest.approx(0.98, rel=1e-4)
    assert result.hold.f3db_hz == pytest.approx(170e3, rel=0.01)
    assert result.sampling.f3db_hz == pytest.approx(1.4e6, rel=0.01)
    assert result.sampling.tail_share == pytest.approx(1.4e6 / 1e9 / (math.pi / 2), rel=0.01)
    # 90 / (0.95 x 0.98) = 96.7 and 120 / 0.98 = 122.4: 156.0 uV; swapped phases give 160.0 uV
    assert result.hold_in_vrms == pytest.approx(96.67e-6, rel=3e-3)
    assert result.sampling_in_vrms == pytest.approx(122.45e-6, rel=3e-3)
    assert result.total_vrms == pytest.approx(156.0e-6, rel=3e-3)
    assert result.hold.resistor_share == pytest.approx(0.4, rel=1e-9)
    assert result.sampling.resistor_shares == pytest.approx({"spicla_ota x2-z": 0.4})
    assert result.sampling.block_shares == pytest.approx({"spicla_ota": 1.0})
    assert result.sampling.contributors[0][1] == "pfet_01v8_lvt x1 z vdd vdd"


@pytest.mark.parametrize("phase", noise.PHASES)
@pytest.mark.parametrize("name", ["run.log", "gain.txt", "density.txt", "totals.raw"])
def test_missing_output_of_either_run_fails(tmp_path, phase, name):
    write_runs(tmp_path)
    (tmp_path / phase / name).unlink()
    with pytest.raises(noise.NoiseError, match=rf"/{phase}: "):
        noise.read_runs(tmp_path, 5, CELLS)


@pytest.mark.parametrize("phase", noise.PHASES)
def test_garbled_density_fails(tmp_path, phase):
    write_runs(tmp_path)
    path = tmp_path / phase / "density.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].split()[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError, match=rf"/{phase}: "):
        noise.read_runs(tmp_path, 5, CELLS)


@pytest.mark.parametrize("phase", noise.PHASES)
def test_gain_off_by_two_fails(tmp_path, phase):
    # an AC source of twice or half the amplitude, or a probe on a node that is not there
    for gain in (2.0, 0.5):
        work = tmp_path / str(gain)
        options = {phase: (105e-6, gain, 1e6)}
        write_runs(work, **options)
        with pytest.raises(noise.NoiseError, match="signal gain"):
            noise.read_runs(work, 5, CELLS)


def test_unconverged_run_fails(tmp_path):
    # pole at 300 MHz: a fifth of the power lies above 1 GHz
    write_runs(tmp_path, sampling=(105e-6, 1.0, 3e8))
    with pytest.raises(noise.NoiseError, match="not converged"):
        noise.read_runs(tmp_path, 5, CELLS)


def test_silent_resistors_fail(tmp_path):
    write_runs(tmp_path, resistor=0.0)
    with pytest.raises(noise.NoiseError, match="res_high_po"):
        noise.read_runs(tmp_path, 5, CELLS)


def test_phases_at_two_temperatures_fail(tmp_path):
    write_run(tmp_path / "hold", "hold", 112e-6, -0.9995, 170e3, temp_c=27.0)
    write_run(tmp_path / "sampling", "sampling", 105e-6, 1.0, 1.4e6, temp_c=70.0)
    with pytest.raises(noise.NoiseError, match="temperatures"):
        noise.read_runs(tmp_path, 5, CELLS)
