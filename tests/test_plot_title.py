"""The function plot's title names the corner and the netlists that the run simulated."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot_function", ROOT / "benches" / "plot_function.py")
plot_function = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_function)

CELLS = """* The cells of bench function
* spicla_ota{note}
.subckt spicla_ota vdd vss inp inn outp outn vbn vbp cmfb vcm trim0 trim1 trim2
.ends
* spicla_bias
.subckt spicla_bias vdd vss iref vbn vbp vbcm
.ends
"""


def run_folder(tmp_path, corner, first_line, note):
    run = tmp_path / corner
    run.mkdir()
    (run / "run.sp").write_text(first_line + "\n.param MC_MM_SWITCH=0\n")
    (run / "cells.spice").write_text(CELLS.format(note=note))
    return run


def test_extracted_ota_at_a_cold_corner(tmp_path):
    run = run_folder(tmp_path, "ss_cold", "* run at ss, 1.62 V, 0 C", ", extracted by Magic")
    assert plot_function.conditions(run) == "ss_cold (1.62 V, 0 C), extracted OTA, other cells schematic"


def test_every_leaf_extracted(tmp_path):
    run = run_folder(tmp_path, "tt", "* run at tt, 1.8 V, 27 C", ", extracted by Magic")
    (run / "cells.spice").write_text(CELLS.format(note=", extracted by Magic").replace("* spicla_bias", "* spicla_bias, extracted by Magic"))
    assert plot_function.conditions(run) == "tt (1.8 V, 27 C), extracted OTA, bias, top level schematic"


def test_whole_macro_extracted(tmp_path):
    run = run_folder(tmp_path, "ff_hot", "* run at ff, 1.98 V, 70 C", ", extracted by Magic")
    top = "* spicla_sh, extracted by Magic\n.subckt spicla_sh vdd vss\n.ends\n"
    (run / "cells.spice").write_text(CELLS.format(note=", extracted by Magic") + top)
    assert plot_function.conditions(run) == "ff_hot (1.98 V, 70 C), whole macro extracted"


def test_schematic_only(tmp_path):
    run = run_folder(tmp_path, "tt", "* run at tt, 1.8 V, 27 C", "")
    assert plot_function.conditions(run) == "tt (1.8 V, 27 C), schematic"


def test_no_corner_line_is_an_error(tmp_path):
    run = run_folder(tmp_path, "tt", "* something else", "")
    with pytest.raises(ValueError, match="no corner line"):
        plot_function.conditions(run)
