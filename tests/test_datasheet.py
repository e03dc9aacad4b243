import pathlib

import pytest

from spicla import datasheet

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "spicla.limits.toml"
CONFIG = ROOT / "signoff" / "spicla.toml"


def row(name="hold_inl", unit="% FS", low=None, high=0.3, statistic="", bench="trimmed", corners=("tt", "ss")):
    return datasheet.Row(name, f"{name} about, more", unit, low, high, False, statistic, bench, corners)


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


# ROUNDING

@pytest.mark.parametrize("value, step, text", [
    (0.04423, 0.01, "0.04"), (-0.04423, 0.01, "-0.04"), (4.32, 0.1, "4.3"), (67.86, 0.1, "67.9"),
    (0.0001779, 0.01, "< 0.01"), (-0.0003, 0.01, "> -0.01"), (144.8, 1.0, "145"), (1.0, 1.0, "1"),
])
def test_rounded_to_the_run_resolution(value, step, text):
    assert datasheet.rounded(value, step) == text


@pytest.mark.parametrize("low, high, text", [(-0.5, 0.5, "+/-0.5"), (None, 20, "<= 20"), (60, None, ">= 60"),
                                             (None, None, "printed"), (-1, 2, "-1 to 2")])
def test_limit_text(low, high, text):
    assert datasheet.limit_text(row(low=low, high=high)) == text


# SPREAD OVER THE CORNERS

@pytest.mark.parametrize("values", [{"tt": [0.2], "ss": [0.5]}, {"ss": [0.2], "tt": [0.5]}])
def test_spread_least_typical_greatest_in_both_orders(values):
    low, typical, high = datasheet.spread(row(), values, ("tt", "ss"))
    assert (low, high) == (0.2, 0.5)
    assert typical == values["tt"][0]


def test_spread_three_sigma():
    low, mean, high = datasheet.spread(row(statistic="3sigma", corners=("tt",)), {"tt": [-1.0, 5.0]}, ("tt",))
    assert (low, mean, high) == pytest.approx((-1.0, 2.0, 5.0))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spread(row(statistic="3sigma", corners=("tt",)), {"tt": [1.0, 2.0, 3.0]}, ("tt",))


def test_spread_missing_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="ss"):
        datasheet.spread(row(), {"tt": [0.2]}, ("tt", "ss"))


# VALUES FILE

def test_values_read(tmp_path):
    path = write_values(tmp_path / "v.csv", ["hold_inl,tt,0.001,% FS,configured", "hold_inl,ss,0.002,% FS,configured",
                                             'pedestal,"tt, 3sigma of 20 samples",-0.04,mV,schematic',
                                             'pedestal,"tt, 3sigma of 20 samples",0.05,mV,schematic',
                                             "supply,tt sample 1,1.3,uA,schematic"])
    values, netlists = datasheet.read_values(path)
    assert values == {"hold_inl": {"tt": [0.001], "ss": [0.002]}, "pedestal": {"tt": [-0.04, 0.05]},
                      "supply": {"tt": [1.3]}}
    assert netlists == {"hold_inl": {"configured"}, "pedestal": {"schematic"}, "supply": {"schematic"}}


@pytest.mark.parametrize("lines", [
    ["hold_inl,tt,abc,% FS,extracted"],
    ["hold_inl,tt,nan,% FS,extracted"],
    ["hold_inl,tt,0.1,% FS"],
    [],
])
def test_values_garbled_fails(tmp_path, lines):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(tmp_path / "v.csv", lines))


def test_values_wrong_header_fails(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("row,corner,value\nhold_inl,tt,0.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


# TABLE

def test_every_row_and_corner_needed(tmp_path):
    rows, corners = datasheet.read_rows(LIMITS, CONFIG)
    assert "fs_cold" in corners and "tt" in corners
    values = {r.name: {c: [1.0] * (2 if r.statistic else 1) for c in r.corners} for r in rows}
    netlists = {r.name: {"configured"} for r in rows}
    text = datasheet.table(rows, values, netlists)
    assert text.count("\n") == len(rows) + 1
    del values["hold_inl"]["ss_cold"]
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.table(rows, values, netlists)


def test_unknown_netlist_fails():
    with pytest.raises(datasheet.DatasheetError, match="layout"):
        datasheet.table([row(corners=("tt",))], {"hold_inl": {"tt": [0.1]}}, {"hold_inl": {"layout"}})


def test_held_errors_also_in_lsb():
    text = datasheet.table([row(name="function_typical", unit="mV", high=9.5, corners=("tt",))],
                           {"function_typical": {"tt": [3.90625]}}, {"function_typical": {"schematic"}})
    assert "3.9 (1.00 LSB)" in text
    assert text.endswith("| met |")


@pytest.mark.parametrize("values, status", [([0.2, 0.35], "missed"), ([0.35, 0.2], "missed"), ([0.2, 0.25], "met")])
def test_status_from_the_worst_corner(values, status):
    text = datasheet.table([row()], {"hold_inl": {"tt": [values[0]], "ss": [values[1]]}}, {"hold_inl": {"configured"}})
    assert text.endswith(f"| {status} |")


def test_block_replaced_once():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.replace_block(text, "new") == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("no markers", "new")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block(text + text, "new")
