import math

import numpy as np
import pytest

from lynrow import staircase, threshold1, wake_post, stimulus, readout
from lynrow.design import THRESHOLDS_E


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


def test_coarse_staircase_brackets_every_threshold():
    charges = staircase.coarse_charges()
    assert len(charges) == stimulus.ROWS
    for threshold in THRESHOLDS_E:
        assert charges[0] < threshold < charges[-1]


def test_fine_rows_span_each_estimate():
    ratio = staircase.coarse_ratio()
    fine = staircase.fine_charges(THRESHOLDS_E, ratio)
    assert len(fine) == stimulus.ROWS
    for k, threshold in enumerate(THRESHOLDS_E):
        group = fine[k * staircase.FINE_ROWS:(k + 1) * staircase.FINE_ROWS]
        assert group[0] == pytest.approx(threshold / ratio**2)
        assert group[-1] == pytest.approx(threshold * ratio**2)


def write_table(path, columns):
    time = columns[0]
    data = []
    for vector in columns[1:]:
        data += [time, vector]
    np.savetxt(path, np.column_stack(data))


def test_threshold1_known_answer(tmp_path):
    vdd = 1.8
    charges = stimulus.threshold1_charges()
    true_t1 = 700.0
    time = np.arange(0, 30e-6, 1e-9)
    valid = np.zeros_like(time)
    q1 = np.zeros_like(time)
    start = stimulus.THRESHOLD1_WAKE_US * 1e-6 + 0.4e-6
    for row, charge in enumerate(charges):
        strobe = start + row * 250e-9
        valid[(time >= strobe) & (time < strobe + 15e-9)] = vdd
        q1[(time >= strobe - 120e-9) & (time < strobe + 130e-9)] = vdd * (charge > true_t1)
    write_table(tmp_path / "codes.txt", [time, valid, q1])
    value = threshold1.measure(tmp_path / "codes.txt", vdd)
    step = charges[1] - charges[0]
    assert abs(value - true_t1) < step


def test_threshold1_short_run_fails(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    write_table(tmp_path / "codes.txt", [time, np.zeros_like(time), np.zeros_like(time)])
    with pytest.raises(readout.ReadoutError, match="rows read"):
        threshold1.measure(tmp_path / "codes.txt", 1.8)


def test_wake_figure_picks_worst_and_flags_wrong_rows():
    good = [(380.0, 0, 0), (395.0, 1, 1)]
    assert wake_post.figure(good) == pytest.approx(395.0)
    assert wake_post.figure(good[::-1]) == pytest.approx(395.0)
    assert wake_post.figure([(380.0, 1, 0), (395.0, 1, 1)]) == wake_post.WRONG_NS


def test_wake_known_answer(tmp_path):
    vdd = 1.8
    wakes = stimulus.wake_schedule()
    time = np.arange(0, wakes[-1] * 1e-6 + 1e-6, 2e-9)
    busy = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = np.zeros((3, len(time)))
    expected = [0, 1, 6, 7]
    for wake_us, code in zip(wakes[1:], expected):
        release = wake_us * 1e-6 + 10e-9
        busy[(time >= release) & (time < release + 16e-6)] = vdd
        strobe = release + 385e-9
        valid[(time >= strobe) & (time < strobe + 15e-9)] = vdd
        for bit in range(3):
            bits[bit, (time >= strobe - 5e-9) & (time < strobe + 200e-9)] = vdd * ((code >> bit) & 1)
    write_table(tmp_path / "codes.txt", [time, busy, valid, bits[0], bits[1], bits[2]])
    cases = wake_post.first_rows(tmp_path / "codes.txt", vdd)
    assert [wanted for _, _, wanted in cases] == expected
    assert [got for _, got, _ in cases] == expected
    assert wake_post.figure(cases) == pytest.approx(385.0, abs=1.5)


def test_wake_missing_code_fails(tmp_path):
    time = np.arange(0, 2e-6, 1e-9)
    zeros = np.zeros_like(time)
    write_table(tmp_path / "codes.txt", [time, zeros, zeros, zeros, zeros, zeros])
    with pytest.raises(readout.ReadoutError, match="no release or no code"):
        wake_post.first_rows(tmp_path / "codes.txt", 1.8)
