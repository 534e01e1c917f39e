import numpy as np
import pytest

from lynrow import readout, stimulus, threshold1, timing
from tables import write_table

VDD = 1.8
HALF = timing.HALF_NS * 1e-9


def slice_table(path, true_t1, reads=threshold1.SLICE_READS):
    """clkc and q1 of the slice: the latch takes each decision in the middle of c15 and holds it
    to the next, and clkc falls one logic delay after the edge that ends c15."""
    time = np.arange(0, (stimulus.slice_decision_us()[-1] + 0.1) * 1e-6, 0.5e-9)
    clkc = np.zeros_like(time)
    q1 = np.zeros_like(time)
    first = stimulus.slice_decision_us()[0] * 1e-6 - stimulus.SLICE_RELEASE_US * 1e-6
    edges = [stimulus.SLICE_FIRST_EDGE_US * 1e-6 + 280 * timing.CLOCK_NS * 1e-9]
    edges += [decision * 1e-6 for decision in stimulus.slice_decision_us()]
    assert first > 0
    # the power-on row reads high, so an off-by-one read shows
    levels = [True] + [charge > true_t1 for charge in stimulus.threshold1_charges()]
    for edge, level in list(zip(edges, levels))[:reads]:
        rise, fall = edge - HALF + 1e-9, edge + 1e-9
        clkc[(time >= rise) & (time < fall)] = VDD
        q1[time >= rise + 0.5e-9] = VDD * level
    write_table(path, [time, clkc, q1])


def test_slice_known_answer(tmp_path):
    charges = stimulus.threshold1_charges()
    true_t1 = (charges[12] + charges[13]) / 2
    slice_table(tmp_path / "decisions.txt", true_t1)
    decisions = threshold1.slice_decisions(tmp_path / "decisions.txt", VDD)
    assert decisions == [charge > true_t1 for charge in charges]
    assert threshold1.threshold(decisions, "test") == pytest.approx(true_t1, abs=1.0)


def test_slice_reads_before_the_clock_falls_not_after(tmp_path):
    charges = stimulus.threshold1_charges()
    slice_table(tmp_path / "decisions.txt", (charges[20] + charges[21]) / 2)
    decisions = threshold1.slice_decisions(tmp_path / "decisions.txt", VDD)
    assert decisions.index(True) == 21


def test_slice_missing_decision_fails(tmp_path):
    slice_table(tmp_path / "decisions.txt", 673.0, reads=threshold1.SLICE_READS - 1)
    with pytest.raises(readout.ReadoutError, match=f"{threshold1.SLICE_READS - 1} decisions, expected {threshold1.SLICE_READS}"):
        threshold1.slice_decisions(tmp_path / "decisions.txt", VDD)


def test_slice_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(readout.ReadoutError):
        threshold1.slice_decisions("tests/cases/garbled_decisions.txt", VDD)
    with pytest.raises(readout.ReadoutError, match="no such file"):
        threshold1.slice_decisions(tmp_path / "decisions.txt", VDD)


def test_staircase_outside_fails():
    with pytest.raises(readout.ReadoutError, match="outside the staircase"):
        threshold1.threshold([True] * stimulus.THRESHOLD1_ROWS, "test")


def test_column_form_known_answer(tmp_path):
    charges = stimulus.threshold1_charges()
    true_t1 = (charges[9] + charges[10]) / 2
    time = np.arange(0, (stimulus.THRESHOLD1_COLUMN_WAKE_US + 9.0) * 1e-6, 1e-9)
    valid = np.zeros_like(time)
    q1 = np.zeros_like(time)
    start = stimulus.THRESHOLD1_COLUMN_WAKE_US * 1e-6 + 392e-9
    # a code of an earlier burst comes before the judged wake and must be ignored
    for strobe, level in [(start - 2e-6, True)] + [(start + row * 250e-9, charge > true_t1)
                                                   for row, charge in enumerate(charges)]:
        valid[(time >= strobe) & (time < strobe + 15e-9)] = VDD
        q1[(time >= strobe - 8e-9) & (time < strobe + 240e-9)] = VDD * level
    write_table(tmp_path / "codes.txt", [time, valid, q1])
    wake = stimulus.THRESHOLD1_COLUMN_WAKE_US * 1e-6
    decisions = threshold1.column_decisions(tmp_path / "codes.txt", VDD, wake)
    assert threshold1.threshold(decisions, "test") == pytest.approx(true_t1, abs=1.0)


def test_column_form_short_run_fails(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    write_table(tmp_path / "codes.txt", [time, np.zeros_like(time), np.zeros_like(time)])
    with pytest.raises(readout.ReadoutError, match="rows read"):
        threshold1.column_decisions(tmp_path / "codes.txt", VDD, 0.0)


def test_main_prints_the_threshold_of_the_slice(tmp_path, monkeypatch, capsys):
    charges = stimulus.threshold1_charges()
    slice_table(tmp_path / "decisions.txt", (charges[5] + charges[6]) / 2)
    monkeypatch.setattr("sys.argv", ["threshold1", "--dir", str(tmp_path), "--vdd", str(VDD)])
    assert threshold1.main() == 0
    assert capsys.readouterr().out == f"t1_e = {(charges[5] * charges[6]) ** 0.5:.1f}\n"


@pytest.mark.parametrize("flags", [[], ["--column"]])
def test_main_fails_without_its_table(tmp_path, monkeypatch, capsys, flags):
    monkeypatch.setattr("sys.argv", ["threshold1", "--dir", str(tmp_path), "--vdd", str(VDD)] + flags)
    assert threshold1.main() == 1
    printed = capsys.readouterr()
    assert "no such file" in printed.err and "t1_e" not in printed.out
