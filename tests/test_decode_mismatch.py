import numpy as np
import pytest

from lynrow import decode_mismatch, readout, stimulus, timing
from tables import step_table

VDD = 1.8
HALF = timing.HALF_NS * 1e-9

# thermometer decisions of each bin
THERMOMETER = {code: [True] * code + [False] * (7 - code) for code in range(8)}


def decisions_table(path, rows, frames=2, fall_delay=1.2e-9, drop=None, extra=False, level=VDD):
    """clkc and q1..q7 as the slice writes them. rows holds the seven decisions of every judged row,
    frame by frame; the rows of the power-on read high on every comparator, so an off-by-one read
    shows. clkc rises one logic delay after the edge in the middle of c15 and falls fall_delay
    after the decision edge; the latches follow half a nanosecond after the rise."""
    edges = [edge * 1e-6 for edge in stimulus.decode_power_on_decision_us() + stimulus.decode_decision_us(frames)]
    reads = [[True] * 7] * 4 + list(rows)
    if extra:
        edges.append(edges[-1] + 250e-9)
        reads.append([False] * 7)
    if drop is not None:
        del edges[drop], reads[drop]
    clkc, q = [], [[] for _ in range(7)]
    for edge, read in zip(edges, reads, strict=True):
        rise = edge - HALF + 1e-9
        clkc += [(rise, VDD), (edge + fall_delay, 0.0)]
        for k in range(7):
            q[k].append((rise + 0.5e-9, level * read[k]))
    step_table(path, edges[-1] + 20e-9, [clkc, *q])


def right_rows(frames=stimulus.DECODE_FRAMES):
    return [THERMOMETER[code] for frame in stimulus.decode_expected_bins(frames) for code in frame]


def test_known_answer_reads_every_row_right(tmp_path, capsys):
    decisions_table(tmp_path / "decisions.txt", right_rows())
    read = decode_mismatch.decisions(tmp_path / "decisions.txt", VDD, 2)
    assert decode_mismatch.codes(read) == [[0, 0, 1, 1], [2, 0, 1, 0]]
    assert decode_mismatch.report(read, stimulus.DECODE_FRAMES) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[4] == "frame 2 row 0:  1465.0 e-  q1..q7 1100000  bin 2 (expected 2)"
    assert not any("wrong" in line for line in printed)


@pytest.mark.parametrize("wrong_rows", [(2, 5), (5, 2), (0, 7), (7, 0)])
def test_a_low_and_a_high_misread_count_in_either_frame(tmp_path, wrong_rows):
    rows = right_rows()
    for index in wrong_rows:
        wanted = stimulus.decode_expected_bins()[index // 4][index % 4]
        rows[index] = THERMOMETER[1 if wanted == 0 else wanted - 1]
    decisions_table(tmp_path / "decisions.txt", rows)
    read = decode_mismatch.decisions(tmp_path / "decisions.txt", VDD, 2)
    assert decode_mismatch.report(read, stimulus.DECODE_FRAMES) == 2


def test_a_lone_bubble_is_removed_as_the_encoder_does(tmp_path):
    rows = right_rows()
    # 1.25 T1 with q2 high and q1 low decodes to bin 1; zero with it decodes to bin 1 too
    rows[2] = [False, True] + [False] * 5
    rows[3] = [False, True] + [False] * 5
    rows[7] = [False, True] + [False] * 5
    decisions_table(tmp_path / "decisions.txt", rows)
    read = decode_mismatch.decisions(tmp_path / "decisions.txt", VDD, 2)
    assert decode_mismatch.codes(read) == [[0, 0, 1, 1], [2, 0, 1, 1]]
    assert decode_mismatch.report(read, stimulus.DECODE_FRAMES) == 1


def test_each_row_is_read_at_its_own_decision(tmp_path):
    rows = right_rows()
    rows[7] = THERMOMETER[3]
    decisions_table(tmp_path / "decisions.txt", rows)
    read = decode_mismatch.decisions(tmp_path / "decisions.txt", VDD, 2)
    assert decode_mismatch.codes(read)[1] == [2, 0, 1, 3]
    assert decode_mismatch.codes(read)[0][0] == 0


@pytest.mark.parametrize("drop, extra", [(None, True), (-1, False), (0, False)])
def test_wrong_number_of_decisions_fails(tmp_path, drop, extra):
    decisions_table(tmp_path / "decisions.txt", right_rows(), drop=drop, extra=extra)
    with pytest.raises(readout.ReadoutError, match="decisions, expected 12"):
        decode_mismatch.decisions(tmp_path / "decisions.txt", VDD, 2)


@pytest.mark.parametrize("fall_delay", [0.2e-9, 6e-9, -HALF / 2])
def test_a_clock_off_its_schedule_fails(tmp_path, fall_delay):
    decisions_table(tmp_path / "decisions.txt", right_rows(), fall_delay=fall_delay)
    with pytest.raises(readout.ReadoutError, match="after its decision edge"):
        decode_mismatch.decisions(tmp_path / "decisions.txt", VDD, 2)


def test_an_unsettled_latch_fails(tmp_path):
    decisions_table(tmp_path / "decisions.txt", right_rows(), level=0.5 * VDD)
    with pytest.raises(readout.ReadoutError, match="q1 at 0.900 V"):
        decode_mismatch.decisions(tmp_path / "decisions.txt", VDD, 2)


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(readout.ReadoutError):
        decode_mismatch.decisions("tests/cases/garbled_decisions.txt", VDD, 2)
    with pytest.raises(readout.ReadoutError, match="expected 16 columns"):
        decode_mismatch.decisions("tests/cases/decode_three_columns.txt", VDD, 2)
    with pytest.raises(readout.ReadoutError, match="no such file"):
        decode_mismatch.decisions(tmp_path / "decisions.txt", VDD, 2)


def staircase_rows(crossing):
    """q1 high from staircase charge crossing on, the rest thermometer-consistent."""
    count = len(stimulus.decode_staircase()) * 4
    return [THERMOMETER[1 if index >= crossing else 0] for index in range(count)]


@pytest.mark.parametrize("crossing", [6, 12, 19])
def test_staircase_known_answer_inside_and_across_frames(tmp_path, crossing):
    frames = stimulus.decode_staircase()
    charges = [charge for frame in frames for charge in frame]
    decisions_table(tmp_path / "decisions.txt", staircase_rows(crossing), frames=len(frames))
    read = decode_mismatch.decisions(tmp_path / "decisions.txt", VDD, len(frames))
    value = decode_mismatch.threshold(read, frames, "test")
    assert value == pytest.approx(np.sqrt(charges[crossing - 1] * charges[crossing]))


@pytest.mark.parametrize("crossing", [0, 20])
def test_staircase_that_never_crosses_fails(crossing):
    frames = stimulus.decode_staircase()
    rows = staircase_rows(crossing)
    read = [rows[index:index + 4] for index in range(0, len(rows), 4)]
    with pytest.raises(readout.ReadoutError, match="outside the staircase"):
        decode_mismatch.threshold(read, frames, "test")


def test_main_prints_bin_errors(tmp_path, monkeypatch, capsys):
    rows = right_rows()
    rows[2] = THERMOMETER[0]
    decisions_table(tmp_path / "decisions.txt", rows)
    monkeypatch.setattr("sys.argv", ["decode_mismatch", "--dir", str(tmp_path), "--vdd", str(VDD)])
    assert decode_mismatch.main() == 1
    margins_table(tmp_path / "margins.txt", right_differences(0.012))
    assert decode_mismatch.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-3:] == ["bin_errors = 1", "t1_margin_mv = 12.000", "t2_margin_mv = 12.000"]
    assert printed[2].endswith("bin 0 (expected 1)  wrong")


def test_main_prints_the_staircase_threshold(tmp_path, monkeypatch, capsys):
    frames = stimulus.decode_staircase()
    charges = [charge for frame in frames for charge in frame]
    decisions_table(tmp_path / "decisions.txt", staircase_rows(9), frames=len(frames))
    monkeypatch.setattr("sys.argv", ["decode_mismatch", "--dir", str(tmp_path), "--vdd", str(VDD), "--staircase"])
    assert decode_mismatch.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1] == f"t1_e = {np.sqrt(charges[8] * charges[9]):.1f}"
    assert not any(line.startswith("bin_errors") for line in printed)


@pytest.mark.parametrize("flags", [[], ["--staircase"]])
def test_main_fails_without_its_table(tmp_path, monkeypatch, capsys, flags):
    monkeypatch.setattr("sys.argv", ["decode_mismatch", "--dir", str(tmp_path), "--vdd", str(VDD)] + flags)
    assert decode_mismatch.main() == 1
    printed = capsys.readouterr()
    assert "no such file" in printed.err and "bin_errors" not in printed.out and "t1_e" not in printed.out


def test_main_fails_on_a_short_run(tmp_path, monkeypatch, capsys):
    decisions_table(tmp_path / "decisions.txt", right_rows()[:4], frames=1)
    monkeypatch.setattr("sys.argv", ["decode_mismatch", "--dir", str(tmp_path), "--vdd", str(VDD)])
    assert decode_mismatch.main() == 1
    printed = capsys.readouterr()
    assert "8 decisions, expected 12" in printed.err and "bin_errors" not in printed.out


def margins_table(path, differences, frames=2):
    """clkc and the two preamplifier output pairs; differences holds (t1, t2) of every judged row,
    held from half a cycle before each rise of clkc. The power-on rows hold 0.5 V of the wrong sign
    on both, so an off-by-one read shows."""
    edges = [edge * 1e-6 for edge in stimulus.decode_power_on_decision_us() + stimulus.decode_decision_us(frames)]
    rows = [(-0.5, -0.5)] * 4 + list(differences)
    clkc, signals = [], [[] for _ in range(4)]
    for edge, (first, second) in zip(edges, rows, strict=True):
        rise = edge - HALF + 1e-9
        clkc += [(rise, VDD), (edge + 1.2e-9, 0.0)]
        for index, value in enumerate((first, second)):
            signals[2 * index].append((rise - HALF, 1.1 + value / 2))
            signals[2 * index + 1].append((rise - HALF, 1.1 - value / 2))
    step_table(path, edges[-1] + 20e-9, [clkc, *signals])


def right_differences(size=0.02):
    """Differences of the right sign for every row: positive where the charge lies above the
    threshold of comparator 1 or 2."""
    t1, t2 = 673, 1172
    return [(size if charge > t1 else -size, size if charge > t2 else -size)
            for frame in stimulus.DECODE_FRAMES for charge in frame]


def test_margins_read_the_smallest_right_difference(tmp_path):
    differences = right_differences()
    differences[2] = (0.004, differences[2][1])
    differences[6] = (differences[6][0], -0.007)
    margins_table(tmp_path / "margins.txt", differences)
    worst = decode_mismatch.margins(tmp_path / "margins.txt", VDD, stimulus.DECODE_FRAMES)
    assert worst == pytest.approx([0.004, 0.007], abs=1e-5)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_a_wrong_sign_is_the_worst_margin_in_either_row(tmp_path, order):
    differences = right_differences()
    first, second = order
    differences[first] = (+0.003, differences[first][1])
    differences[second] = (+0.009, differences[second][1])
    margins_table(tmp_path / "margins.txt", differences)
    worst = decode_mismatch.margins(tmp_path / "margins.txt", VDD, stimulus.DECODE_FRAMES)
    # row 1 holds 0.75 T1, below the threshold, so a positive difference there is wrong by its size
    assert worst[0] == pytest.approx(-0.003 if first == 1 else -0.009, abs=1e-5)


def test_margins_need_every_clock(tmp_path):
    margins_table(tmp_path / "margins.txt", right_differences(), frames=2)
    with pytest.raises(readout.ReadoutError):
        decode_mismatch.margins(tmp_path / "margins.txt", VDD, stimulus.DECODE_FRAMES[:1])
    with pytest.raises(readout.ReadoutError):
        decode_mismatch.margins(tmp_path / "missing.txt", VDD, stimulus.DECODE_FRAMES)
