import pathlib

import pytest

from lynrow import model_bench

CASES = pathlib.Path(__file__).parent / "cases" / "model"


def test_figures_reads_name_number_lines():
    text = "Circuit: x\nreset_v = 1.2025\n offset3_v = -3.1e-05 \nnoise: level\n"
    assert model_bench.figures(text, "pixel") == {"reset_v": 1.2025, "offset3_v": -3.1e-05}


def test_figures_refuses_a_garbled_value():
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.figures((CASES / "garbled_block.log").read_text(), "pixel")
    with pytest.raises(model_bench.BenchError, match="not finite"):
        model_bench.figures("gain = nan\n", "cds")


def test_need_names_what_is_missing():
    with pytest.raises(model_bench.BenchError, match="no frame_v"):
        model_bench.need({"reset_v": 1.2}, ["reset_v", "frame_v"], "pixel")


def cds_log(gain=3.0, residue_mv=(0.0, 0.2, 0.4, 0.6, 1.0, 1.5, 2.5, 5.0, 7.0)):
    found = {}
    for index, charge in enumerate(model_bench.RESIDUE_CHARGES_E):
        step = charge * 1e-5
        settled = 1.1 - 1e-3 - gain * step
        found.update({f"out_row{index}": settled + residue_mv[index] * 1e-3, f"out_settled{index}": settled,
                      f"col_signal{index}": 0.54 - step, f"col_reset{index}": 0.54, f"ref{index}": 1.1})
    for k in range(1, 8):
        found[f"pedestal{k}_v"] = -1e-4 * k
    return found


def test_cds_parameters_known_answer():
    cds, row = model_bench.cds_parameters(cds_log(gain=2.95))
    assert cds["gain"] == pytest.approx(2.95, rel=1e-6)
    assert cds["az_residue_v"] == pytest.approx(-1e-3, abs=1e-9)
    assert cds["residue_v"][-2] == pytest.approx(5e-3, abs=1e-9)
    assert row["column_steps_v"][1] == pytest.approx(673e-5, rel=1e-9)
    assert row["pedestals_v"][6] == pytest.approx(-7e-4)


def test_cds_parameters_refuses_a_missing_row():
    found = cds_log()
    del found["out_settled3"]
    with pytest.raises(model_bench.BenchError, match="out_settled3"):
        model_bench.cds_parameters(found)


def test_comparator_offsets_and_noise():
    found = {f"offset{k}_v": 1e-4 * k for k in range(1, 8)}
    found.update({f"input{k}_f": 80e-15 for k in range(1, 8)})
    found["input5_f"] = 72e-15
    result = model_bench.comparator_parameters(found, 27.0)
    assert result["offsets_v"][2] == pytest.approx(3e-4)
    assert result["noise_v"] == pytest.approx((2 * 1.380649e-23 * 300.15 / 72e-15) ** 0.5, rel=1e-6)
    found["offset4_v"] = model_bench.OFFSET_SPAN_V
    with pytest.raises(model_bench.BenchError, match="end of the search"):
        model_bench.comparator_parameters(found, 27.0)


def test_preamplified_comparators_have_no_pedestal_on_out():
    found = {f"pedestal{k}_v": -1e-4 * k for k in model_bench.DIRECT}
    values = model_bench.pedestals(found)
    assert values[0] == 0.0 and values[1] == 0.0
    assert values[2] == pytest.approx(-3e-4) and values[6] == pytest.approx(-7e-4)
    del found["pedestal3_v"]
    with pytest.raises(model_bench.BenchError, match="pedestal3_v"):
        model_bench.pedestals(found)


def test_offsets_of_both_block_runs_are_merged_and_a_missing_run_fails():
    direct = {f"offset{k}_v": 1e-4 * k for k in model_bench.DIRECT}
    direct.update({f"input{k}_f": 80e-15 for k in model_bench.DIRECT})
    preamplified = {"offset1_v": -2e-4, "offset2_v": 5e-5}
    result = model_bench.comparator_parameters({**direct, **preamplified}, 27.0)
    assert result["offsets_v"][:3] == pytest.approx([-2e-4, 5e-5, 3e-4])
    with pytest.raises(model_bench.BenchError, match="offset1_v"):
        model_bench.comparator_parameters(direct, 27.0)


class FakeRunner(model_bench.Runner):
    def __init__(self):
        super().__init__("unused", "header.spice", "netlist.spice", ".")


def test_preamp_deck_runs_a_row_for_each_preamplified_comparator():
    taps = [1.077, 1.060, 1.031, 0.979, 0.889, 0.733, 0.461]
    deck = model_bench.preamp_deck(FakeRunner(), taps)
    assert "xpre1 vdd 0 0 az vref tap1 out1 outp1 outn1 preamp" in deck
    assert "x2 vdd 0 clk trk outp2 outn2 q2 strongarm_n" in deck
    assert "vout2 outsrc2 0 1.060000" in deck
    assert "xpre3" not in deck and "offset3_v" not in deck
    # the zero ends at c6, the track switches open at c15 and the latch fires at c15.5, each one
    # logic delay after its clock edge
    assert "94.7500n {vdd} 94.8000n 0)" in deck
    assert "vtrk trk_in 0 pwl(0 {vdd} 235.3750n" in deck
    assert "vclk clk_in 0 pwl(0 0 243.1875n" in deck
    direct = model_bench.comparator_deck(FakeRunner(), taps)
    assert "x1 vdd" not in direct and "x3 vdd 0 clk trk tap3 out3 q3 strongarm_n" in direct


def test_hold_current_ratio_in_both_directions():
    assert model_bench.hold_parameters({"before_a": 40e-6, "after_a": 38e-6})["current_ratio"] == pytest.approx(0.95)
    assert model_bench.hold_parameters({"before_a": 38e-6, "after_a": 40e-6})["current_ratio"] == pytest.approx(40 / 38)
    with pytest.raises(model_bench.BenchError, match="positive"):
        model_bench.hold_parameters({"before_a": -40e-6, "after_a": 38e-6})


def test_window_charges_rise_and_refuse_overlap():
    charges = model_bench.window_charges([700.0, 1200.0])
    assert charges[0] == 700.0 + model_bench.WINDOW_OFFSETS_E[0]
    assert all(later > earlier for earlier, later in zip(charges, charges[1:]))
    with pytest.raises(model_bench.BenchError, match="overlap"):
        model_bench.window_charges([700.0, 750.0])


def test_transistor_transitions_and_the_worst_difference():
    centres = [700.0 * (k + 1) for k in range(7)]
    charges = model_bench.window_charges(centres)
    size = len(model_bench.WINDOW_OFFSETS_E)
    turn = [2, 3, 4, 1, 5, 3, 6]
    decisions = []
    for index, _ in enumerate(charges):
        window, row = divmod(index, size)
        decisions.append([k < window or (k == window and row >= turn[window]) for k in range(7)])
    found = model_bench.transistor_transitions(charges, decisions)
    expected = [(centres[k] + model_bench.WINDOW_OFFSETS_E[turn[k] - 1]) for k in range(7)]
    step = model_bench.WINDOW_OFFSETS_E[1] - model_bench.WINDOW_OFFSETS_E[0]
    assert found == pytest.approx([value + step / 2 for value in expected], abs=0.5)
    assert model_bench.compare(centres, found) == pytest.approx(
        max(abs(a - b) for a, b in zip(centres, found)))
    assert model_bench.compare(found, centres) == model_bench.compare(centres, found)


def test_a_transition_outside_its_window_gives_no_figure():
    centres = [700.0 * (k + 1) for k in range(7)]
    charges = model_bench.window_charges(centres)
    decisions = [[False] * 7 for _ in charges]
    found = model_bench.transistor_transitions(charges, decisions)
    assert found == [None] * 7
    assert model_bench.compare(centres, found) is None


def charge_tolerance(deck):
    for line in deck.splitlines():
        words = line.lower().split()
        if words and words[0] == ".options":
            for word in words[1:]:
                if word.startswith("chgtol="):
                    return float(word.split("=")[1])
    return None


def test_every_deck_with_a_comparator_resolves_the_regeneration():
    taps = [1.077, 1.060, 1.031, 0.979, 0.889, 0.733, 0.461]
    runner = FakeRunner()
    decks = [model_bench.comparator_deck(runner, taps), model_bench.preamp_deck(runner, taps),
             model_bench.cds_deck(runner), model_bench.slice_deck(runner, "stimulus.spice", 49)]
    for deck in decks:
        tolerance = charge_tolerance(deck)
        assert tolerance is not None and tolerance <= 1e-16
    # the row run and the slice must take the same time steps
    assert charge_tolerance(decks[2]) == charge_tolerance(decks[3])
    assert "method=gear" in decks[2] and "method=gear" in decks[3]
    assert charge_tolerance(".options gmin=1e-15\n") is None
