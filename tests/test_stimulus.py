import pathlib

import numpy as np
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


def test_decode_frames_decode_to_their_bins_with_a_quarter_of_margin():
    assert stimulus.decode_expected_bins() == [[0, 0, 1, 1], [2, 0, 1, 0]]
    for frame in stimulus.DECODE_FRAMES:
        for charge in frame:
            for threshold in design.THRESHOLDS_E:
                assert abs(charge - threshold) >= 0.25 * threshold - 1e-9


def decode_waves(frames, names):
    return timing.waveforms(stimulus.decode_segments(frames), names)


def test_each_decode_pixel_is_reset_and_read_in_its_own_row():
    cycle = timing.CLOCK_NS
    power_on_release = (stimulus.SLICE_FIRST_EDGE_US * 1e3 + timing.SETTLE_CYCLES * cycle)
    releases = [power_on_release] + [release * 1e3 for release in stimulus.decode_releases_us(2)]
    names = [f"{line}{row}" for row in range(4) for line in ("sel", "rst_line")]
    waves = decode_waves(2, names)
    for row in range(4):
        rises = [time for time, level in waves[f"sel{row}"][1] if level]
        assert rises == [pytest.approx(release + (timing.LEAD_CYCLES + 16 * row) * cycle) for release in releases]
        resets = [time for time, level in waves[f"rst_line{row}"][1] if level]
        assert resets == [pytest.approx(rise + 6.5 * cycle) for rise in rises]


def test_decode_bursts_follow_100_us_of_sleep_with_the_clock_stopped():
    cycle_us = timing.CLOCK_NS * 1e-3
    waves = decode_waves(2, ["pd", "busy"])
    busy_falls = [time * 1e-3 for time, level in waves["busy"][1] if not level]
    releases = stimulus.decode_releases_us(2)
    assert len(busy_falls) == 3
    for fall, release in zip(busy_falls, releases):
        assert 100.0 <= release - fall < 100.1
    spans = stimulus.decode_clock_us(2)
    for (_, end), (start, _) in zip(spans, spans[1:]):
        assert start - end > 100.0 - 1e-9
    assert spans[0][0] == pytest.approx(stimulus.SLICE_FIRST_EDGE_US + (timing.SETTLE_CYCLES - 0.5) * cycle_us)
    decisions = stimulus.decode_decision_us(2)
    for frame, (release, (start, end)) in enumerate(zip(releases, spans[1:])):
        assert start == pytest.approx(release - 0.5 * cycle_us)
        assert decisions[4 * frame + 3] < end < release + 80 * cycle_us
    # edges on the chip clock: whole cycles plus its phase
    for edge_us in releases:
        cycles = (edge_us - stimulus.CLOCK_PHASE_US) / cycle_us
        assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_decode_decisions_end_each_row():
    cycle_us = timing.CLOCK_NS * 1e-3
    releases = stimulus.decode_releases_us(2)
    decisions = stimulus.decode_decision_us(2)
    assert decisions == [pytest.approx(release + (8 + 16 * (row + 1)) * cycle_us)
                         for release in releases for row in range(4)]
    power_on = stimulus.decode_power_on_decision_us()
    assert len(power_on) == 4 and power_on[-1] < releases[0] - 100.0


def pulse_charges_e(text, node):
    line = next(line for line in text.splitlines() if line.startswith(f"icharge") and f" {node} " in line)
    values = [float(word) for word in line[line.index("pwl(") + 4:-1].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    starts = [index for index in range(1, len(times)) if currents[index] > 0 and currents[index - 1] == 0]
    charges = []
    for start in starts:
        span = slice(start - 1, start + 3)
        charges.append((times[span][0], np.trapezoid(currents[span], times[span]) / design.ELECTRON))
    return charges


def test_decode_charges_arrive_in_the_sleep_on_their_own_pixels():
    text = stimulus.decode_stimulus()
    releases = stimulus.decode_releases_us(2)
    for row in range(4):
        pulses = pulse_charges_e(text, f"pix{row}")
        wanted = [frame[row] for frame in stimulus.DECODE_FRAMES]
        assert [charge for _, charge in pulses] == pytest.approx([value for value in wanted if value > 0], rel=1e-3)
        for start, _ in pulses:
            assert any(release - 60.0 < start * 1e6 < release - 40.0 for release in releases)
    assert [line.split()[:3] for line in text.splitlines() if line.startswith("cdiode")] == [
        [f"cdiode{row}", f"pix{row}", "0"] for row in range(4)]
    assert ".csparam tstop=" in text


def test_decode_stimulus_rejects_a_frame_of_three():
    with pytest.raises(ValueError, match="4 charges"):
        stimulus.decode_stimulus(((0.0, 500.0, 900.0),))
    with pytest.raises(ValueError):
        stimulus.decode_stimulus(())


def test_decode_staircase_rises_across_t1_in_reading_order():
    frames = stimulus.decode_staircase()
    charges = [charge for frame in frames for charge in frame]
    assert len(frames) == 5 and all(len(frame) == 4 for frame in frames)
    assert charges[0] == pytest.approx(0.8 * 673) and charges[-1] == pytest.approx(1.4 * 673)
    steps = np.diff(charges)
    assert np.allclose(steps, steps[0]) and steps[0] == pytest.approx(0.6 * 673 / 19)
