import pytest

from wadi.netlist import NetlistError, gate_source_copy, net_capacitance, spice_number, swap_cell

NETLIST = """* extracted
.subckt wadi_core WL0 BL0 VDD VSS
X0 BL0 WL0 x1_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 BL0 VSS 1.5f
C1 BL0 x1_q 0.25fF
C2 VBC0 VSS 2e-15
C3 VBC0
+ VSS 3.0f
c4 bl0 VSS 0.5f
.ends
.subckt wadi_cell BL VSS
C0 BL VSS 0.125f
.ends
"""


def test_numbers_with_suffixes():
    assert spice_number("1.5f") == pytest.approx(1.5e-15)
    assert spice_number("0.25fF") == pytest.approx(0.25e-15)
    assert spice_number("2e-15") == pytest.approx(2e-15)
    assert spice_number("4meg") == pytest.approx(4e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(NetlistError):
        spice_number("f1.5")


def test_every_capacitor_on_the_net_counts_once():
    assert net_capacitance(NETLIST, "wadi_core", "BL0") == pytest.approx(2.25e-15)
    assert net_capacitance(NETLIST, "wadi_core", "vbc0") == pytest.approx(5e-15)
    assert net_capacitance(NETLIST, "wadi_cell", "BL") == pytest.approx(0.125e-15)
    assert net_capacitance(NETLIST, "wadi_core", "WL0") == 0


def test_missing_subcircuit_or_garbled_card_fails():
    with pytest.raises(NetlistError):
        net_capacitance(NETLIST, "wadi_hdr", "VBC")
    with pytest.raises(NetlistError):
        net_capacitance(NETLIST.replace("0.5f", "half"), "wadi_core", "BL0")


CELL = """.subckt cell A B VDD VSS
X1 B A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42
+ l=0.15
X2 B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 A VSS 1f
.ends cell
"""


def test_gate_source_copy():
    copy = gate_source_copy(CELL, "cell", "cell_aged", {"X1": "dc {shift}"})
    lines = copy.splitlines()
    assert lines[0] == ".subckt cell_aged A B VDD VSS"
    assert lines[1] == "Vx1_gate x1_gate A dc {shift}"
    assert lines[2].split()[:3] == ["X1", "B", "x1_gate"] and lines[2].endswith("l=0.15")
    assert lines[3].split()[2] == "A" and lines[-1] == ".ends cell_aged"
    with pytest.raises(NetlistError):
        gate_source_copy(CELL, "cell", "cell_aged", {"X9": "dc 0"})
    with pytest.raises(NetlistError):
        gate_source_copy(CELL, "other", "other_aged", {})
    with pytest.raises(NetlistError):
        gate_source_copy(CELL.replace(".ends cell\n", ""), "cell", "cell_aged", {})


def test_swap_cell():
    body = "X6 a b c wadi_cell\nX7 a b c wadi_cell\nX17 a b c wadi_cell\n"
    assert swap_cell(body, "X7", "wadi_cell", "wadi_cell_aged").splitlines() == [
        "X6 a b c wadi_cell", "X7 a b c wadi_cell_aged", "X17 a b c wadi_cell"]
    with pytest.raises(NetlistError):
        swap_cell(body, "X8", "wadi_cell", "wadi_cell_aged")
