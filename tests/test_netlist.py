import pytest

from spicla.netlist import diode_areas, find_mos, ports, rewire, rewire_net, subckt

SCHEMATIC = """* two cross-coupled loads and a tail
.subckt pair vdd vss x1 x2 cm
XM5A1 x1 x2 s1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=2 $ side 1
XM5A2 x2 x1 s2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=2 $ side 2
XM41 p1 x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=2
XM71 x1 cm vss vss sky130_fd_pr__nfet_01v8 W=2 L=4
XR1 x1 cm vss sky130_fd_pr__res_high_po_0p35 l=10
.ends pair
"""

# as Magic writes it: renumbered, one device a finger, source and drain swapped on X2
EXTRACTED = """.subckt pair vdd vss x1 x2 cm
X0 x1 x2 s1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X1 x2 x1 s2 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X2 s1 x2 x1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X3 vdd x1 p1 vdd sky130_fd_pr__pfet_01v8_lvt
+ ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X4 x2 x1 s2 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=2
X5 vss cm x1 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X6 x1 cm vss sky130_fd_pr__res_high_po_0p35 l=10
C0 x1 x2 1.2f
.ends
"""


def test_schematic_devices_found_by_nets():
    lines = subckt(SCHEMATIC, "pair")
    assert find_mos(lines, "x2", "x1") == ["XM5A1"]
    assert find_mos(lines, "x1", "x2") == ["XM5A2"]
    assert find_mos(lines, "cm", "x1") == ["XM71"]


def test_extracted_fingers_found_with_source_and_drain_swapped():
    lines = subckt(EXTRACTED, "pair")
    assert find_mos(lines, "x2", "x1") == ["X0", "X2"]
    assert find_mos(lines, "x1", "x2") == ["X1", "X4"]
    assert find_mos(lines, "CM", "X1") == ["X5"]


def test_resistor_is_no_mos():
    # X6 has cm on its second terminal and x1 on its first, but it is a resistor
    assert find_mos(subckt(EXTRACTED, "pair"), "cm", "x1") == ["X5"]


def test_missing_device_raises():
    with pytest.raises(ValueError, match="gate on d1"):
        find_mos(subckt(EXTRACTED, "pair"), "d1", "a1")


def test_rewire_net_moves_the_swapped_terminal():
    lines = rewire_net(subckt(EXTRACTED, "pair"), "X5", "x1", "x1m")
    assert "X5 vss cm x1m vss sky130_fd_pr__nfet_01v8" in lines[6]
    with pytest.raises(ValueError):
        rewire_net(lines, "X5", "x1", "x1m")


def test_gate_rewired_on_every_finger():
    lines = subckt(EXTRACTED, "pair")
    for device in find_mos(lines, "x2", "x1"):
        lines = rewire(lines, device, 1, "g51")
    assert [line.split()[2] for line in lines[1:4]] == ["g51", "x1", "g51"]
    with pytest.raises(ValueError):
        find_mos(lines, "x2", "x1")


DIODES = """.subckt top VSS clk trim0
X164 VSS trim0 sky130_fd_pr__diode_pw2nd_05v5 perim=2.6 area=0.4225
X420 VSS clk sky130_fd_pr__diode_pw2nd_05v5 perim=2.6 area=0.4225
X421 VSS clk sky130_fd_pr__diode_pw2nd_05v5 perim=2 area=0.25
X5 vss clk x1 vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
.ends
"""


def test_diode_areas_add_up_by_cathode():
    assert diode_areas(subckt(DIODES, "top")) == pytest.approx({"trim0": 0.4225, "clk": 0.6725})


def test_ports_of_a_subcircuit():
    assert ports(subckt(DIODES, "top")) == ["VSS", "clk", "trim0"]


def test_diode_without_area_fails():
    with pytest.raises(ValueError, match="area"):
        diode_areas(subckt(DIODES.replace(" area=0.25", ""), "top"))
