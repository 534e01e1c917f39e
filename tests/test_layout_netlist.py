import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "extraction"

spec = importlib.util.spec_from_file_location("layout_netlist", ROOT / "layout" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)


def converted():
    ports = netlist.schematic_ports(CASE / "pair.spice", "pair")
    return netlist.convert((CASE / "pair.magic.spice").read_text(), ports, "pair")


def test_ports_follow_the_schematic_order():
    assert converted().splitlines()[0] == ".subckt pair VSS INP INN OUT BIAS"


def test_merged_fingers_keep_the_whole_area_for_mismatch():
    lines = converted().splitlines()
    pair = [line for line in lines if line.startswith(("X0 ", "X1 "))]
    assert len(pair) == 2
    assert all("mult=8 m=8" in line and "M=8" not in line for line in pair)
    tail = [line for line in lines if line.startswith("X2 ")][0]
    assert "mult=" not in tail and " m=" not in tail


def test_capacitors_are_kept():
    assert sum(line.startswith("C") for line in converted().splitlines()) == 2


def test_capacitor_order_of_the_extraction_does_not_matter():
    text = (CASE / "pair.magic.spice").read_text()
    lines = text.splitlines()
    capacitors = [index for index, line in enumerate(lines) if line.startswith("C")]
    swapped = list(lines)
    swapped[capacitors[0]], swapped[capacitors[1]] = lines[capacitors[1]], lines[capacitors[0]]
    ports = netlist.schematic_ports(CASE / "pair.spice", "pair")
    once = netlist.convert(text, ports, "pair")
    assert once == netlist.convert("\n".join(swapped), ports, "pair")
    assert [line.split()[0] for line in once.splitlines() if line.startswith("C")] == ["C0", "C1"]


def test_port_missing_from_the_layout_fails():
    with pytest.raises(netlist.NetlistError, match="CLK"):
        netlist.convert((CASE / "pair.magic.spice").read_text(), ["VSS", "CLK"], "pair")


def test_two_subcircuits_fail():
    text = (CASE / "pair.magic.spice").read_text()
    with pytest.raises(netlist.NetlistError):
        netlist.convert(text + text, ["VSS"], "pair")


def test_garbled_element_fails():
    text = (CASE / "pair.magic.spice").read_text().replace("C1 a_10_20#", "Q1 a_10_20#")
    with pytest.raises(netlist.NetlistError, match="unexpected element"):
        netlist.convert(text, ["VSS"], "pair")


def test_missing_schematic_cell_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.schematic_ports(CASE / "pair.spice", "nopair")
