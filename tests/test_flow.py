import pathlib

import pytest

from spicla import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def route_log():
    return (CASES / "route.log").read_text()


def test_route_violations_are_the_last_pass():
    assert flow.route_violations(route_log()) == 0


def test_route_violations_of_an_unfinished_repair():
    text = route_log().replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow.route_violations(text) == 3


def test_route_violations_missing_fails():
    with pytest.raises(ValueError, match="violation count"):
        flow.route_violations("Total wire length = 4203 um.\n")


def test_antenna_counts_are_the_last_check():
    assert flow.antenna_violations(route_log()) == (0, 0)
    text = route_log()
    index = text.rindex("Found 0 net violations")
    later = text[:index] + "Found 2 net violations" + text[index + len("Found 0 net violations"):]
    assert flow.antenna_violations(later) == (2, 0)


def test_antenna_counts_missing_fail():
    with pytest.raises(ValueError, match="antenna"):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_errors_are_listed():
    assert flow.errors("[INFO PDN-0001] grid\n[ERROR PDN-0006] VDD on met4 is blocked\n") == [
        "[ERROR PDN-0006] VDD on met4 is blocked"]


def test_block_report_known_answer():
    report = flow.block_report((CASES / "block_report.txt").read_text())
    assert report["macro"] == ("spicla_sh", "R0")
    assert report["supply"] == {"VDD": ("POWER", "VDD", 24), "VSS": ("GROUND", "VSS", 24)}
    assert report["analog"] == {name: 0 for name in ("inp", "inn", "outp", "outn", "vcm", "iref")}
    assert report["unrouted"] == 0


def test_block_report_unconnected_supply():
    text = (CASES / "block_report.txt").read_text().replace("supply VDD POWER VDD 24", "supply vdd POWER none 0")
    assert flow.block_report(text)["supply"]["vdd"] == ("POWER", None, 0)


def test_block_report_garbled_line_fails():
    text = (CASES / "block_report.txt").read_text().replace("analog vcm 0", "analog vcm none")
    with pytest.raises(ValueError, match="analog vcm none"):
        flow.block_report(text)


def test_block_report_missing_part_fails():
    text = (CASES / "block_report.txt").read_text().replace("unrouted 0", "")
    with pytest.raises(ValueError, match="unrouted"):
        flow.block_report(text)


def test_drc_items_counted():
    assert flow.drc_items((CASES / "drc_two.lyrdb").read_text()) == 2


def test_truncated_drc_report_fails():
    text = (CASES / "drc_two.lyrdb").read_text().replace("</report-database>", "")
    with pytest.raises(ValueError, match="report database"):
        flow.drc_items(text)


GRID = {"POWER": "VDD", "GROUND": "VSS"}


def test_supplies_on_the_grid_are_connected():
    report = flow.block_report((CASES / "block_report.txt").read_text())
    assert flow.unconnected_supplies(report, GRID) == 0


@pytest.mark.parametrize("line, new", [("supply VDD POWER VDD 24", "supply VDD POWER none 0"),
                                       ("supply VSS GROUND VSS 24", "supply VSS GROUND VSS 0"),
                                       ("supply VSS GROUND VSS 24", "supply VSS GROUND VDD 24")])
def test_supply_off_the_grid_counts(line, new):
    report = flow.block_report((CASES / "block_report.txt").read_text().replace(line, new))
    assert flow.unconnected_supplies(report, GRID) == 1


def test_missing_supply_pin_counts():
    report = flow.block_report((CASES / "block_report.txt").read_text().replace("supply VSS GROUND VSS 24", ""))
    assert flow.unconnected_supplies(report, GRID) == 1


PDN_LOG = """[INFO PDN-0001] Inserting grid: grid
[WARNING PDN-0189] Supply pin u_sh/vdd is not connected to any net.
[WARNING PDN-0189] Supply pin u_other/vss is not connected to any net.
[ERROR PDN-0006] VDD on met4 is blocked by obstructions on met5 for u_sh
"""


def test_refused_supplies_of_one_instance():
    assert flow.refused_supplies(PDN_LOG, "u_sh") == {"vdd", "VDD"}
    assert flow.refused_supplies(PDN_LOG, "u_other") == {"vss"}
    assert flow.refused_supplies("[INFO PDN-0001] Inserting grid: grid\n", "u_sh") == set()
