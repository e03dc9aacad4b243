import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from spicla import magic  # noqa: E402
import antenna  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_violations_known_answer():
    found = magic.antenna_violations((CASES / "magic_antenna_violations.log").read_text())
    assert [cell for cell, *_ in found] == ["sky130_fd_sc_hd__clkdlybuf4s50_1_0",
                                           "sky130_fd_sc_hd__clkdlybuf4s50_1_1", "ota_0", "ota_0", "ota_0"]
    assert [ratio for *_, ratio, _ in found] == [1115.74, 1102.83, 737.063, 723.348, 709.634]
    assert {(plane, limit) for _, plane, _, limit in found} == {("metal2", 400.0)}


def test_clean_log_has_none():
    assert magic.antenna_violations((CASES / "magic_antenna_clean.log").read_text()) == []


def test_check_that_did_not_finish_fails():
    text = (CASES / "magic_antenna_clean.log").read_text().replace("antennacheck finished.", "")
    with pytest.raises(ValueError, match="run to its end"):
        magic.antenna_violations(text)


def test_check_that_did_not_start_fails():
    with pytest.raises(ValueError, match="run to its end"):
        magic.antenna_violations("Extracting ota into ota.ext:\n")


def test_unreadable_violation_fails():
    text = (CASES / "magic_antenna_violations.log").read_text()
    garbled = text.replace("Effective antenna ratio 737.063 > limit 400", "Effective antenna ratio nan", 1)
    with pytest.raises(ValueError, match="could not be read"):
        magic.antenna_violations(garbled)


def test_lef_areas_known_answer():
    areas = magic.lef_antenna((CASES / "lef_antenna.lef").read_text())
    assert areas == {"a": (0.126, 0.4225), "b": (2.0, 0.0), "c": (0.0, 0.0)}


def test_garbled_lef_area_fails():
    text = (CASES / "lef_antenna.lef").read_text().replace("ANTENNAGATEAREA 0.126 ;", "ANTENNAGATEAREA 0.126")
    with pytest.raises(ValueError, match="pin a"):
        magic.lef_antenna(text)


def test_lef_without_pins_fails():
    with pytest.raises(ValueError, match="no PIN"):
        magic.lef_antenna("MACRO block\nEND block\n")


def test_lef_comparison_adds_diodes_to_our_gate_area():
    ours = {"trim0": (0.126, 0.4225)}
    assert antenna.lef_differences(ours, {"trim0": (0.5485, 0.4225)}, {"trim0": 0.4225}) == []
    assert antenna.lef_differences(ours, {"trim0": (0.126, 0.4225)}, {"trim0": 0.4225}) == [
        "trim0: gate area 0.5485 um2 here, 0.1260 in Magic's LEF"]


@pytest.mark.parametrize("ours, theirs", [((1.0, 2.0), (1.0, 2.1)), ((1.0, 2.1), (1.0, 2.0))])
def test_lef_comparison_catches_unequal_diffusion_either_way(ours, theirs):
    assert len(antenna.lef_differences({"clk": ours}, {"clk": theirs}, {})) == 1


def test_lef_comparison_catches_a_pin_on_one_side():
    assert antenna.lef_differences({"clk": (1.0, 0.0)}, {}, {}) == ["clk: in our LEF only"]
    assert antenna.lef_differences({}, {"clk": (1.0, 0.0)}, {}) == ["clk: in Magic's LEF only"]
