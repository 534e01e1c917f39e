import pathlib
import re

import pytest

from lynrow import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_committed_netlists_match_the_generator():
    for path, text in netlist.outputs().items():
        assert (ROOT / path).read_text() == text, f"{path} differs from python3 -m lynrow.netlist"


def test_logic_ports_follow_the_cosim_root():
    # the bridge order must be the Verilog root's, top bit first
    ports = netlist.logic_ports()
    assert ports[:5] == ["VDD", "VSS", "CLK", "RSTN", "WAKE"]
    assert ports.index("SEL0") < ports.index("RST0") < ports.index("VRD0")
    verilog = (ROOT / "rtl/lynrow_logic.sv").read_text()
    assert "assign dout_high = dout[77:64];" in verilog
    assert len(netlist.CONTROLS) == 77 - 64 + 1
    assert netlist.CONTROLS[0] == "CLAMP" and netlist.CONTROLS[-1] == "RST"


def test_instances_have_as_many_nodes_as_ports():
    text = netlist.logic_netlist().replace("\n+", " ")
    subckt = re.search(r"^\.subckt logic (.*?) params:", text, re.M).group(1).split()
    instance = netlist.logic_instance().replace("\n+", " ").split()
    assert len(instance) - 2 == len(subckt)
    column = netlist.column_netlist().replace("\n+", " ")
    ports = re.search(r"^\.subckt column (.*)$", column, re.M).group(1).split()
    assert len(netlist.column_instance().replace("\n+", " ").split()) - 2 == len(ports)


def test_t1_and_t2_comparators_decide_on_their_preamplifiers():
    lines = {line.split()[0]: line.split() for line in netlist.COLUMN_BODY.splitlines()
             if line.startswith("x")}
    preamp_ports = (ROOT / "spice/preamp.spice").read_text().split("\n.subckt preamp ")[1].splitlines()[0].split()
    assert preamp_ports == ["VDD", "VSS", "PD", "AZ", "VREF", "TAP", "OUT", "OUTP", "OUTN"]
    for k in (1, 2):
        preamp = dict(zip(preamp_ports, lines[f"xpre{k}"][1:-1]))
        assert preamp["TAP"] == f"T{k}" and preamp["OUT"] == "OUT" and preamp["AZ"] == "AZ"
        # strongarm ports VDD VSS CLK TRK INP INN Q, INP rising with the tap above OUT
        assert lines[f"xcmp{k}"][5:7] == [preamp["OUTP"], preamp["OUTN"]]
    for k in range(3, 8):
        assert lines[f"xcmp{k}"][5:7] == [f"T{k}", "OUT"]
    assert "xpre3" not in lines


CASE = ROOT / "tests" / "cases" / "netlist"


def test_select_device_of_the_pixel():
    assert netlist.select_device() == ["sky130_fd_pr__nfet_01v8", "w=4", "l=0.15", "ad=0.58", "as=1.16",
                                       "pd=2.58", "ps=8.58"]


def test_select_device_over_a_continued_line():
    assert netlist.select_device(CASE / "pixel_continued.spice") == [
        "sky130_fd_pr__nfet_01v8", "w=3", "l=0.18", "ad=0.44", "as=0.87", "pd=2.1", "ps=6.6"]


def test_select_device_without_junction_areas_fails():
    with pytest.raises(ValueError, match="ad, as"):
        netlist.select_device(CASE / "pixel_no_area.spice")


def test_missing_select_device_fails(tmp_path):
    path = tmp_path / "pixel.spice"
    path.write_text(".subckt pixel VDD VSS RST VRD SEL PIX COL\n.ends\n")
    with pytest.raises(ValueError, match="no xselect"):
        netlist.select_device(path)
    with pytest.raises(FileNotFoundError):
        netlist.select_device(tmp_path / "absent.spice")


def test_slice_carries_the_select_device_of_the_pixel():
    devices = [line for line in netlist.slice_netlist().splitlines() if line.startswith("xselect")]
    assert len(devices) == (netlist.ROWS - 1) // netlist.SLICE_GROUP
    assert all(" ".join(netlist.select_device()) in line for line in devices)
