import copy
import json
import pathlib

import numpy as np
import pytest

from lynrow import model
from lynrow.design import ELECTRON, THRESHOLDS_E

CASES = pathlib.Path(__file__).parent / "cases" / "model"
NODE = 12e-15
FOLLOWER = 0.8
GAIN = 3.0


def linear_column():
    """A column whose every term is linear, so each transition has a closed form."""
    levels = [1.2 - 0.025 * index for index in range(17)]
    per_electron = GAIN * FOLLOWER * ELECTRON / NODE
    return {
        "corner": "known",
        "pixel": {"diode_f": 10e-15, "reset_v": 1.2, "levels_v": levels, "share_f": [2e-15] * 17,
                  "read_share_f": 0.0, "column_v": [0.5 - FOLLOWER * (1.2 - level) for level in levels],
                  "dark_a": 0.0},
        "cds": {"unit_ratio": 3.0, "gain": GAIN, "az_residue_v": 0.0, "charges_e": [0.0, 20000.0],
                "residue_v": [0.0, 0.0]},
        "ladder": {"vref_v": 1.1, "taps_v": [1.1 - per_electron * charge for charge in THRESHOLDS_E]},
        "comparators": {"offsets_v": [0.0] * 7, "noise_v": 0.0},
        "hold": {"current_ratio": 1.0, "sleep_s": 100e-6},
        "noise": {"read_e": 0.0},
    }


def column(data):
    return model.Column(model.Parameters(data))


def test_linear_column_turns_at_the_thresholds():
    found = column(linear_column()).transitions_e()
    assert found == pytest.approx(THRESHOLDS_E, abs=0.5)


def test_node_share_and_follower_gain_scale_the_transitions():
    data = linear_column()
    data["pixel"]["share_f"] = [14e-15] * 17
    found = column(data).transitions_e()
    assert found == pytest.approx([2 * value for value in THRESHOLDS_E], rel=1e-4)

    data = linear_column()
    data["pixel"]["column_v"] = [0.5 - 2 * FOLLOWER * (1.2 - level) for level in data["pixel"]["levels_v"]]
    data["pixel"]["levels_v"] = [1.2 - 0.0125 * index for index in range(17)]
    data["pixel"]["column_v"] = [0.5 - 2 * FOLLOWER * (1.2 - level) for level in data["pixel"]["levels_v"]]
    found = column(data).transitions_e()
    assert found == pytest.approx([value / 2 for value in THRESHOLDS_E], rel=1e-4)


def test_cds_gain_scales_the_transitions():
    data = linear_column()
    data["cds"]["gain"] = GAIN / 1.25
    found = column(data).transitions_e(frame_s=0.0)
    assert found == pytest.approx([1.25 * value for value in THRESHOLDS_E], rel=1e-4)


def test_offsets_and_residues_move_the_transitions_with_their_sign():
    per_electron = GAIN * FOLLOWER * ELECTRON / NODE
    data = linear_column()
    data["comparators"]["offsets_v"] = [1e-3] + [0.0] * 6
    data["cds"]["az_residue_v"] = 0.0
    found = column(data).transitions_e()
    assert found[0] == pytest.approx(THRESHOLDS_E[0] - 1e-3 / per_electron, abs=0.5)
    assert found[1] == pytest.approx(THRESHOLDS_E[1], abs=0.5)

    data = linear_column()
    data["cds"]["az_residue_v"] = 1e-3
    found = column(data).transitions_e()
    assert found[0] == pytest.approx(THRESHOLDS_E[0] + 1e-3 / per_electron, abs=0.5)

    data = linear_column()
    data["cds"]["residue_v"] = [0.0, -2e-3]
    found = column(data).transitions_e()
    shift = 2e-3 * THRESHOLDS_E[-1] / 20000.0
    assert found[-1] == pytest.approx(THRESHOLDS_E[-1] - shift / per_electron, rel=1e-3)


def test_dark_current_is_a_pedestal_over_the_frame():
    data = linear_column()
    data["pixel"]["dark_a"] = 0.22e-12
    pedestal = 0.22e-12 * 100e-6 / ELECTRON
    found = column(data).transitions_e(frame_s=100e-6)
    assert found == pytest.approx([value - pedestal for value in THRESHOLDS_E], abs=0.5)
    assert pedestal == pytest.approx(137.3, abs=0.1)


def test_a_slower_amplifier_after_sleep_leaves_more_residue():
    data = linear_column()
    data["cds"]["residue_v"] = [0.0, 4e-3]
    data["hold"]["current_ratio"] = 0.9
    awake = column(data)
    assert awake.residue_v(18754.0, after_sleep=True) > awake.residue_v(18754.0)
    data["hold"]["current_ratio"] = 1.1
    assert column(data).residue_v(18754.0, after_sleep=True) < awake.residue_v(18754.0)


def test_taps_out_of_threshold_order_are_refused():
    data = linear_column()
    taps = data["ladder"]["taps_v"]
    taps[2], taps[3] = taps[3], taps[2]
    with pytest.raises(model.ModelError, match="order"):
        model.Parameters(data)


@pytest.mark.parametrize("section, key", [("pixel", "dark_a"), ("cds", "gain"), ("ladder", "taps_v"),
                                          ("comparators", "offsets_v"), ("hold", "current_ratio")])
def test_a_missing_parameter_is_refused(section, key):
    data = linear_column()
    del data[section][key]
    with pytest.raises(model.ModelError, match=f"{section}.{key}"):
        model.Parameters(data)


def test_a_value_that_is_not_a_number_is_refused():
    data = linear_column()
    data["cds"]["gain"] = "2.95"
    with pytest.raises(model.ModelError, match="cds.gain"):
        model.Parameters(data)
    data = linear_column()
    data["comparators"]["offsets_v"] = [0.0] * 6
    with pytest.raises(model.ModelError, match="expected 7"):
        model.Parameters(data)


def test_parameter_files(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(model.Parameters(linear_column()), path)
    assert column(json.loads(path.read_text())).transitions_e() == pytest.approx(THRESHOLDS_E, abs=0.5)
    with pytest.raises(model.ModelError, match="missing"):
        model.load(tmp_path / "none.json")
    with pytest.raises(model.ModelError, match="garbled"):
        model.load(CASES / "garbled_parameters.json")


def test_encoder_rule():
    assert model.encode([1, 1, 1, 0, 0, 0, 0]) == 3
    assert model.encode([1, 1, 1, 0, 1, 0, 0]) == 4
    assert model.encode([1, 1, 1, 1, 0, 0, 1]) == 4
    assert model.encode([1, 0, 1, 1, 0, 0, 0]) == 4
    assert model.encode([0, 0, 0, 0, 0, 0, 1]) == 0
    assert model.encode([1, 1, 1, 1, 1, 1, 0]) == 6
    assert model.encode([0, 1, 0, 0, 0, 0, 0]) == 1
    with pytest.raises(ValueError):
        model.encode([1, 1])


def test_bins_without_noise_follow_the_thresholds():
    charges = [0.0, 700.0, 1200.0, 2100.0, 3600.0, 6200.0, 10800.0, 18800.0, 600.0]
    found = model.bins(column(linear_column()), charges, seed=1)
    assert list(found) == [0, 1, 2, 3, 4, 5, 6, 7, 0]


def test_read_noise_spreads_a_charge_at_a_threshold_over_two_bins():
    data = linear_column()
    data["noise"]["read_e"] = 30.0
    found = model.bins(column(data), [THRESHOLDS_E[2]] * 4000, seed=7)
    assert set(found) == {2, 3}
    assert np.mean(found == 3) == pytest.approx(0.5, abs=0.05)
    again = model.bins(column(data), [THRESHOLDS_E[2]] * 4000, seed=7)
    assert np.array_equal(found, again)


def test_landau_spectrum_peaks_at_its_most_probable_value():
    charges = model.landau_charges(2700.0, 250.0, 200000, seed=3)
    counts, edges = np.histogram(charges, bins=np.arange(1000.0, 6000.0, 50.0))
    peak = 0.5 * (edges[np.argmax(counts)] + edges[np.argmax(counts) + 1])
    assert peak == pytest.approx(2700.0, abs=100.0)
    assert np.median(charges) > peak


def test_model_parameters_copy_is_independent():
    data = linear_column()
    parameters = model.Parameters(copy.deepcopy(data))
    assert parameters.to_dict()["ladder"]["taps_v"] == pytest.approx(data["ladder"]["taps_v"])


def test_spectrum_histogram_and_its_inputs(tmp_path, capsys):
    from lynrow import spectrum

    counts, ideal = spectrum.histogram(column(linear_column()), 2700.0, 250.0, 20000, 5, 0.0)
    assert counts.sum() == ideal.sum() == 20000
    assert np.array_equal(counts, ideal)
    assert np.argmax(counts) == 3

    path = tmp_path / "parameters.json"
    model.save(model.Parameters(linear_column()), path)
    assert spectrum.main(["--parameters", str(path), "--hits", "2000"]) == 0
    assert "most probable 371.6 e-" in capsys.readouterr().out
    assert spectrum.main(["--parameters", str(tmp_path / "none.json")]) == 1
    assert spectrum.main(["--parameters", str(CASES / "garbled_parameters.json")]) == 1
    assert spectrum.main(["--parameters", str(path), "--width", "-1"]) == 1
