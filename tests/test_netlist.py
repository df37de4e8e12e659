import pytest

from wadi.netlist import NetlistError, net_capacitance, spice_number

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
