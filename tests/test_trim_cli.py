import pathlib
import subprocess
import sys

import pytest

from spicla.trim import main

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path("tests", "cases")

KNOWN_GAIN_ERRORS = [-1.2, -0.8, -0.4, 0.1, 0.35, -0.25, 0.6, 0.9]
KNOWN_OVERSHOOTS = [2.5, 3.1, 12.5, 10.0, 8.0, 6.5, 4.0, 2.5]


def command(name):
    return subprocess.run([sys.executable, "-m", "spicla.trim", str(CASES / name)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def run(name, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    status = main([str(CASES / name)])
    out, err = capsys.readouterr()
    return status, out, err


def table(out):
    lines = out.splitlines()
    assert lines[0].split() == ["code", "gain", "error", "%", "overshoot", "%"]
    rows = [line.split() for line in lines[1:-1]]
    assert [int(row[0]) for row in rows] == list(range(8))
    return [float(row[1]) for row in rows], [float(row[2]) for row in rows], lines[-1]


# KNOWN ANSWER

def test_known_answer_through_the_command():
    # Code 3 has the least |gain error| but overshoots 10.0%, code 2 overshoots 12.5%.
    done = command("trim_known.csv")
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    gain_errors, overshoots, last = table(done.stdout)
    assert gain_errors == pytest.approx(KNOWN_GAIN_ERRORS, abs=5e-4)
    assert overshoots == pytest.approx(KNOWN_OVERSHOOTS, abs=5e-3)
    assert last == "code = 5"


@pytest.mark.parametrize("name, chosen, errors", [
    ("trim_tie_plus_first.csv", 2, {2: 0.2, 5: -0.2}),
    ("trim_tie_minus_first.csv", 2, {2: -0.2, 5: 0.2}),
    ("trim_unequal_later_wins.csv", 6, {3: 0.1, 6: -0.05}),
    ("trim_unequal_earlier_wins.csv", 3, {3: -0.05, 6: 0.1}),
])
def test_choice(name, chosen, errors, capsys, monkeypatch):
    status, out, err = run(name, capsys, monkeypatch)
    assert (status, err) == (0, "")
    gain_errors, _, last = table(out)
    for code, error in errors.items():
        assert gain_errors[code] == pytest.approx(error, abs=5e-4)
    assert last == f"code = {chosen}"


def test_windows_log_accepted(tmp_path, capsys):
    # Byte order mark, CRLF line ends and a trailing blank line as a spreadsheet saves them
    text = (ROOT / CASES / "trim_known.csv").read_text()
    log = tmp_path / "readings.csv"
    log.write_bytes(b"\xef\xbb\xbf" + (text + "\n").replace("\n", "\r\n").encode())
    assert main([str(log)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "code = 5"


# REFUSALS

GARBLED = [
    ("trim_header_wrong.csv", "line 1: header 'code,input_v,held_v,overshoot_pct' expected"),
    ("trim_header_missing.csv", "line 1: header 'code,input_v,held_v,overshoot_pct' expected"),
    ("trim_empty.csv", "line 1: header 'code,input_v,held_v,overshoot_pct' expected"),
    ("trim_field_count.csv", "line 8: 3 fields, 4 expected"),
    ("trim_not_number.csv", "line 12: held_v '-0.39b6' is not a number"),
    ("trim_code_fractional.csv", "line 6: code '2.5' is not a trim code 0 to 7"),
    ("trim_code_negative.csv", "line 2: code '-1' is not a trim code 0 to 7"),
    ("trim_code_out_of_range.csv", "line 18: code '8' is not a trim code 0 to 7"),
    ("trim_empty_field.csv", "line 9: held_v missing"),
    ("trim_code_one_row.csv", "code 3 has one reading (line 8)"),
    ("trim_last_code_one_row.csv", "code 7 has one reading (line 16)"),
    ("trim_code_absent.csv", "code 4 absent; codes 0 to 7 needed"),
    ("trim_last_code_absent.csv", "code 7 absent; codes 0 to 7 needed"),
    ("trim_nan.csv", "line 10: held_v is nan, not a finite reading"),
    ("trim_inf.csv", "line 14: overshoot_pct is inf, not a finite reading"),
    ("trim_overshoot_negative.csv", "line 4: overshoot_pct -3.1 is negative"),
    ("trim_code_three_rows.csv", "line 12: third reading at code 4"),
    ("trim_input_twice.csv", "line 11: input -0.4 V read twice at code 4"),
    ("trim_out_of_order.csv", "line 8: code 2 after code 3; codes must ascend"),
    ("trim_overshoot_differs.csv", "code 5: overshoot 6.5% on line 12, 7.5% on line 13"),
    ("trim_inputs_differ.csv", "code 7 held at -0.3, 0.4 V (lines 16, 17), not at the -0.4, 0.4 V of code 0"),
]


def refused(err, name, problem):
    assert err.endswith("\n") and err.count("\n") == 1
    assert err.startswith(f"{CASES / name}: ")
    assert problem in err


@pytest.mark.parametrize("name, problem", GARBLED)
def test_garbled_log(name, problem, capsys, monkeypatch):
    status, out, err = run(name, capsys, monkeypatch)
    assert status == 2
    assert out == ""
    refused(err, name, problem)


def test_no_eligible_code(capsys, monkeypatch):
    # Code 0 overshoots exactly 10%, the others more
    status, out, err = run("trim_no_eligible.csv", capsys, monkeypatch)
    assert status == 1
    assert out == ""
    refused(err, "trim_no_eligible.csv", "no eligible code: every code overshoots 10.0% or more")


@pytest.mark.parametrize("name, status", [("trim_header_wrong.csv", 2), ("trim_nan.csv", 2),
                                          ("trim_out_of_order.csv", 2), ("trim_no_eligible.csv", 1)])
def test_refusal_through_the_command(name, status):
    done = command(name)
    assert done.returncode == status
    assert done.stdout == ""
    refused(done.stderr, name, dict(GARBLED).get(name, "no eligible code"))


def test_usage_and_unreadable_log(tmp_path, capsys):
    assert main([]) == 2
    assert "usage: python3 -m spicla.trim READINGS.csv" in capsys.readouterr().err
    assert main([str(tmp_path / "absent.csv")]) == 2
    out, err = capsys.readouterr()
    assert out == "" and "cannot read" in err and err.count("\n") == 1
