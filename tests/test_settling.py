import pathlib
import subprocess

import pytest

from lynrow import crossings, settling
from lynrow.design import CLOCK_NS, ELECTRON

ROOT = pathlib.Path(__file__).resolve().parents[1]
SETTLED_V = (1.098, 1.062, 0.46)


def test_committed_deck_matches_the_generator():
    assert (ROOT / settling.PATH).read_text() == settling.deck(), \
        f"{settling.PATH} differs from python3 -m lynrow.settling"


def test_rows_at_sequencer_timing_then_stretched():
    rows = settling.schedule()
    normal, stretched = rows[1:4], rows[5:]
    assert len(rows) == 2 * (1 + len(settling.CHARGES))
    for row in normal:
        assert row.az == pytest.approx(6 * CLOCK_NS)
        assert row.decision - row.open == pytest.approx(9 * CLOCK_NS)
    for row in stretched:
        assert row.az == pytest.approx(2000.0)
        assert row.decision - row.open == pytest.approx(2000.0 + 4 * CLOCK_NS)
    assert [row.charge for row in normal] == [row.charge for row in stretched] == list(settling.CHARGES)
    assert all(later.start == pytest.approx(earlier.end + settling.GAP_NS) for earlier, later in zip(rows, rows[1:]))


def test_track_opens_at_each_measured_decision():
    rows = settling.schedule()
    opens = [on for on, _ in settling.controls(rows)["trkn"]]
    assert opens == pytest.approx([row.decision for row in rows])
    deck = settling.deck()
    measured = [float(line.split("at=")[1].rstrip("n")) for line in deck.splitlines() if line.startswith("meas tran")]
    pairs = [(rows[1 + index].decision, rows[5 + index].decision) for index in range(len(settling.CHARGES))]
    assert measured == pytest.approx([time for pair in pairs for time in pair])


def pwl_charge(text):
    values = [float(word.rstrip("n")) for word in text.split()]
    times, currents = [time * 1e-9 for time in values[0::2]], values[1::2]
    pulses = []
    for t0, t1, i0, i1 in zip(times, times[1:], currents, currents[1:]):
        if i0 == 0.0 and i1 > 0.0:
            pulses.append([t0, 0.0])
        if pulses and (i0 or i1):
            pulses[-1][1] += (t1 - t0) * (i0 + i1) / 2
    return [(start, charge / ELECTRON) for start, charge in pulses]


def test_charge_arrives_whole_between_rows():
    rows = settling.schedule()
    pulses = pwl_charge(settling.charge_pwl(rows))
    charged = [row for row in rows if row.charge]
    assert len(pulses) == len(charged)
    for (start, charge), row in zip(pulses, charged):
        assert charge == pytest.approx(row.charge, rel=1e-6)
        before = rows[rows.index(row) - 1]
        pulse_ns = 2 * settling.PULSE_RISE_NS + settling.PULSE_FLAT_NS
        assert before.end < start * 1e9 and start * 1e9 + pulse_ns < row.start


def out_pwl(levels):
    """OUT at VREF, and at each measured decision a level held for 20 ns that is gone 1 ns after it."""
    rows = settling.schedule()
    measured = rows[1:4] + rows[5:]
    points = [(0.0, 1.1)]
    for row, level in zip(measured, levels):
        points += [(row.decision - 20.1, 1.1), (row.decision - 20.0, level),
                   (row.decision + 0.5, level), (row.decision + 0.6, 1.1)]
    return " ".join(f"{time:.4f}n {value:.6f}" for time, value in points)


def run_measurement(tmp_path, errors_mv):
    """The deck's own .control block over a known OUT, in ngspice."""
    deck = settling.deck().splitlines()
    control = deck[deck.index(".control"):deck.index(".endc") + 1]
    row_levels = [settled + error * 1e-3 for settled, error in zip(SETTLED_V, errors_mv)]
    lines = ["lynrow settling measurement on a known output",
             ".options gmin=1e-15",
             f"vout out 0 pwl({out_pwl(row_levels + list(SETTLED_V))})",
             "vcol col 0 0",
             *control,
             ".end"]
    (tmp_path / "known.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, capture_output=True, text=True)
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout[-2000:]
    return {name: values[-1] for name, values in crossings.read_figures(tmp_path / "run.log").items()}


@pytest.mark.parametrize("errors_mv", [(0.3, -0.8, 0.5), (-0.9, 0.2, 0.4), (0.1, -0.2, 0.6)])
def test_settling_error_known_answer(tmp_path, errors_mv):
    figures = run_measurement(tmp_path, errors_mv)
    for index, error in enumerate(errors_mv):
        assert figures[f"settling_error{index}_mv"] == pytest.approx(error, abs=1e-4)
    assert figures["settling_error_mv"] == pytest.approx(max(abs(error) for error in errors_mv), abs=1e-4)
    assert figures["out_step_t7_v"] == pytest.approx(SETTLED_V[0] - SETTLED_V[2], abs=1e-6)
