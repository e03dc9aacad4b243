import pathlib

import pytest

from spicla import strongest

CASES = pathlib.Path(__file__).parent / "cases"
FF_HOT = (CASES / "header_ff_hot.spice").read_text()
FF_HOT_SAMPLE = (CASES / "header_ff_hot_sample.spice").read_text()
TT = (CASES / "header_tt.spice").read_text()
KIT = "/opt/pdk/sky130A/libs.tech/combined"


def test_ff_hot_header_gets_high_passives_and_the_point():
    got = strongest.header(FF_HOT, 1.62, 27).splitlines()
    before = FF_HOT.splitlines()
    assert len(got) == len(before)
    changed = {k for k, (a, b) in enumerate(zip(before, got)) if a != b}
    assert [got[k] for k in sorted(changed)] == [
        f".include {KIT}/continuous/parameters_res_high.spice",
        f".include {KIT}/continuous/parameters_cap_high.spice",
        f".include {KIT}/rescap/res_high__cap_high.spice",
        f".include {KIT}/rescap/res_high__cap_high__lin.spice",
        ".temp 27",
        ".param vdd=1.62",
    ]
    text = "\n".join(got)
    assert "res_low" not in text and "cap_low" not in text
    assert f".include {KIT}/continuous/parameters_fet_ff.spice" in got
    assert not strongest.mismatched(text)


def test_default_point_is_the_sweeps():
    got = strongest.header(FF_HOT)
    assert f".temp {strongest.TEMP:g}" in got.splitlines()
    assert f".param vdd={strongest.VDD:g}" in got.splitlines()


def test_sample_header_keeps_its_mismatch_and_seed():
    got = strongest.header(FF_HOT_SAMPLE)
    assert strongest.mismatched(got)
    assert ".option seed=3 reltol=1e-4 method=gear" in got.splitlines()
    assert "res_high__cap_high__lin.spice" in got


def test_typical_header_is_refused():
    with pytest.raises(ValueError, match="ff corner"):
        strongest.high_passives(TT)


@pytest.mark.parametrize("old, new", [
    ("parameters_cap_low.spice", "parameters_cap_high.spice"),  # already high: nothing to replace
    ("res_low__cap_low__lin.spice", "res_low__cap_high__lin.spice"),  # a mixed file
])
def test_header_without_one_low_file_is_refused(old, new):
    with pytest.raises(ValueError, match="once expected"):
        strongest.high_passives(FF_HOT.replace(old, new))


def test_low_file_included_twice_is_refused():
    line = f".include {KIT}/rescap/res_low__cap_low.spice\n"
    with pytest.raises(ValueError, match="2 times"):
        strongest.high_passives(FF_HOT + line)


def test_low_file_left_over_is_refused():
    with pytest.raises(ValueError, match="low passives left"):
        strongest.high_passives(FF_HOT + f".include {KIT}/rescap/res_low__cap_high.spice\n")


@pytest.mark.parametrize("text", [
    FF_HOT + ".temp 0\n",  # two temperatures
    FF_HOT.replace(".param vdd=1.98\n", ""),  # no supply
])
def test_point_needs_one_temp_and_one_supply_line(text):
    with pytest.raises(ValueError, match="one of each expected"):
        strongest.header(text)


@pytest.mark.parametrize("text", [FF_HOT.replace(".param MC_MM_SWITCH=0\n", ""),
                                  FF_HOT + ".param MC_MM_SWITCH=1\n"])
def test_mismatch_switch_must_be_set_once(text):
    with pytest.raises(ValueError, match="MC_MM_SWITCH"):
        strongest.mismatched(text)
