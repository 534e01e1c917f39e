import pathlib

import pytest

from lynrow import design, stimulus


def test_bin_of_thresholds():
    assert design.bin_of(0) == 0
    assert design.bin_of(0.75 * 673) == 0
    assert design.bin_of(1.25 * 673) == 1
    assert design.bin_of(0.75 * 18754) == 6
    assert design.bin_of(2 * 18754) == 7
    with pytest.raises(ValueError):
        design.bin_of(-1)


def test_pattern_covers_every_bin_both_ways():
    pattern = stimulus.burst_pattern()
    assert len(pattern) == stimulus.ROWS
    bins = [design.bin_of(charge) for charge in pattern]
    assert set(bins) == set(range(8))
    assert bins[:16] == sorted(bins[:16])
    assert bins[16:32] == sorted(bins[16:32], reverse=True)


def test_every_charge_is_a_quarter_from_a_threshold():
    for charge in stimulus.burst_pattern():
        for threshold in design.THRESHOLDS_E:
            assert abs(charge - threshold) >= 0.25 * threshold - 1e-9


def test_current_pulse_carries_the_charge():
    pwl = stimulus.current_pwl([1000.0], [10.0])
    values = [float(item) for item in pwl.split()]
    times, currents = values[0::2], values[1::2]
    charge = sum((t1 - t0) * (i0 + i1) / 2 for t0, t1, i0, i1 in zip(times, times[1:], currents, currents[1:]))
    assert charge / design.ELECTRON == pytest.approx(1000.0, rel=1e-3)


def test_committed_stimulus_is_current():
    committed = pathlib.Path("benches/include/column_stimulus.spice").read_text()
    assert committed == stimulus.column_stimulus()
