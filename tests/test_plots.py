import math
import pathlib
import shutil
import struct

import numpy as np
import pytest

from lynrow import plots, stimulus
from lynrow.design import THRESHOLDS_E
from tables import burst_table, wake_codes_table

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "plots" / "results"
LIMITS = ROOT / "signoff" / "lynrow.limits.toml"
WAKE_DELAYS_NS = (385.0, 401.0, 390.0, 388.0)
PLOTS = ("out_against_charge.png", "thresholds_corners.png", "t1_mismatch.png", "wake_first_row.png")

# t1 of the ss_cold case lies above its fine staircase at the far end, and every other run crosses
# in its middle
SS_COLD_CROSSINGS = [None, 4, 4, 4, 4, 4, 4]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """The self-made run with the tables that the benches would write."""
    folder = tmp_path_factory.mktemp("plots") / "results"
    shutil.copytree(CASE, folder)
    burst_table(folder / "spec/thresholds/ss_cold/codes.txt", SS_COLD_CROSSINGS, vdd=1.62, near_rows=[4] * 7)
    wake_codes_table(folder / "spec/wake/tt/codes.txt", WAKE_DELAYS_NS, [0, 1, 6, 7])
    return folder


@pytest.fixture
def results(written, tmp_path):
    folder = tmp_path / "results"
    shutil.copytree(written, folder)
    return folder


def inputs(folder):
    rows, corners = plots.read_limits(LIMITS)
    return plots.read_values(folder / "spec/values.csv"), rows, corners


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_values_known_answer():
    values = plots.read_values(CASE / "spec/values.csv")
    sigma = plots.value_of(values, "threshold1_sigma", "tt, sigma of 30 samples")
    assert sigma.value == pytest.approx(64.92321158336864) and sigma.unit == "e-"
    assert plots.value_of(values, "threshold_error", "ff_hot").value == pytest.approx(14.99)
    assert {item.netlist for item in values} == {"schematic"}


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    ("row,where,value,unit\nwake,tt,401.0,ns\n", "first line"),
    ("row,where,value,unit,netlist\nwake,tt,401.0,ns\n", "4 fields"),
    ("row,where,value,unit,netlist\nwake,tt,n/a,ns,schematic\n", "unreadable value"),
    ("row,where,value,unit,netlist\nwake,tt,nan,ns,schematic\n", "unreadable value"),
    ("row,where,value,unit,netlist\n\nwake,tt,401.0,ns,schematic\n", "0 fields"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_values(tmp_path / "values.csv")


def test_a_row_must_be_there_once():
    values = plots.read_values(CASE / "spec/values.csv")
    with pytest.raises(plots.PlotError, match="0 values of row wake at 'ss_cold'"):
        plots.value_of(values, "wake", "ss_cold")
    with pytest.raises(plots.PlotError, match="2 values"):
        plots.value_of(values + values, "wake", "tt")


def test_thresholds_known_answer(results):
    data = plots.read_thresholds(results, *inputs(results))
    assert data.errors_pct["tt"]["far"][0] == pytest.approx(100 * (756.9 / 673 - 1))
    assert data.errors_pct["tt"]["near"][0] == pytest.approx(100 * (720.0 / 673 - 1))
    assert data.errors_pct["ff_hot"]["far"][6] == pytest.approx(100 * (16590.9 / 18754 - 1))
    assert data.errors_pct["ff_hot"]["near"][6] == pytest.approx(100 * (16000.0 / 18754 - 1))
    assert data.errors_pct["ss_cold"]["far"][0] == math.inf
    assert all(math.isfinite(error) for error in data.errors_pct["ss_cold"]["near"])
    assert data.band_pct == 15.0
    assert "thresholds bench at tt, ss_cold and ff_hot" in data.source
    assert "cds_amp extracted, other blocks schematic" in data.source


@pytest.mark.parametrize("crossing, side", [(None, math.inf), (0, -math.inf)])
def test_threshold_off_the_staircase_keeps_its_side(results, crossing, side):
    burst_table(results / "spec/thresholds/ss_cold/codes.txt", [crossing] + SS_COLD_CROSSINGS[1:], vdd=1.62,
                near_rows=[4] * 7)
    errors = plots.corner_errors(results / "spec/thresholds/ss_cold", 1.62)
    assert errors["far"][0] == side
    assert all(math.isfinite(error) for error in errors["far"][1:] + errors["near"])


def test_worst_threshold_error_must_match_the_values(results):
    log = results / "spec/thresholds/ff_hot/command.log"
    log.write_text(log.read_text().replace("t7_near_e = 16000.0", "t7_near_e = 15000.0"))
    with pytest.raises(plots.PlotError, match="worst threshold error at ff_hot"):
        plots.read_thresholds(results, *inputs(results))


def test_threshold_off_the_staircase_needs_the_codes(results):
    (results / "spec/thresholds/ss_cold/codes.txt").unlink()
    with pytest.raises(plots.PlotError, match="codes.txt: no such file"):
        plots.read_thresholds(results, *inputs(results))


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("t4_far_e = 3410.9\n", ""), "neither t4_far_e nor a note"),
    (lambda text: text.replace("t4_far_e = 3410.9", "t4_far_e = 3410.9 e-"), "unreadable figure line"),
    (lambda text: text.replace("t4_far_e = 3410.9", "t4_far_e = nan"), "t4_far_e = nan"),
    (lambda text: text.replace("t2_near_e = 1210.0\n", ""), "neither t2_near_e nor a note"),
])
def test_garbled_thresholds_fail(results, garble, message):
    log = results / "spec/thresholds/tt/command.log"
    log.write_text(garble(log.read_text()))
    with pytest.raises(plots.PlotError, match=message):
        plots.read_thresholds(results, *inputs(results))


def test_missing_thresholds_log_fails(results):
    (results / "spec/thresholds/ff_hot/command.log").unlink()
    with pytest.raises(plots.PlotError, match="command.log: no such file"):
        plots.read_thresholds(results, *inputs(results))


def test_thresholds_of_another_run_fail(results):
    path = results / "spec/values.csv"
    path.write_text(path.read_text().replace("threshold_error,tt,12.47", "threshold_error,tt,13.47"))
    with pytest.raises(plots.PlotError, match="different runs"):
        plots.read_thresholds(results, *inputs(results))


def test_threshold1_known_answer(results):
    data = plots.read_threshold1(results, *inputs(results)[:2])
    samples = [float((CASE / f"spec/threshold1/tt_sample_{number}/post.log").read_text().split("=")[1])
               for number in range(1, 31)]
    assert len(data.samples_e) == 30
    assert data.mean == pytest.approx(np.mean(samples)) and data.mean == pytest.approx(687.77, abs=0.01)
    assert data.sigma == pytest.approx(64.923, abs=0.001)
    assert data.sigma_limit_e == 120.0
    assert "threshold1 bench (column slice) at tt, 30 fixed-seed samples" in data.source


def test_threshold1_sample_missing_or_garbled_fails(results):
    folder = results / "spec/threshold1"
    (folder / "tt_sample_17/post.log").write_text("t1_e = \n")
    with pytest.raises(plots.PlotError, match="tt_sample_17/post.log"):
        plots.read_threshold1(results, *inputs(results)[:2])
    shutil.rmtree(folder / "tt_sample_17")
    with pytest.raises(plots.PlotError, match="missing tt_sample_17, others none"):
        plots.read_threshold1(results, *inputs(results)[:2])


def test_threshold1_sigma_of_another_run_fails(results):
    (results / "spec/threshold1/tt_sample_3/post.log").write_text("t1_e = 900.1\n")
    with pytest.raises(plots.PlotError, match="T1 sigma"):
        plots.read_threshold1(results, *inputs(results)[:2])


def test_wake_known_answer(results):
    data = plots.read_wake(results, *inputs(results))
    assert [case.delay_ns for case in data.traces] == pytest.approx(WAKE_DELAYS_NS, abs=0.01)
    assert [(case.got, case.wanted) for case in data.traces] == [(0, 0), (1, 1), (6, 6), (7, 7)]
    assert [case.charge_e for case in data.traces] == list(stimulus.WAKE_CASES)
    assert data.limit_ns == 1000.0 and data.after_ns == plots.WAKE_AFTER_NS
    # each trace holds the bin before the first code and the new one after it
    third = data.traces[2]
    assert third.bins[third.time_ns < 389.0][-1] == 1 and third.bins[third.time_ns > 391.0][0] == 6


def test_late_first_row_stays_in_view(results):
    wake_codes_table(results / "spec/wake/tt/codes.txt", (385.0, 1401.0, 390.0, 388.0), [0, 1, 6, 7])
    path = results / "spec/values.csv"
    path.write_text(path.read_text().replace("wake,tt,401.0", "wake,tt,1401.0"))
    data = plots.read_wake(results, *inputs(results))
    assert data.after_ns == pytest.approx(1501.0, abs=0.01)
    assert data.traces[1].time_ns[-1] > 1501.0


def test_wake_missing_codes_fail(results):
    (results / "spec/wake/tt/codes.txt").unlink()
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_wake(results, *inputs(results))


def test_wake_of_another_run_fails(results):
    wake_codes_table(results / "spec/wake/tt/codes.txt", (385.0, 385.0, 385.0, 385.0), [0, 1, 6, 7])
    with pytest.raises(plots.PlotError, match="different runs"):
        plots.read_wake(results, *inputs(results))


def test_missing_cells_list_fails(results):
    (results / "spec/wake/tt/cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="cells.spice: no such file"):
        plots.read_wake(results, *inputs(results))


def test_schematic_run_says_so(results):
    path = results / "spec/wake/tt/cells.spice"
    path.write_text(path.read_text().replace("* cds_amp, extracted by the project\n", ""))
    assert plots.read_wake(results, *inputs(results)).source.endswith("Schematic.")


def test_main_writes_every_plot(results, tmp_path):
    output = tmp_path / "doc"
    output.mkdir()
    assert plots.main(["--results", str(results), "--limits", str(LIMITS), "--output", str(output)]) == 0
    for name in PLOTS:
        path = output / name
        assert path.stat().st_size < plots.MAX_BYTES
        assert png_size(path) == (640, 400)


def test_main_writes_nothing_when_an_input_is_missing(results, tmp_path, capsys):
    output = tmp_path / "doc"
    output.mkdir()
    shutil.rmtree(results / "spec/threshold1/tt_sample_30")
    assert plots.main(["--results", str(results), "--limits", str(LIMITS), "--output", str(output)]) == 1
    assert list(output.iterdir()) == []
    assert "tt_sample_" in capsys.readouterr().err


def test_oversized_plot_fails_and_is_removed(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "MAX_BYTES", 1000)
    with pytest.raises(plots.PlotError, match="over the 1000"):
        plots.plot_out_against_charge([0, 1000, 2000], [1.1, 1.07, 1.03], tmp_path / "out.png", "test run")
    assert not (tmp_path / "out.png").exists()


def test_out_against_charge(tmp_path):
    charges = [0.0] + [fraction * target for target in THRESHOLDS_E for fraction in (0.75, 1.25)]
    out = [1.1 - 34e-6 * charge for charge in charges]
    path = plots.plot_out_against_charge(charges[::-1], out[::-1], tmp_path / "out.png", "model bench at tt")
    assert png_size(path) == (640, 400) and path.stat().st_size < plots.MAX_BYTES


@pytest.mark.parametrize("charges, out, source, message", [
    ([0, 1000, 2000], [1.1, 1.07], "run", "equal runs"),
    ([0], [1.1], "run", "equal runs"),
    ([0, 1000, math.nan], [1.1, 1.07, 1.03], "run", "finite"),
    ([0, 1000, 2000], [1.1, 1.07, 1.03], " ", "name the run"),
])
def test_out_against_charge_refuses_bad_input(tmp_path, charges, out, source, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.plot_out_against_charge(charges, out, tmp_path / "out.png", source)
    assert not (tmp_path / "out.png").exists()


def test_out_against_charge_reader(results):
    charges, out, source = plots.read_out_against_charge(results)
    assert charges[1] == 673.0 and out[1] == pytest.approx(1.077118)
    assert "model bench" in source
    (results / "spec/model/tt/out_against_charge.txt").write_text("0.0 1.1\n673 x\n")
    with pytest.raises(plots.PlotError, match="unreadable"):
        plots.read_out_against_charge(results)
    (results / "spec/model/tt/out_against_charge.txt").unlink()
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_out_against_charge(results)
