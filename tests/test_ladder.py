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


def test_centred_step_balances_the_worst_two_corners():
    for index in (0, 3, 6):
        errors = ladder.centred_errors(ladder.centred_step(index), index)
        assert max(errors.values()) == pytest.approx(-min(errors.values()), abs=1e-6)


def test_pedestal_lowers_the_threshold_by_its_charge(monkeypatch):
    step = 0.023
    with_pedestal = ladder.threshold_at(step, 0, "ff_hot")
    monkeypatch.setitem(ladder.PEDESTAL_E, "ff_hot", 0.0)
    assert ladder.threshold_at(step, 0, "ff_hot") - with_pedestal == pytest.approx(184.0)


def test_low_zero_reading_lowers_the_threshold(monkeypatch):
    step = 0.023
    before = ladder.threshold_at(step, 0, "tt")
    monkeypatch.setitem(ladder.ZERO_ERROR_V, "tt", -1.24e-3)
    volts_per_electron = ladder.ELECTRON / ladder.NODE_CAP * ladder.PIXEL_GAIN["tt"][0] * ladder.CDS_GAIN
    assert before - ladder.threshold_at(step, 0, "tt") == pytest.approx(1e-3 / volts_per_electron)


def test_threshold_scales_with_the_step():
    assert ladder.threshold_at(0.050, 2, "tt") > 1.9 * ladder.threshold_at(0.025, 2, "tt")
    assert ladder.threshold_at(0.050, 2, "tt") < 2.1 * ladder.threshold_at(0.025, 2, "tt")


def test_segments_for_steps_reach_ground():
    steps = [ladder.centred_step(index) for index in range(7)]
    values = ladder.segments_for_steps(steps, current=10e-6)
    assert values.sum() * 10e-6 == pytest.approx(1.10)
    assert np.all(values > 0)


def test_anchor_corner_lands_on_target():
    step = ladder.centred_step(0)
    moved = ladder.recentred_step(0, step, anchor="tt")
    shift = (moved - step) / ladder.volts_per_electron(0, "tt")
    assert ladder.MEASURED_E["tt"][0] + shift == pytest.approx(673.0)


def test_recentred_errors_balance_in_either_order():
    measured = {"tt": (0, 0, 0, 3000, 0, 0, 0), "ss_cold": (0, 0, 0, 4000, 0, 0, 0), "ff_hot": (0, 0, 0, 3300, 0, 0, 0)}
    swapped = {"tt": measured["ss_cold"], "ss_cold": measured["tt"], "ff_hot": measured["ff_hot"]}
    for table in (measured, swapped):
        step = ladder.recentred_step(3, 0.1, table)
        errors = [(table[corner][3] + (step - 0.1) / ladder.volts_per_electron(3, corner)) / 3553 - 1
                  for corner in table]
        assert max(errors) == pytest.approx(-min(errors), abs=1e-6)


def test_committed_ladder_follows_the_recentred_taps():
    text = (pathlib.Path(__file__).resolve().parents[1] / "spice" / "ladder.spice").read_text()
    lengths = [float(line.split("l=")[1]) for line in text.splitlines() if line.startswith("xr")]
    values = ladder.segments_for_steps(ladder.recentred_steps(), 10e-6, 300.0)
    assert lengths == [round(ladder.segment_length(value), 2) for value in values]
