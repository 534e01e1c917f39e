import math
import os
import pathlib

import numpy as np
import pytest

from lynrow import readout, staircase, stimulus, timing
from tables import burst_table, write_table
from lynrow.design import THRESHOLDS_E

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_transition_known_answer():
    charges = [100, 200, 300, 400]
    assert staircase.transition(charges, [0, 0, 1, 1]) == pytest.approx(math.sqrt(200 * 300))


def test_transition_takes_first_rise_not_fall():
    charges = [100, 200, 300, 400, 500]
    assert staircase.transition(charges, [1, 0, 0, 1, 1]) == pytest.approx(math.sqrt(300 * 400))


def test_transition_out_of_range():
    assert staircase.transition([1, 2, 3], [0, 0, 0]) is None
    assert staircase.transition([1, 2, 3], [1, 1, 1]) is None


def test_transition_rejects_garbled_runs():
    with pytest.raises(ValueError):
        staircase.transition([1, 2, 3], [0, 1])
    with pytest.raises(ValueError):
        staircase.transition([3, 2, 1], [0, 1, 1])


def test_worst_error_both_orders():
    low = [t * 0.9 for t in THRESHOLDS_E]
    high = [t * 1.05 for t in THRESHOLDS_E]
    first = [low[0]] + high[1:]
    second = high[:6] + [low[6]]
    assert staircase.worst_error_pct(first) == pytest.approx(10.0)
    assert staircase.worst_error_pct(second) == pytest.approx(10.0)
    assert staircase.worst_error_pct([None] + high[1:]) == pytest.approx(100.0)


def test_fine_rows_span_each_target():
    charges = staircase.fine_charges()
    assert len(charges) == stimulus.ROWS
    for k, target in enumerate(THRESHOLDS_E):
        group = [charges[row] for row in staircase.groups()[k]]
        assert group[0] == pytest.approx(0.8 * target)
        assert group[-1] == pytest.approx(1.2 * target)
        assert group[4] == pytest.approx(target)
    assert charges[7 * staircase.FINE_ROWS:] == [0.0]
    assert all(later > earlier for earlier, later in zip(charges[:63], charges[1:63]))


def test_run_covers_the_last_code():
    last = staircase.WAKE_US + (1 + timing.code_edges(stimulus.ROWS)[-1]) * timing.CLOCK_NS * 1e-3 + 0.001
    assert staircase.STOP_US > last
    assert staircase.WAKE_US - stimulus.POWER_ON_US >= stimulus.SLEEP_US
    assert stimulus.POWER_ON_US < staircase.INJECT_US < staircase.WAKE_US


def test_burst_decisions_known_answer(tmp_path):
    crossing = [4, 2, 6, 4, 5, 3, 4]
    burst_table(tmp_path / "codes.txt", crossing)
    rows = staircase.burst_decisions(tmp_path / "codes.txt", 1.8, staircase.WAKE_US * 1e-6)
    charges = staircase.fine_charges()
    found = staircase.thresholds_from_rows(charges, rows, staircase.groups())
    for k, value in enumerate(found):
        group = staircase.groups()[k]
        low, high = charges[group[crossing[k] - 1]], charges[group[crossing[k]]]
        assert value == pytest.approx(math.sqrt(low * high))
    # T3 crosses at 1.1 of its target: sqrt(1.05 * 1.10) - 1
    assert found[2] / THRESHOLDS_E[2] - 1 == pytest.approx(math.sqrt(1.05 * 1.10) - 1)


def test_report_counts_a_missed_threshold_as_100(tmp_path, capsys):
    charges = staircase.fine_charges()
    rows = [[False] * 7 for _ in range(stimulus.ROWS)]
    for k, group in enumerate(staircase.groups()):
        for index in list(group)[4:]:
            rows[index][k] = k != 5
    assert staircase.report(charges, rows) == pytest.approx(100.0)
    printed = capsys.readouterr()
    assert "t6_e" not in printed.out and "t6 not crossed" in printed.err
    assert "t1_e = " in printed.out


def test_burst_decisions_refuse_a_code_before_the_wake(tmp_path):
    burst_table(tmp_path / "codes.txt", [4] * 7, extra_early=True)
    with pytest.raises(readout.ReadoutError, match="before the judged wake"):
        staircase.burst_decisions(tmp_path / "codes.txt", 1.8, staircase.WAKE_US * 1e-6)


def test_burst_decisions_refuse_a_short_burst(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    write_table(tmp_path / "codes.txt", [time] + [np.zeros_like(time)] * 8)
    with pytest.raises(readout.ReadoutError, match="expected 64"):
        staircase.burst_decisions(tmp_path / "codes.txt", 1.8, 0.0)


def test_burst_decisions_refuse_a_garbled_table():
    with pytest.raises(readout.ReadoutError):
        staircase.burst_decisions("tests/cases/garbled_codes.txt", 1.8, 0.0)


def test_deck_pastes_the_bench_and_the_logic(tmp_path):
    root = pathlib.Path(__file__).resolve().parents[1]
    text = staircase.deck(root, "header.spice", "netlist.spice", tmp_path / "stimulus.spice")
    assert ".include header.spice" in text and ".include netlist.spice" in text
    assert "$ROOT" not in text
    assert f"{root}/build/rtl/lynrow_logic.vvp" in text
    assert "xlogic vdd 0 clk rstn wake" in text and "xcol vdd 0 vrefa" in text
    assert f"tran 1n {staircase.STOP_US:.4f}u" in text


def run_command(tmp_path, monkeypatch, script):
    """main() of the command bench with an ngspice on the path that runs script instead."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr("sys.argv", ["staircase", "--dir", str(tmp_path / "run")])
    return staircase.main()


def test_command_bench_reads_what_ngspice_wrote(tmp_path, monkeypatch, capsys):
    crossing = [4, 2, 6, 4, 5, None, 4]
    burst_table(tmp_path / "written.txt", crossing, step=5e-9)
    assert run_command(tmp_path, monkeypatch, f"cp {tmp_path / 'written.txt'} codes.txt\n") == 0
    printed = capsys.readouterr()
    charges = staircase.fine_charges()
    low, high = (charges[staircase.groups()[2][index]] for index in (5, 6))
    assert f"t3_e = {math.sqrt(low * high):.1f}" in printed.out.splitlines()
    assert "t6_e" not in printed.out and "t6 not crossed" in printed.err
    assert "worst_error_pct = 100.00" in printed.out
    assert (tmp_path / "run" / "run.sp").read_text().startswith("lynrow threshold staircase")


@pytest.mark.parametrize("script", ["echo 'singular matrix'\nexit 1\n", "exit 0\n"])
def test_command_bench_fails_when_ngspice_does(tmp_path, monkeypatch, capsys, script):
    assert run_command(tmp_path, monkeypatch, script) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err.startswith("thresholds: ")
    assert (tmp_path / "run" / "run.log").exists()
