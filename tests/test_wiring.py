import pytest

from spicla import wiring

NETLIST = """* top, extracted
.subckt top a b c
X0 a b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a b 2e-15
Cw1 b a 1f
Cw2 a vss 0.003p
Cw3 c vss 4.0e-15 $ wire
.ends top
.subckt other a
Cw0 a vss 1n
.ends other
"""


def test_known_values_and_pairs_in_either_order():
    table = wiring.capacitors(NETLIST, "top")
    assert table[("a", "b")] == pytest.approx(3e-15)
    assert wiring.coupling(table, "b", "a") == pytest.approx(3e-15)
    assert wiring.total(table, "a") == pytest.approx(6e-15)
    assert wiring.total(table, "c") == pytest.approx(4e-15)
    assert wiring.coupling(table, "b", "c") == 0.0


def test_mismatch_is_the_same_whichever_net_is_larger():
    table = wiring.capacitors(NETLIST, "top")
    # a 6 fF, c 4 fF: 2 fF of a 5 fF mean
    assert wiring.mismatch_pct(table, "a", "c") == pytest.approx(40.0)
    assert wiring.mismatch_pct(table, "c", "a") == pytest.approx(40.0)


def test_units():
    assert wiring.value("4.36e-17") == pytest.approx(4.36e-17)
    assert wiring.value("12.5f") == pytest.approx(12.5e-15)
    assert wiring.value("0.1pF") == pytest.approx(1e-13)
    assert wiring.value("1meg") == pytest.approx(1e6)


@pytest.mark.parametrize("text", ["", "abc", "1e-15x", "-1f", "nan", "inf"])
def test_garbled_values_fail(text):
    with pytest.raises(ValueError):
        wiring.value(text)


def test_missing_cell_net_or_capacitors_fail():
    table = wiring.capacitors(NETLIST, "top")
    with pytest.raises(ValueError):
        wiring.capacitors(NETLIST, "absent")
    with pytest.raises(ValueError):
        wiring.total(table, "d")
    with pytest.raises(ValueError):
        wiring.capacitors(".subckt bare a\nX0 a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends bare\n", "bare")


def test_capacitor_line_with_extra_fields_fails():
    with pytest.raises(ValueError):
        wiring.capacitors(".subckt top a\nC0 a vss 1f m=2\n.ends top\n", "top")
