"""Known answers and bad input for the netlist reader."""

from pathlib import Path

import pytest

from tools import netlist

CASES = Path(__file__).resolve().parent / "cases"


def test_values():
    assert netlist.value("2u") == pytest.approx(2e-6)
    assert netlist.value("39.2u") == pytest.approx(39.2e-6)
    assert netlist.value("1meg") == pytest.approx(1e6)
    assert netlist.value("1m") == pytest.approx(1e-3)
    assert netlist.value("40f") == pytest.approx(40e-15)
    with pytest.raises(netlist.NetlistError):
        netlist.value("2x")


def test_known_netlist():
    cells = netlist.read(CASES / "two_cells.spice")
    assert sorted(cells) == ["inner", "outer"]
    inner = cells["inner"]
    assert inner.ports == ["a", "b", "vss"]
    assert [i.name for i in inner.instances] == ["xm1", "xm2"]
    assert inner.instances[1].params == {"w": "4u", "l": "1u", "ng": "2"}
    assert inner.instances[1].nodes == ["b", "a", "vss", "vss"]
    assert cells["outer"].primitives == [(13, "r1 a b 1k")]


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse(".subckt a x y\nxm1 x y y y sg13_hv_nmos w=1u l=1u\n")


def test_garbled_continuation_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.parse("+ w=1u\n")


def test_missing_file_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read(CASES / "absent.spice")
