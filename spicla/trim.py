"""Trim code search for the tester: least gain error among codes that do not overshoot."""

import collections.abc
import dataclasses
import math
import re
import sys

import numpy as np

from spicla.measure import gain_error_pct

CODES = range(8)
OVERSHOOT_LIMIT_PCT = 10.0

# Gain errors that differ only by arithmetic rounding are a tie, so the lower code wins
# whatever the last bits of two equal readings.
TIE_PCT = 1e-9


class TrimError(Exception):
    pass


class BadReading(TrimError, ValueError):
    pass


class NoEligibleCode(TrimError):
    pass


@dataclasses.dataclass(frozen=True)
class TrimResult:
    code: int
    gain_error_pct: dict  # by code
    overshoot_pct: dict  # by code
    held: dict  # by code, outputs at the two inputs
    inputs: tuple


def _reading(value, what):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise BadReading(f"{what}: not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise BadReading(f"{what}: {value}")
    return value


def _codes(codes):
    codes = list(codes)
    for code in codes:
        if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) or code not in CODES:
            raise ValueError(f"not a trim code: {code!r}")
    if not codes or len(set(codes)) != len(codes):
        raise ValueError(f"codes must be distinct and not empty: {codes}")
    return sorted(int(code) for code in codes)


def _by_code(readings, what):
    if isinstance(readings, collections.abc.Mapping):
        return dict(readings)
    if isinstance(readings, (str, bytes)) or not isinstance(readings, collections.abc.Sequence):
        raise BadReading(f"{what}: not a list or mapping by code ({readings!r})")
    return dict(enumerate(readings))


def choose(gain_errors, overshoots, limit=OVERSHOOT_LIMIT_PCT):
    """The code of least |gain error| among those overshooting less than limit; ties to the lower code.

    Readings come by code, as mappings or as lists indexed by code.
    """
    gain_errors = _by_code(gain_errors, "gain errors")
    overshoots = _by_code(overshoots, "overshoots")
    if set(gain_errors) != set(overshoots):
        raise BadReading(f"codes differ: {sorted(gain_errors)} and {sorted(overshoots)}")
    best, least = None, math.inf
    for code in _codes(gain_errors):
        error = abs(_reading(gain_errors[code], f"gain error at code {code}"))
        overshoot = _reading(overshoots[code], f"overshoot at code {code}")
        if overshoot < 0:
            raise BadReading(f"overshoot at code {code}: {overshoot}")
        if overshoot < limit and error < least - TIE_PCT:
            best, least = code, error
    if best is None:
        raise NoEligibleCode(f"every code overshoots {limit}% or more: {overshoots}")
    return best


def search(tester, codes=CODES, inputs=(-0.4, 0.4)):
    """Hold both inputs and read the overshoot at each code in ascending order, then choose."""
    codes = _codes(codes)
    inputs = tuple(_reading(value, "input") for value in inputs)
    if len(inputs) != 2 or inputs[0] == inputs[1]:
        raise ValueError(f"two distinct inputs needed: {inputs}")

    held, gain_errors, overshoots = {}, {}, {}
    for code in codes:
        held[code] = tuple(_reading(tester.held(code, vin), f"held output at code {code}, input {vin}")
                           for vin in inputs)
        gain_errors[code] = gain_error_pct(inputs, held[code])
        overshoots[code] = _reading(tester.overshoot(code), f"overshoot at code {code}")

    return TrimResult(choose(gain_errors, overshoots), gain_errors, overshoots, held, inputs)


# TESTER LOG

HEADER = "code,input_v,held_v,overshoot_pct"
FIELDS = HEADER.split(",")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


@dataclasses.dataclass(frozen=True)
class Row:
    line: int
    input_v: float
    held_v: float
    overshoot_pct: float


class LoggedTester:
    """Readings of a tester log, served to search as the bench would measure them."""

    def __init__(self, rows):
        self.rows = rows  # by code, two each

    def held(self, code, vin):
        return next(row.held_v for row in self.rows[code] if row.input_v == vin)

    def overshoot(self, code):
        return self.rows[code][0].overshoot_pct


def _code_field(text, line):
    text = text.strip()
    if not text:
        raise BadReading(f"line {line}: code missing")
    if not re.fullmatch(r"\d+", text) or int(text) not in CODES:
        raise BadReading(f"line {line}: code {text!r} is not a trim code {CODES[0]} to {CODES[-1]}")
    return int(text)


def _number_field(text, name, line):
    text = text.strip()
    if not text:
        raise BadReading(f"line {line}: {name} missing")
    if not NUMBER.fullmatch(text):
        try:
            float(text)
        except ValueError:
            raise BadReading(f"line {line}: {name} {text!r} is not a number") from None
        raise BadReading(f"line {line}: {name} is {text}, not a finite reading")
    value = float(text)
    if not math.isfinite(value):
        raise BadReading(f"line {line}: {name} is {text}, not a finite reading")
    return value


def _volts(values):
    return ", ".join(f"{value:g}" for value in values) + " V"


def read_log(text):
    """Rows by code of a tester log: two DC inputs at every code 0 to 7, codes ascending.

    Every code must be held at the same two inputs, in either order, and repeat its
    overshoot on both rows.
    """
    lines = text.splitlines()
    if not lines or lines[0] != HEADER:
        raise BadReading(f"line 1: header {HEADER!r} expected")

    rows = {}
    for line, content in enumerate(lines[1:], 2):
        if not content.strip():
            continue
        fields = content.split(",")
        if len(fields) != len(FIELDS):
            raise BadReading(f"line {line}: {len(fields)} fields, {len(FIELDS)} expected")
        code = _code_field(fields[0], line)
        row = Row(line, *(_number_field(text, name, line) for text, name in zip(fields[1:], FIELDS[1:])))
        if row.overshoot_pct < 0:
            raise BadReading(f"line {line}: overshoot_pct {row.overshoot_pct:g} is negative")
        if rows and code < max(rows):
            raise BadReading(f"line {line}: code {code} after code {max(rows)}; codes must ascend")
        at_code = rows.setdefault(code, [])
        if len(at_code) == 2:
            raise BadReading(f"line {line}: third reading at code {code}; two expected")
        if at_code and at_code[0].input_v == row.input_v:
            raise BadReading(f"line {line}: input {row.input_v:g} V read twice at code {code}")
        at_code.append(row)

    inputs = None
    for code in CODES:
        if code not in rows:
            raise BadReading(f"code {code} absent; codes {CODES[0]} to {CODES[-1]} needed")
        first, *others = rows[code]
        if not others:
            raise BadReading(f"code {code} has one reading (line {first.line}); two inputs needed")
        second = others[0]
        if first.overshoot_pct != second.overshoot_pct:
            raise BadReading(f"code {code}: overshoot {first.overshoot_pct:g}% on line {first.line}, "
                             f"{second.overshoot_pct:g}% on line {second.line}")
        held_at = (first.input_v, second.input_v)
        if inputs is None:
            inputs = held_at
        elif set(held_at) != set(inputs):
            raise BadReading(f"code {code} held at {_volts(held_at)} (lines {first.line}, {second.line}), "
                             f"not at the {_volts(inputs)} of code {CODES[0]}")
    return inputs, rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m spicla.trim READINGS.csv", file=sys.stderr)
        return 2
    path = argv[0]
    try:
        with open(path, encoding="utf-8-sig") as log:
            text = log.read()
    except (OSError, UnicodeDecodeError) as error:
        print(f"{path}: cannot read: {error}", file=sys.stderr)
        return 2

    # A bad log exits 2 (test again), a part with no eligible code exits 1 (reject it).
    try:
        inputs, rows = read_log(text)
        result = search(LoggedTester(rows), CODES, inputs)
    except BadReading as error:
        print(f"{path}: {error}", file=sys.stderr)
        return 2
    except NoEligibleCode as error:
        print(f"{path}: no eligible code: {error}", file=sys.stderr)
        return 1

    print(f"{'code':>4}  {'gain error %':>12}  {'overshoot %':>11}")
    for code in CODES:
        print(f"{code:>4}  {result.gain_error_pct[code]:>+12.3f}  {result.overshoot_pct[code]:>11.2f}")
    print(f"code = {result.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
