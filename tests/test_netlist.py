import pathlib
import re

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
