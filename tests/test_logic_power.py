import pytest

from lynrow import logic_power

CASES = "tests/cases/logic_power"
NAMES = {"test_dff", "test_inv"}


def estimate(netlist="netlist.json", liberty="two_cells.lib"):
    ports, cells = logic_power.read_netlist(f"{CASES}/{netlist}", "encoder")
    library = logic_power.read_liberty(f"{CASES}/{liberty}", {cell_type for cell_type, _ in cells})
    return logic_power.switching_power(ports, cells, library, clock_hz=100e6, row_hz=5e6, row_transitions=2,
                                       clocks=["clk"], static=[], output_load=10e-15)


def test_pin_energies_and_capacitances():
    pins, voltage, capacitance_unit, energy_unit = logic_power.read_liberty(f"{CASES}/two_cells.lib", NAMES)
    assert voltage == pytest.approx(1.5)
    assert capacitance_unit == pytest.approx(1e-12)
    assert energy_unit == pytest.approx(1e-12)
    # clock: rise and fall averaged point by point, largest at the fast edge (0.020 pJ)
    assert pins["test_dff"]["CLK"].energy == pytest.approx(0.020)
    assert pins["test_dff"]["CLK"].capacitance == pytest.approx(0.0025)
    assert pins["test_dff"]["CLK"].clock
    # a negative average counts as zero
    assert pins["test_dff"]["D"].energy == 0.0
    # split model: rise and fall sum to 0.02 pJ at every point
    assert pins["test_dff"]["Q"].energy == pytest.approx(0.010)
    # scalar rise of zero against the fall table
    assert pins["test_inv"]["Y"].energy == pytest.approx(0.005)
    assert pins["test_inv"]["A"].energy == 0.0


def test_two_cell_known_answer():
    parts = estimate()
    # clock: 2 x 100 MHz x 0.020 pJ, and 2.5 fF at 1.5 V at 100 MHz
    assert parts["clock_pins"] == pytest.approx(4.0e-6)
    assert parts["clock_charge"] == pytest.approx(0.5625e-6)
    # data at 10 M transitions a second: d 1 fF; Q 0.010 pJ and 4 fF; out 0.005 pJ and 10 fF
    assert parts["data"] == pytest.approx(1e7 * (1.125e-15 + 1.45e-14 + 1.625e-14))
    assert sum(parts.values()) == pytest.approx(4.88125e-6)


def test_static_input_draws_nothing():
    ports, cells = logic_power.read_netlist(f"{CASES}/netlist.json", "encoder")
    library = logic_power.read_liberty(f"{CASES}/two_cells.lib", NAMES)
    parts = logic_power.switching_power(ports, cells, library, 100e6, 5e6, 2, ["clk"], ["d"], 10e-15)
    assert parts["data"] == pytest.approx(1e7 * (1.45e-14 + 1.625e-14))


POWER_A = """internal_power () {
    rise_power ("scalar") { values("0.0100000000"); }
    fall_power ("scalar") { values("0.0100000000"); }
}"""
POWER_B = POWER_A.replace("0.0100000000", "0.0300000000")


@pytest.mark.parametrize("groups", [(POWER_A, POWER_B), (POWER_B, POWER_A)])
def test_largest_group_in_either_order(groups):
    text = 'cell ("x") { pin ("A") { direction : "input"; capacitance : 0.001; %s %s } }' % groups
    pins = logic_power.cell_pins(logic_power.parse_group(text, "case"), {}, "case")
    assert pins["A"].energy == pytest.approx(0.030)


@pytest.mark.parametrize("values", ['"0.0100000000, 0.0400000000"', '"0.0400000000, 0.0100000000"'])
def test_largest_point_in_either_order(values):
    text = ('internal_power () { rise_power ("t") { index_1("0.01, 1.5"); values(%s); } '
            'fall_power ("t") { index_1("0.01, 1.5"); values("0.0200000000, 0.0200000000"); } }') % values
    group = logic_power.parse_group(text, "case")
    assert logic_power.toggle_energy(group, {}, "case") == pytest.approx(0.030)


def test_cell_missing_from_the_liberty_fails():
    with pytest.raises(logic_power.PowerError, match="test_nand"):
        estimate(netlist="netlist_unknown_cell.json")


@pytest.mark.parametrize("liberty, message", [("garbled.lib", "unreadable table value"),
                                              ("table_shape.lib", "does not match its index"),
                                              ("missing.lib", "no such file")])
def test_garbled_or_missing_liberty_fails(liberty, message):
    with pytest.raises(logic_power.PowerError, match=message):
        estimate(liberty=liberty)


@pytest.mark.parametrize("text", ['cell ("x") { pin ("A") { direction : "input"; ', 'cell ("x") { area 3.2; }', ""])
def test_truncated_or_unreadable_group_fails(text):
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_group(text, "case")


def test_clock_reaching_a_data_pin_fails():
    with pytest.raises(logic_power.PowerError, match="on clock net"):
        estimate(netlist="netlist_clock_to_data.json")


def test_missing_netlist_or_module_fails():
    with pytest.raises(logic_power.PowerError, match="no such file"):
        logic_power.read_netlist(f"{CASES}/missing.json", "encoder")
    with pytest.raises(logic_power.PowerError, match="module sequencer"):
        logic_power.read_netlist(f"{CASES}/netlist.json", "sequencer")
