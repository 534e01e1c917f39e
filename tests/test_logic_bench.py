import pathlib

import pytest

from lynrow import design, logic_bench, logic_stimulus

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic_bench"


def bin_of_word(text):
    """Bin of a decision word written q7 first, as in the manual."""
    return logic_stimulus.expected_bin([int(bit) for bit in reversed(text)])


def test_thresholds_are_the_design_targets():
    assert logic_stimulus.thresholds() == design.THRESHOLDS_E


@pytest.mark.parametrize("charge, expected", [
    (0.0, 0), (673.0, 0), (673.1, 1), (1009.5, 1), (1172.0, 1), (3000.0, 3),
    (10771.0, 5), (18754.0, 6), (18755.0, 7), (37508.0, 7),
])
def test_bins_of_clean_charges(charge, expected):
    word = logic_stimulus.decisions(charge, design.THRESHOLDS_E)
    assert logic_stimulus.expected_bin(word) == expected


def test_decisions_start_at_the_lowest_threshold():
    assert logic_stimulus.decisions(700.0, design.THRESHOLDS_E) == [1, 0, 0, 0, 0, 0, 0]
    assert logic_stimulus.decisions(12000.0, design.THRESHOLDS_E) == [1, 1, 1, 1, 1, 1, 0]


@pytest.mark.parametrize("levels", [
    (673, 1172, 3553, 2040, 6186, 10771, 18754),
    tuple(reversed(design.THRESHOLDS_E)),
    (673, 1172, 2040, 3553, 6186, 10771),
    (0, 1172, 2040, 3553, 6186, 10771, 18754),
    (673, 1172, 1172, 3553, 6186, 10771, 18754),
])
def test_bad_threshold_lists_are_refused(levels, tmp_path):
    with pytest.raises(ValueError):
        logic_stimulus.decisions(1000.0, levels)
    with pytest.raises(ValueError):
        logic_stimulus.write(tmp_path / "stimulus.txt", levels)
    assert not (tmp_path / "stimulus.txt").exists()


@pytest.mark.parametrize("word, expected", [
    ("0000000", 0), ("1111111", 7), ("0000011", 2),
    ("1000000", 0), ("1001111", 4), ("0000010", 1),
    ("0001011", 3), ("0000110", 3), ("1111110", 7), ("0000101", 2),
    ("0110001", 6), ("1100000", 7), ("0010011", 2),
])
def test_bubble_rule(word, expected):
    assert bin_of_word(word) == expected


def test_garbled_decision_word_is_refused():
    with pytest.raises(ValueError):
        logic_stimulus.expected_bin([1, 0, 2, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        logic_stimulus.expected_bin([1, 1, 0])


def test_stimulus_file(tmp_path):
    lines = logic_stimulus.write(tmp_path / "stimulus.txt").read_text().splitlines()
    assert lines[0].split() == ["thresholds"] + [f"{value:.1f}" for value in design.THRESHOLDS_E]
    assert lines[1] == f"bursts {len(logic_stimulus.BURSTS)}"
    assert lines[-1] == "end"

    rows = [line.split() for line in lines if line.startswith("row ")]
    codes = [line.split() for line in lines if line.startswith("code ")]
    assert len(rows) == 64 * len(logic_stimulus.BURSTS)
    assert [int(code[1], 2) for code in codes] == list(range(128))

    # every written bin follows from the written charge and inverted comparators
    for _, burst, row, charge, flips, expected, case in rows:
        word = logic_stimulus.decisions(float(charge), design.THRESHOLDS_E)
        word = [bit ^ int(flip) for bit, flip in zip(word, reversed(flips))]
        assert int(expected) == logic_stimulus.expected_bin(word), f"burst {burst} row {row}"
        assert (case == "clean") == (flips == "0000000")

    staircase = [int(row[5]) for row in rows if row[1] == "1"]
    assert set(staircase) == set(range(8))
    cases = {row[6] for row in rows if row[1] == "2"}
    assert {case for _, _, case in logic_stimulus.BUBBLES} <= cases


def test_stimulus_is_repeatable(tmp_path):
    first = logic_stimulus.write(tmp_path / "first.txt").read_text()
    second = logic_stimulus.write(tmp_path / "second.txt").read_text()
    assert first == second


def test_clean_log():
    figures = logic_bench.parse_file(CASES / "clean.log", 0)
    assert figures == {"checks": 54969, "failures": 0, "unknown_outputs": 0}


def test_failing_log_gives_its_counts():
    figures = logic_bench.parse_file(CASES / "failing.log", 1)
    assert figures["failures"] == 2
    assert figures["unknown_outputs"] == 1


@pytest.mark.parametrize("name", ["missing_summary.log", "garbled_count.log", "stopped_early.log", "unfinished.log"])
def test_incomplete_logs_fail(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_file(CASES / name, 0)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_file(CASES / name, 1)


def test_exit_status_must_agree_with_the_counts():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_file(CASES / "clean.log", 1)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_file(CASES / "failing.log", 0)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_file(CASES / "clean.log", 2)


def test_missing_log_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_file(tmp_path / "logic.log", 0)


def test_broken_run_prints_no_figure(monkeypatch, capsys, tmp_path):
    def broken(directory):
        raise logic_bench.BenchError("iverilog exited with 1")

    monkeypatch.setattr(logic_bench, "run", broken)
    assert logic_bench.main(["--dir", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_check_option_fails_on_a_count(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(logic_bench, "run", lambda directory: {"checks": 10, "failures": 3, "unknown_outputs": 0})
    assert logic_bench.main(["--dir", str(tmp_path)]) == 0
    assert logic_bench.main(["--dir", str(tmp_path), "--check"]) == 1
    assert capsys.readouterr().out.splitlines()[:2] == ["failures = 3", "unknown_outputs = 0"]
