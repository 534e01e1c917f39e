import pytest

from lynrow import leakage

CASES = "tests/cases/leakage"


def test_two_cells_known_answer():
    # the nand counts at its worst state (10 nW), the tie at its cell value (3 nW), over 1.5 V
    cells, voltage = leakage.read_liberty(f"{CASES}/two_cells.lib")
    assert cells["test_nand"] == pytest.approx(10e-9)
    assert cells["test_tie"] == pytest.approx(3e-9)
    assert voltage == pytest.approx(1.5)
    counts = leakage.read_netlist(f"{CASES}/netlist.json", "encoder")
    assert leakage.total_current(counts, cells, voltage) == pytest.approx(23e-9 / 1.5)


def test_cell_missing_from_the_liberty_fails():
    cells, voltage = leakage.read_liberty(f"{CASES}/two_cells.lib")
    counts = leakage.read_netlist(f"{CASES}/netlist_unknown_cell.json", "encoder")
    with pytest.raises(leakage.LeakageError, match="test_latch"):
        leakage.total_current(counts, cells, voltage)


def test_garbled_liberty_fails():
    with pytest.raises(leakage.LeakageError, match="unreadable line"):
        leakage.read_liberty(f"{CASES}/garbled.lib")


def test_missing_inputs_fail():
    with pytest.raises(leakage.LeakageError, match="no such file"):
        leakage.read_liberty(f"{CASES}/missing.lib")
    with pytest.raises(leakage.LeakageError, match="no such file"):
        leakage.read_netlist(f"{CASES}/missing.json", "encoder")
    with pytest.raises(leakage.LeakageError, match="no module"):
        leakage.read_netlist(f"{CASES}/netlist.json", "sequencer")
