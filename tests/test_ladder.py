import pathlib

import numpy as np
import pytest

from lynrow import ladder


def test_length_and_resistance_invert():
    for resistance in (2e3, 15e3, 45e3):
        assert ladder.segment_resistance(ladder.segment_length(resistance)) == pytest.approx(resistance)


def test_segments_add_to_vref_over_current():
    values = ladder.segments(gain=2.58, current=10e-6)
    assert values.sum() * 10e-6 == pytest.approx(1.10)
    assert np.all(values > 0)


def test_taps_fall_with_charge():
    taps = ladder.tap_voltages(gain=2.58)
    assert np.all(np.diff(taps) < 0)
    assert 1.10 - taps[0] == pytest.approx(2.58 * 673 * 1.602e-19 / 12e-15, rel=1e-3)


def test_offset_moves_every_tap_down():
    shifted = ladder.tap_voltages(gain=2.58, offset=0.002)
    assert np.allclose(ladder.tap_voltages(gain=2.58) - shifted, 0.002)


def test_design_steps_rise_and_reach_ground():
    steps = ladder.design_steps()
    assert len(steps) == 7 and all(later > earlier for earlier, later in zip(steps, steps[1:]))
    values = ladder.segments_for_steps(steps, current=10e-6, footer_ohm=300.0)
    assert (values.sum() + 300.0) * 10e-6 == pytest.approx(1.10)
    assert np.all(values > 0)


def test_footer_comes_out_of_the_bottom_segment():
    steps = ladder.design_steps()
    plain = ladder.segments_for_steps(steps, 10e-6)
    footed = ladder.segments_for_steps(steps, 10e-6, 300.0)
    assert plain[-1] - footed[-1] == pytest.approx(300.0)
    assert np.allclose(plain[:-1], footed[:-1])


def test_balanced_finds_the_crossing():
    assert ladder.balanced(lambda x: x - 0.3, 0.0, 1.0) == pytest.approx(0.3, abs=1e-9)
    assert ladder.balanced(lambda x: 2 * x - 1.5, 0.0, 1.0) == pytest.approx(0.75, abs=1e-9)


def test_committed_ladder_follows_the_design_steps():
    text = (pathlib.Path(__file__).resolve().parents[1] / "spice" / "ladder.spice").read_text()
    lengths = [float(line.split("l=")[1]) for line in text.splitlines() if line.startswith("xr")]
    assert lengths == ladder.committed_lengths()


def test_read_scales_balance_the_extreme_readings_in_either_order():
    readings = {"tt": (1.0,) * 7, "ss_cold": (1.10,) + (1.0,) * 6, "ff_hot": (0.90,) + (0.80,) * 6}
    swapped = {"tt": readings["ff_hot"], "ss_cold": readings["tt"], "ff_hot": readings["ss_cold"]}
    for table in (readings, swapped):
        scales = ladder.read_scales(table)
        assert scales[0] == pytest.approx(1.0)
        assert scales[3] == pytest.approx(2 / 1.8)
        moved = [value * scales[3] for value in (1.0, 0.80)]
        assert max(moved) - 1 == pytest.approx(1 - min(moved))


def test_read_scales_leave_out_a_threshold_not_crossed():
    rest = (1.0,) * 6
    readings = {"tt": (1.0,) + rest, "ss_cold": (None,) + rest, "ff_hot": (0.80,) + rest}
    assert ladder.read_scales(readings)[0] == pytest.approx(2 / 1.8)
    readings["ss_cold"] = (1.20,) + rest
    assert ladder.read_scales(readings)[0] == pytest.approx(2 / 2.0)
