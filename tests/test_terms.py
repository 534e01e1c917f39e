import copy
import json

import pytest

from lynrow import model, terms
from lynrow.design import ELECTRON, THRESHOLDS_E
from test_model import FOLLOWER, GAIN, NODE, linear_column

PER_ELECTRON = GAIN * FOLLOWER * ELECTRON / NODE
DESIGN_STEPS = [PER_ELECTRON * charge for charge in THRESHOLDS_E]


def parameters(data):
    return model.Parameters(data)


def test_ideal_column_has_no_terms():
    rows = terms.split(parameters(linear_column()), DESIGN_STEPS, frame_s=0.0, after_sleep=False)
    for row, target in zip(rows, THRESHOLDS_E):
        assert row["transition_e"] == pytest.approx(target, abs=0.5)
        for term in terms.TERMS:
            assert row[f"{term}_e"] == pytest.approx(0.0, abs=0.5)


def test_each_term_has_its_size_and_sign():
    data = linear_column()
    data["pixel"]["dark_a"] = 100 * ELECTRON / 100e-6
    data["cds"]["residue_v"] = [-20 * PER_ELECTRON, -20 * PER_ELECTRON]
    data["comparators"]["offsets_v"] = [30 * PER_ELECTRON] + [0.0] * 6
    data["ladder"]["taps_v"][0] -= 40 * PER_ELECTRON
    rows = terms.split(parameters(data), DESIGN_STEPS, frame_s=100e-6, after_sleep=False)
    first = rows[0]
    assert first["pedestal_e"] == pytest.approx(-100.0, abs=1.0)
    assert first["settling_e"] == pytest.approx(-20.0, abs=1.0)
    assert first["offsets_e"] == pytest.approx(-30.0, abs=1.0)
    assert first["taps_e"] == pytest.approx(40.0, abs=1.0)
    assert first["gain_e"] == pytest.approx(0.0, abs=1.0)
    total = sum(first[f"{term}_e"] for term in terms.TERMS)
    assert first["transition_e"] - THRESHOLDS_E[0] == pytest.approx(total, abs=0.05)


def test_low_gain_reads_as_a_gain_term():
    data = linear_column()
    data["cds"]["gain"] = GAIN / 1.25
    rows = terms.split(parameters(data), DESIGN_STEPS, frame_s=0.0, after_sleep=False)
    for row, target in zip(rows, THRESHOLDS_E):
        assert row["gain_e"] == pytest.approx(0.25 * target, rel=1e-3)
        assert row["taps_e"] == pytest.approx(0.0, abs=0.5)


def corners(low_gain, high_gain):
    found = {}
    for corner, gain in (("slow", low_gain), ("fast", high_gain)):
        data = copy.deepcopy(linear_column())
        data["corner"] = corner
        data["cds"]["gain"] = gain
        found[corner] = parameters(data)
    return found


def test_centred_steps_balance_two_corners_in_either_order():
    for low, high in ((2.5, 3.0), (3.0, 2.5)):
        found = corners(low, high)
        steps = terms.centred_steps(found, DESIGN_STEPS, frame_s=0.0, after_sleep=False)
        for k in (0, 6):
            errors = []
            for p in found.values():
                level = p.vref_v - steps[k] + p.offsets_v[k]
                charge = model.Column(p).charge_at_e(level)
                errors.append(charge / THRESHOLDS_E[k] - 1.0)
            assert max(errors) == pytest.approx(-min(errors), abs=1e-4)
        # the centred volts per electron lie between the two gains: 2 / (1/2.5 + 1/3)
        assert steps[0] / DESIGN_STEPS[0] == pytest.approx(2 / (1 / 2.5 + 1 / 3) / GAIN, rel=1e-3)


def test_a_corner_whose_ladder_reads_long_keeps_its_ratio():
    found = corners(3.0, 3.0)
    found["fast"].taps_v = found["fast"].vref_v - 1.1 * (found["fast"].vref_v - found["fast"].taps_v)
    steps = terms.centred_steps(found, DESIGN_STEPS, frame_s=0.0, after_sleep=False)
    assert steps[3] / DESIGN_STEPS[3] == pytest.approx(2 / (1 + 1.1), rel=1e-3)


def test_table_lists_every_threshold_and_corner():
    rows = terms.split(parameters(linear_column()), DESIGN_STEPS, frame_s=0.0, after_sleep=False)
    text = terms.table({"tt": rows, "ff_hot": rows})
    assert text.count("     - tt") == 7 and text.count("     - ff_hot") == 7
    assert "   * - T7" in text


def test_corner_files_must_be_whole(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(linear_column()))
    assert set(terms.parse_corner_files([f"tt={good}"])) == {"tt"}
    with pytest.raises(ValueError):
        terms.parse_corner_files([str(good)])
    with pytest.raises(ValueError):
        terms.parse_corner_files([f"tt={good}", f"tt={good}"])
    with pytest.raises(model.ModelError):
        terms.parse_corner_files([f"tt={tmp_path / 'missing.json'}"])
    broken = tmp_path / "broken.json"
    broken.write_text("{\"corner\": ")
    with pytest.raises(model.ModelError):
        terms.parse_corner_files([f"tt={broken}"])
