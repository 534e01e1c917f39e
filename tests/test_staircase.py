import math
import os
import pathlib

import numpy as np
import pytest

from lynrow import netlist, readout, staircase, stimulus, timing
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


def test_each_burst_spans_its_target_at_both_ends():
    bursts = staircase.burst_charges()
    assert len(bursts) == 7
    for k, (charges, target) in enumerate(zip(bursts, THRESHOLDS_E)):
        assert len(charges) == stimulus.ROWS
        for end in staircase.ENDS:
            run = [charges[row] for row in staircase.read_rows(end)]
            assert run[0] == pytest.approx(0.8 * target)
            assert run[4] == pytest.approx(target)
            assert run[-1] == pytest.approx(1.2 * target)
            assert all(later > earlier for earlier, later in zip(run, run[1:]))
        read = set(staircase.read_rows("far")) | set(staircase.read_rows("near"))
        assert all(charge == 0.0 for row, charge in enumerate(charges) if row not in read)


def test_ends_are_the_first_and_last_rows_of_the_column():
    assert staircase.read_rows("far") == list(range(9))
    assert staircase.read_rows("near") == list(range(55, 64))


def test_logic_rows_reach_every_column_row_once():
    rows = [netlist.ends_row(index) for index in range(stimulus.ROWS)]
    assert sorted(rows) == list(range(stimulus.ROWS))
    with pytest.raises(ValueError):
        netlist.ends_row(64)


def test_schedule_reads_each_burst_after_a_full_sleep():
    wakes = staircase.WAKES_US
    assert len(wakes) == 7
    assert wakes[0] - staircase.POWER_ON_US >= stimulus.SLEEP_US
    for earlier, later in zip(wakes, wakes[1:]):
        assert later - earlier - staircase.BURST_US >= stimulus.SLEEP_US
    for inject, wake in zip(staircase.INJECTS_US, wakes):
        assert wake - stimulus.SLEEP_US < inject < wake
    last = wakes[-1] + (1 + timing.code_edges(18)[-1]) * timing.CLOCK_NS * 1e-3 + 0.001
    assert staircase.STOP_US > last


def expected(crossings):
    """Thresholds where each run first reads high at the given row of its nine."""
    found = []
    for k, crossing in enumerate(crossings):
        run = staircase.fine_run(THRESHOLDS_E[k])
        found.append(None if crossing in (None, 0) else math.sqrt(run[crossing - 1] * run[crossing]))
    return found


def test_burst_decisions_known_answer(tmp_path):
    far = [4, 2, 6, 4, 5, 3, 4]
    near = [4, 4, 4, 3, 4, 4, 8]
    burst_table(tmp_path / "codes.txt", far, near_rows=near)
    decided = staircase.burst_decisions(tmp_path / "codes.txt", 1.8, staircase.WAKES_US[0] * 1e-6)
    found = staircase.thresholds_at_ends(staircase.burst_charges(), decided)
    assert found["far"] == pytest.approx(expected(far))
    assert found["near"] == pytest.approx(expected(near))
    # T3 at the far end crosses at 1.1 of its target: sqrt(1.05 * 1.10) - 1
    assert found["far"][2] / THRESHOLDS_E[2] - 1 == pytest.approx(math.sqrt(1.05 * 1.10) - 1)
    # T7 at the near end reads high only at 1.2 of its target
    assert found["near"][6] / THRESHOLDS_E[6] - 1 == pytest.approx(math.sqrt(1.15 * 1.20) - 1)


@pytest.mark.parametrize("far_first", [True, False])
def test_report_takes_the_worse_end_in_both_orders(capsys, far_first):
    high = [4] * 7
    low = [4, 4, 4, 4, 4, 4, 8]
    far, near = (low, high) if far_first else (high, low)
    decided = decisions(far, near)
    worst = staircase.report(staircase.burst_charges(), decided)
    assert worst == pytest.approx(100 * (math.sqrt(1.15 * 1.20) - 1))
    printed = capsys.readouterr().out
    which = "far" if far_first else "near"
    assert f"t7_{which}_e = {expected(low)[6]:.1f}" in printed


def decisions(far, near):
    """Decisions of the seven bursts as burst_decisions returns them."""
    bursts = []
    for k in range(7):
        rows = []
        for row in range(18):
            run, crossings = (row, far) if row < 9 else (row - 9, near)
            levels = [j < k for j in range(7)]
            levels[k] = crossings[k] is not None and run >= crossings[k]
            rows.append(levels)
        bursts.append(rows)
    return bursts


def test_report_counts_a_missed_threshold_as_100(capsys):
    near = [4, 4, 4, 4, 4, None, 4]
    assert staircase.report(staircase.burst_charges(), decisions([4] * 7, near)) == pytest.approx(100.0)
    printed = capsys.readouterr()
    assert "t6_near_e" not in printed.out and "t6 at the near end not crossed" in printed.err
    assert "t6_far_e = " in printed.out and "t1_near_e = " in printed.out


def test_report_refuses_a_missing_burst():
    with pytest.raises(ValueError, match="one burst a threshold"):
        staircase.report(staircase.burst_charges(), decisions([4] * 7, [4] * 7)[:6])


def test_burst_decisions_refuse_a_code_before_the_wake(tmp_path):
    burst_table(tmp_path / "codes.txt", [4] * 7, extra_early=True)
    with pytest.raises(readout.ReadoutError, match="before the first judged wake"):
        staircase.burst_decisions(tmp_path / "codes.txt", 1.8, staircase.WAKES_US[0] * 1e-6)


def test_burst_decisions_refuse_a_short_run(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    write_table(tmp_path / "codes.txt", [time] + [np.zeros_like(time)] * 8)
    with pytest.raises(readout.ReadoutError, match="expected 126"):
        staircase.burst_decisions(tmp_path / "codes.txt", 1.8, 0.0)


def test_burst_decisions_refuse_a_garbled_table():
    with pytest.raises(readout.ReadoutError):
        staircase.burst_decisions("tests/cases/garbled_codes.txt", 1.8, 0.0)


def test_deck_pastes_the_bench_and_the_logic(tmp_path):
    root = pathlib.Path(__file__).resolve().parents[1]
    text = staircase.deck(root, "header.spice", "netlist.spice", tmp_path / "stimulus.spice")
    assert ".include header.spice" in text and ".include netlist.spice" in text
    assert "$ROOT" not in text
    assert f"{root}/build/rtl/lynrow_logic_ends.vvp" in text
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
    far = [4, 2, 6, 4, 5, None, 4]
    burst_table(tmp_path / "written.txt", far, near_rows=[4] * 7)
    assert run_command(tmp_path, monkeypatch, f"cp {tmp_path / 'written.txt'} codes.txt\n") == 0
    printed = capsys.readouterr()
    assert f"t3_far_e = {expected(far)[2]:.1f}" in printed.out.splitlines()
    assert f"t6_near_e = {THRESHOLDS_E[5] * math.sqrt(0.95):.1f}" in printed.out.splitlines()
    assert "t6_far_e" not in printed.out and "t6 at the far end not crossed" in printed.err
    assert "worst_error_pct = 100.00" in printed.out
    assert (tmp_path / "run" / "run.sp").read_text().startswith("lynrow threshold staircase")
    stimulus_text = (tmp_path / "run" / "stimulus.spice").read_text()
    assert stimulus_text.count("icharge") == stimulus.ROWS


@pytest.mark.parametrize("script", ["echo 'singular matrix'\nexit 1\n", "exit 0\n"])
def test_command_bench_fails_when_ngspice_does(tmp_path, monkeypatch, capsys, script):
    assert run_command(tmp_path, monkeypatch, script) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err.startswith("thresholds: ")
    assert (tmp_path / "run" / "run.log").exists()
