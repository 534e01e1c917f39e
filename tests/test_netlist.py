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


def subckt_ports(text, name):
    return re.search(rf"^\.subckt {name} (.*)$", text.replace("\n+", " "), re.M).group(1).split()


def test_decode_slice_reads_four_pixels_on_their_own_lines():
    text = netlist.slice_netlist("decode_slice", 4, 10)
    rows = [line.split() for line in text.splitlines() if line.startswith("xrow")]
    assert [words[:9] for words in rows] == [
        ["xrow0", "VDD", "VSS", "SEL0", "RST0", "VRD0", "col0", "col1", "PIX0"],
        ["xrow1", "VDD", "VSS", "SEL1", "RST1", "VRD1", "col1", "col2", "PIX1"],
        ["xrow2", "VDD", "VSS", "SEL2", "RST2", "VRD2", "col2", "col3", "PIX2"],
        ["xrow3", "VDD", "VSS", "SEL3", "RST3", "VRD3", "col3", "col4", "PIX3"]]
    ports = subckt_ports(text, "decode_slice")
    assert len(ports) == len(set(ports)) == 5 + 12 + 7 + 7 + 4


def test_decode_slice_hangs_sixty_idle_rows_on_the_wire():
    lines = netlist.slice_netlist("decode_slice", 4, 10).splitlines()
    wires = [line.split() for line in lines if line.startswith("rwire")]
    assert len(wires) == 60
    assert wires[0][1:3] == ["col4", "col5"] and wires[-1][1:3] == ["col63", "COL"]
    devices = [line.split() for line in lines if line.startswith("xselect")]
    assert [words[3] for words in devices] == ["col9", "col19", "col29", "col39", "col49", "col59"]
    assert all("m=10" in words and "mult=10" in words for words in devices)
    assert [line.split()[3] for line in lines if line.startswith("rsel")] == ["250.0"] * 6


def test_one_pixel_slice_keeps_its_ports_and_groups():
    text = netlist.slice_netlist()
    assert subckt_ports(text, "column_slice") == netlist.slice_ports()
    assert "SEL" in netlist.slice_ports() and "PIX" in netlist.slice_ports()
    devices = [line.split()[3] for line in text.splitlines() if line.startswith("xselect")]
    assert devices == ["col5", "col14", "col23", "col32", "col41", "col50", "col59"]


def test_slice_with_uneven_groups_fails():
    with pytest.raises(ValueError, match="60 idle rows"):
        netlist.slice_netlist("decode_slice", 4, 9)
    with pytest.raises(ValueError):
        netlist.slice_netlist("decode_slice", 0, 1)


def test_decode_bench_connects_every_port_of_the_slice():
    deck = (ROOT / "benches/include/decode_bench.spice").read_text().replace("\n+", " ")
    instance = next(line.split() for line in deck.splitlines() if line.startswith("xslice"))
    assert instance[-1] == "decode_slice"
    ports = netlist.slice_ports(netlist.DECODE_ROWS)
    assert len(instance) - 2 == len(ports)
    nodes = dict(zip(ports, instance[1:-1]))
    assert [nodes[f"SEL{row}"] for row in range(4)] == ["sel0", "sel1", "sel2", "sel3"]
    assert [nodes[f"PIX{row}"] for row in range(4)] == ["pix0", "pix1", "pix2", "pix3"]
    assert nodes["CLKCL"] == "clkcl" and nodes["Q7"] == "q7"


@pytest.mark.parametrize("deck", ["decode_mismatch", "decode_staircase"])
def test_decode_decks_share_the_bench_and_read_their_own_stimulus(deck):
    includes = [line.split()[1] for line in (ROOT / f"benches/{deck}.sp").read_text().splitlines()
                if line.startswith(".include")]
    assert includes == ["$ROOT/benches/include/decode_bench.spice", f"$ROOT/benches/include/{deck}_stimulus.spice"]
