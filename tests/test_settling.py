import pathlib
import subprocess

import pytest

from lynrow import crossings, settling, stimulus, timing
from lynrow.design import ELECTRON, THRESHOLDS_E

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE_NAMES = ["zero_after_zero", "zero_after_2t7", "t1_after_zero", "t1_after_2t7", "t7_after_zero", "t7_after_2t7"]


def test_committed_deck_matches_the_generator():
    assert (ROOT / settling.PATH).read_text() == settling.deck(), \
        f"{settling.PATH} differs from python3 -m lynrow.settling"


def test_deck_runs_on_the_column_slice_with_the_chip_clock():
    text = settling.deck()
    for include in ("$ROOT/spice/column.spice", "$ROOT/benches/include/column_slice.spice",
                    "$ROOT/benches/include/chip_clock.spice", "$ROOT/benches/include/supplies.spice"):
        assert f".include {include}" in text
    assert "column_slice\n" in text and "xclock clockon 0 clk chip_clock" in text
    # every control reaches its kit buffer in the slice through 1 kohm
    for name in stimulus.SLICE_CONTROLS:
        assert f"r{name} {name}src {name}l 1k" in text


def test_rows_at_timing_are_the_sequencers_burst_from_sleep():
    plan = [(charge, False) for charge, _ in settling.PLAN]
    rows = settling.burst_rows(plan)
    expected = timing.burst(stimulus.ROWS, held=False, stop_row=len(plan) - 1)
    assert settling.burst_halves(rows) == expected


def runs(halves, name):
    """Levels of one signal with repeats merged, and the length of each run in halves."""
    levels, lengths = [], []
    for level in (half[name] for half in halves):
        if levels and levels[-1] == level:
            lengths[-1] += 1
        else:
            levels.append(level)
            lengths.append(1)
    return levels, lengths


def test_stretched_row_holds_only_the_two_sample_phases_longer():
    plain = settling.row_halves(3)
    stretched = settling.row_halves(3, stretch_cycles=settling.STRETCH_CYCLES)
    extra = 2 * settling.STRETCH_CYCLES * len(settling.STRETCHED_CYCLES)
    assert len(stretched) == len(plain) + extra
    for name in ("rst", "vrd", "clamp", "az", "cin", "trk", "clkc", "row"):
        plain_levels, plain_lengths = runs(plain, name)
        levels, lengths = runs(stretched, name)
        assert levels == plain_levels, name
        # the flush and the soft reset keep their length
        if name in ("rst", "vrd"):
            assert [length for length, level in zip(lengths, levels) if level != levels[0]] == \
                   [length for length, level in zip(plain_lengths, plain_levels) if level != plain_levels[0]]
    # auto-zero and amplify each last 2 us longer
    s = settling.STRETCH_CYCLES
    assert runs(stretched, "az") == ([1, 0, 1], [2 * (timing.OPEN_CYCLE + s), 2 * (timing.ROW_CYCLES - timing.OPEN_CYCLE + s) - 1, 1])
    assert runs(stretched, "cin") == ([1, 0, 1], [2 * (timing.OPEN_CYCLE + s), 8, 2 * (6 + s)])
    assert runs(stretched, "trk") == ([1, 0], [2 * (15 + 2 * s), 2])
    assert s * timing.CLOCK_NS == pytest.approx(2000.0)


def test_every_judged_row_runs_on_the_held_bias():
    rows = settling.burst_rows()
    assert len(rows) <= timing.HOLD_ROW
    halves = settling.burst_halves(rows)
    assert all(half["hold"] == 0 and half["pd"] == 0 for half in halves)
    # the bias was refreshed by the power-on before the sleep
    power_on = settling.segments(rows)[0][1]
    assert sum(half["hold"] for half in power_on) >= 2 * timing.SETTLE_CYCLES
    assert power_on[-1]["pd"] == 1 and power_on[-1]["hold"] == 0


def test_six_cases_and_their_references():
    rows = settling.burst_rows()
    found = settling.cases(rows)
    assert [name for name, _, _ in found] == CASE_NAMES
    for name, judged, reference in found:
        charge = {"zero": 0.0, "t1": 1.25 * THRESHOLDS_E[0], "t7": 1.25 * THRESHOLDS_E[-1]}[name.split("_")[0]]
        before = {"zero": 0.0, "2t7": 2.0 * THRESHOLDS_E[-1]}[name.split("_")[-1]]
        assert judged.charge == reference.charge == charge
        assert not judged.stretched and judged.index >= 1
        assert rows[judged.index - 1].charge == before and not rows[judged.index - 1].stretched
        assert reference.stretched and rows[reference.index - 1].stretched
    after_large, after_zero = settling.history_rows(rows)
    assert after_large.charge == after_zero.charge == 0.0
    assert rows[after_large.index - 1].charge == 2.0 * THRESHOLDS_E[-1] and not rows[after_large.index - 1].stretched


def test_out_is_read_as_the_track_source_starts_to_fall():
    rows = settling.burst_rows()
    waves = timing.waveforms(settling.segments(rows), ["trk"])
    falls = [time for time, level in waves["trk"][1] if not level]
    burst_falls = [time for time in falls if time > stimulus.SLICE_RELEASE_US * 1e3]
    assert len(burst_falls) == len(rows)
    for row, fall in zip(rows, burst_falls):
        assert settling.read_ns(row) == pytest.approx(fall + timing.LOGIC_DELAY_NS)
    deck = settling.deck()
    measured = [float(line.split("at=")[1].rstrip("n")) for line in deck.splitlines() if line.startswith("meas tran")]
    assert sorted(measured) == pytest.approx(sorted(settling.read_ns(row) for row in rows[1:]
                                                    if f"out_row{row.index} " in deck))


def pwl_pulses(text):
    values = [float(word) for word in text.split()]
    times, currents = values[0::2], values[1::2]
    pulses = []
    for t0, t1, i0, i1 in zip(times, times[1:], currents, currents[1:]):
        if i0 == 0.0 and i1 > 0.0:
            pulses.append([t0, 0.0, t1])
        if pulses and (i0 or i1):
            pulses[-1][1] += (t1 - t0) * (i0 + i1) / 2
            pulses[-1][2] = t1
    return [(start, charge / ELECTRON, end) for start, charge, end in pulses]


def test_each_charge_arrives_whole_while_its_pixel_is_deselected():
    rows = settling.burst_rows()
    text = "\n".join(settling.stimulus_lines(rows))
    current = text.split("icharge pix 0 pwl(")[1].split(")")[0]
    pulses = pwl_pulses(current)
    charged = [row for row in rows if row.charge]
    assert len(pulses) == len(charged)
    for (start, charge, end), row in zip(pulses, charged):
        assert charge == pytest.approx(row.charge, rel=1e-6)
        before = rows[row.index - 1]
        drop = settling.half_ns(before.drop_half) + timing.LOGIC_DELAY_NS
        select = settling.half_ns(row.first_half) + timing.LOGIC_DELAY_NS
        assert drop < start * 1e9 and end * 1e9 < select


def inside(spans_us, time_ns):
    return any(start * 1e3 < time_ns < end * 1e3 for start, end in spans_us)


def test_chip_clock_runs_on_every_edge_but_the_stretched_holds():
    rows = settling.burst_rows()
    spans = settling.clock_spans_us(rows)
    assert all(later[0] > earlier[1] for earlier, later in zip(spans, spans[1:]))
    margin = settling.CLOCK_MARGIN_CYCLES
    for row in rows:
        stretched = row.stretched_spans()
        held = [half for first, end in stretched for half in range(first + 2 * margin, end - 2 * margin + 1)]
        for half in range(row.first_half, row.first_half + len(row.halves)):
            assert inside(spans, settling.half_ns(half)) == (half not in held), (row.index, half)
        assert inside(spans, settling.read_ns(row))
    assert inside(spans, settling.half_ns(0) - 1.0)


def out_pwl(levels):
    """OUT at 1.1 V, and around each read a level held from 10 ns before it to 0.5 ns after."""
    rows = settling.burst_rows()
    points = [(0.0, 1.1)]
    for row in rows[1:]:
        read = settling.read_ns(row)
        points += [(read - 10.1, 1.1), (read - 10.0, levels[row.index]), (read + 0.5, levels[row.index]),
                   (read + 0.6, 1.1)]
    return " ".join(f"{time * 1e-9:.10e} {value:.6f}" for time, value in points)


def run_measurement(tmp_path, levels):
    """The deck's own .control block over a known OUT inside a stand-in slice, in ngspice."""
    deck = settling.deck().splitlines()
    control = deck[deck.index(".control"):deck.index(".endc") + 1]
    lines = ["lynrow settling measurement on a known output",
             ".subckt stand_in VSS",
             f"vout out VSS pwl({out_pwl(levels)})",
             ".ends",
             "xslice 0 stand_in",
             *control,
             ".end"]
    (tmp_path / "known.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:]
    return {name: values[-1] for name, values in crossings.read_figures(tmp_path / "run.log").items()}


SETTLED = {0.0: 1.098, 1.25 * THRESHOLDS_E[0]: 1.074, 1.25 * THRESHOLDS_E[-1]: 0.425, 2.0 * THRESHOLDS_E[-1]: 0.1}


@pytest.mark.parametrize("errors_mv", [(0.3, -0.8, 0.5, 0.1, 7.0, -2.0), (-0.9, 0.2, 0.4, -0.1, 0.2, 0.3)])
def test_settling_error_known_answer(tmp_path, errors_mv):
    rows = settling.burst_rows()
    found = settling.cases(rows)
    levels = {row.index: SETTLED[row.charge] for row in rows}
    for (_, judged, _), error in zip(found, errors_mv):
        levels[judged.index] += error * 1e-3
    after_large, _ = settling.history_rows(rows)
    levels[after_large.index] += 0.07e-3
    figures = run_measurement(tmp_path, levels)
    for name, error in zip(CASE_NAMES, errors_mv):
        assert figures[f"error_{name}_mv"] == pytest.approx(error, abs=1e-3)
    assert figures["settling_error_mv"] == pytest.approx(max(abs(error) for error in errors_mv), abs=1e-3)
    assert figures["out_step_t7_v"] == pytest.approx(1.098 - 0.425, abs=1e-6)
    assert figures["settled_t1_v"] == pytest.approx(1.074, abs=1e-6)
    assert figures["reference_history_mv"] == pytest.approx(0.07, abs=1e-3)
