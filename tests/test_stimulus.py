import pathlib

import pytest

from lynrow import design, stimulus, timing

ROOT = pathlib.Path(__file__).resolve().parents[1]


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
    for name, make in stimulus.INCLUDES.items():
        assert (ROOT / name).read_text() == make(), f"{name} differs from python3 -m lynrow.stimulus"


def adjacent(burst, first, second):
    return any(a == first and b == second for a, b in zip(burst, burst[1:]))


def test_both_bursts_step_from_and_back_to_zero():
    top = design.THRESHOLDS_E[-1]
    for burst in stimulus.bursts():
        assert len(burst) == stimulus.ROWS
        assert adjacent(burst, 0.0, 1.25 * top)
        assert adjacent(burst, 0.0, 2.0 * top)
        assert adjacent(burst, 2.0 * top, 0.0)


def test_power_on_lasts_about_20_us():
    assert stimulus.POWER_ON_US - stimulus.RSTN_US == pytest.approx(20.2, abs=0.05)
    assert stimulus.POWER_ON_US < min(stimulus.INJECT_US)


def test_slice_charges_arrive_between_rows():
    release = stimulus.SLICE_RELEASE_US
    cycle = timing.CLOCK_NS * 1e-3
    pulse = (2 * stimulus.SLICE_RISE_NS + stimulus.SLICE_FLAT_NS) * 1e-3
    injects = stimulus.slice_inject_us()
    assert len(injects) == stimulus.THRESHOLD1_ROWS
    power_on_end = stimulus.SLICE_FIRST_EDGE_US + len(timing.power_on(1)) // 2 * cycle
    assert power_on_end < injects[0] < release - pulse
    for row, start in enumerate(injects[1:]):
        drop = release + (timing.LEAD_CYCLES + 16 * row + 15.5) * cycle + timing.LOGIC_DELAY_NS * 1e-3
        select = release + (timing.LEAD_CYCLES + 16 * (row + 1)) * cycle + timing.LOGIC_DELAY_NS * 1e-3
        assert drop < start and start + pulse < select


def test_slice_pixel_is_selected_in_every_read():
    waves = timing.waveforms(stimulus.slice_segments(), ["sel", "clkc"])
    release_ns = stimulus.SLICE_RELEASE_US * 1e3
    rises = [time for time, level in waves["sel"][1] if level and time >= release_ns]
    decisions = [time for time, level in waves["clkc"][1] if level and time >= release_ns]
    stop_ns = stimulus.slice_decision_us()[-1] * 1e3
    assert len([time for time in rises if time < stop_ns]) == stimulus.THRESHOLD1_ROWS
    decisions = [time for time in decisions if time < stop_ns]
    assert len(decisions) == stimulus.THRESHOLD1_ROWS
    assert stop_ns - decisions[-1] == pytest.approx(timing.HALF_NS)


def test_wake_cases_each_follow_100_us_of_sleep():
    for wakes, power_on, burst in ((stimulus.wake_schedule(), stimulus.SHORT_POWER_ON_US, stimulus.SHORT_BURST_US),
                                   (stimulus.column_wake_schedule(), stimulus.POWER_ON_US, stimulus.BURST_US)):
        assert len(wakes) == len(stimulus.WAKE_CASES)
        ends = [power_on] + [wake + burst + timing.CLOCK_NS * 1e-3 for wake in wakes[:-1]]
        for end, wake in zip(ends, wakes):
            assert 100.0 <= wake - end < 100.2


def test_whole_column_threshold1_runs_past_its_last_code():
    deck = (ROOT / "benches/threshold1_column.sp").read_text()
    stop_us = float(next(line.split()[2] for line in deck.splitlines() if line.startswith("tran ")).rstrip("u"))
    last_code_us = (stimulus.THRESHOLD1_COLUMN_WAKE_US + timing.CLOCK_NS * 1e-3
                    + timing.code_edges(stimulus.THRESHOLD1_ROWS)[-1] * timing.CLOCK_NS * 1e-3 + 0.002)
    assert last_code_us < stop_us < last_code_us + 0.5
    first_burst_end = stimulus.THRESHOLD1_COLUMN_FIRST_WAKE_US + stimulus.BURST_US + timing.CLOCK_NS * 1e-3
    assert stimulus.THRESHOLD1_COLUMN_FIRST_WAKE_US > stimulus.POWER_ON_US
    assert stimulus.THRESHOLD1_COLUMN_WAKE_US - first_burst_end >= stimulus.SLEEP_US
    assert first_burst_end < stimulus.THRESHOLD1_COLUMN_INJECT_US < stimulus.THRESHOLD1_COLUMN_WAKE_US


def test_slice_clock_runs_in_every_row():
    cycle = timing.CLOCK_NS * 1e-3
    (row_start, row_end), (burst_start, burst_end) = stimulus.slice_clock_us()
    first_row = stimulus.SLICE_FIRST_EDGE_US + timing.SETTLE_CYCLES * cycle
    assert row_start == pytest.approx(first_row - 0.5 * cycle)
    assert row_end > first_row + (timing.LEAD_CYCLES + timing.ROW_CYCLES) * cycle
    assert burst_start == pytest.approx(stimulus.SLICE_RELEASE_US - 0.5 * cycle)
    assert burst_end > stimulus.slice_decision_us()[-1]
    # edges on the chip clock: whole cycles plus its phase
    for edge_us in (stimulus.SLICE_FIRST_EDGE_US, stimulus.SLICE_RELEASE_US):
        cycles = (edge_us - stimulus.CLOCK_PHASE_US) / cycle
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
