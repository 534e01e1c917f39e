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
