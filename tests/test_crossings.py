import math
import pathlib
import shutil

import pytest

from lynrow import crossings
from lynrow.ladder import tap_voltages

CASE = pathlib.Path(__file__).parent / "cases" / "crossings"
BENCHES = ["pixel", "ladder", "bias", "noise", "stability", "strongarm"]


@pytest.fixture(autouse=True)
def case_taps(monkeypatch):
    # the self-made runs were written against the taps of a single conversion gain of 2.58
    monkeypatch.setattr(crossings, "DESIGN_TAPS", tuple(tap_voltages(2.58)))


def collect(folder=CASE / "runs"):
    return crossings.collect(CASE / "crossings.toml", CASE / "limits.toml", folder, BENCHES)


def results(judgements):
    return {(item.limit.figure, item.limit.source, item.corner): (item.values, item.state) for item in judgements}


def copy_runs(tmp_path):
    folder = tmp_path / "runs"
    shutil.copytree(CASE / "runs", folder)
    return folder


def test_ladder_ratio_error_keeps_the_worst_tap_and_its_sign():
    _, runs, _ = collect()
    ladder = {run.corner: run.figures["ratio_error_pct"][0] for run in runs if run.bench == "ladder"}

    # worst tap first (T2 +1.0 %, T7 -0.3 %), then worst tap last (T1 +0.2 %, T7 -0.45 %)
    assert ladder["fast_low"] == pytest.approx(1.0, abs=0.01)
    assert ladder["slow_low"] == pytest.approx(-0.45, abs=0.01)


def test_ratio_error_is_taken_from_the_ladder_top():
    figures = {f"t{tap + 1}_v": [value] for tap, value in enumerate(crossings.DESIGN_TAPS)}
    figures["iref"] = [0.0]
    assert crossings.ladder_ratio_error(figures) == pytest.approx(0.0, abs=1e-9)

    # 10 uA through the reference resistor drops the top by 0.1 mV, which is 0.43 % of the T1 step
    figures["iref"] = [-10e-6]
    step = crossings.VREF - figures["t1_v"][0]
    assert crossings.ladder_ratio_error(figures) == pytest.approx(-100 * 1e-4 / step, abs=0.02)


@pytest.mark.parametrize("name", ["t3_v", "iref"])
def test_ratio_error_of_an_unreadable_tap_fails(name):
    figures = {f"t{tap + 1}_v": [value] for tap, value in enumerate(crossings.DESIGN_TAPS)}
    figures["iref"] = [0.0]
    figures[name] = [math.nan]
    with pytest.raises(crossings.CrossingsError, match=name):
        crossings.ladder_ratio_error(figures)


def test_figures_of_measures_and_repeats_are_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * run at tt\n"
                   "ibias               =  4.972380e-06 from=  7.000000e-07 to=  9.962307e-07\n"
                   "tdrop = 2.5e-07 at= 1.1e-06\n"
                   "offset_mv = -0.4\n"
                   "offset_mv = 0.7\n"
                   "Note: Simulation executed from .control section\n")
    figures = crossings.read_figures(log)
    assert figures == {"ibias": [pytest.approx(4.97238e-06)], "tdrop": [pytest.approx(2.5e-7)],
                       "offset_mv": [-0.4, 0.7]}


@pytest.mark.parametrize("values, state", [([0.3, 0.6], "miss"), ([0.6, 0.3], "miss"), ([0.3, -0.2], "met")])
def test_every_printed_value_is_judged(values, state):
    limit = crossings.Limit("strongarm", "n_kickback_mv", "mV", "test", high=0.5, magnitude=True)
    run = crossings.Run("tt", "strongarm", 0, {"n_kickback_mv": values})
    assert crossings.judge([run], [limit])[0].state == state


def test_known_figures_are_judged():
    _, _, judgements = collect()
    got = results(judgements)

    assert got[("settle_ns", "block budget", "fast_low")] == ([4100.0], "miss")
    assert got[("settle_ns", "block budget", "slow_low")] == ([3000.0], "met")
    assert got[("settle_loaded_ns", "block budget", "fast_low")] == ([3900.0], "met")
    assert got[("settle_loaded_ns", "block budget", "slow_low")] == ([4200.0], "miss")

    assert got[("phase_margin_deg", "specification row ota_stability", "fast_low")][1] == "miss"
    assert got[("phase_margin_deg", "block budget", "slow_low")][1] == "met"
    assert got[("pm_amp_deg", "block budget", "fast_low")][1] == "met"

    assert got[("read_noise_e", "specification row read_noise", "fast_low")][1] == "met"
    assert got[("read_noise_e", "specification row read_noise_stretch", "fast_low")][1] == "miss"
    assert got[("read_noise_e", "specification row read_noise_stretch", "slow_low")][1] == "met"

    assert got[("ratio_error_pct", "block budget", "fast_low")][1] == "miss"
    assert got[("ratio_error_pct", "block budget", "slow_low")][1] == "met"

    # the offset is held by its magnitude, the kickback by its value
    assert got[("n_offset_mv", "block budget", "fast_low")] == ([-3.0], "miss")
    assert got[("n_offset_mv", "block budget", "slow_low")] == ([1.0], "met")
    assert got[("p_kickback_mv", "block budget", "fast_low")][1] == "miss"
    assert got[("n_kickback_mv", "block budget", "slow_low")][1] == "met"


def test_rows_for_other_corners_samples_or_benches_are_left_out():
    _, _, judgements = collect()
    sources = {item.limit.source for item in judgements}
    assert "specification row typical_only" not in sources
    assert "specification row sampled" not in sources
    assert "specification row elsewhere" not in sources


def test_failed_run_is_written_down():
    _, runs, judgements = collect()
    failed = [run for run in runs if run.failed]
    assert [(run.bench, run.corner) for run in failed] == [("pixel", "slow_low")]
    assert "found nothing" in failed[0].message

    pixel = {item.corner: item.state for item in judgements if item.limit.bench == "pixel"}
    assert pixel == {"fast_low": "met", "slow_low": "run failed"}


def test_lone_maximum_is_not_met_by_a_negative_figure():
    limit = crossings.Limit("noise", "read_noise_e", "e-", "test", high=50)
    assert limit.met(40)
    assert not limit.met(-40)
    assert not limit.met(60)
    assert not limit.met(math.nan)


def test_page_names_commit_command_and_netlists(tmp_path):
    output = tmp_path / "crossings.rst"
    status = crossings.main(["--config", str(CASE / "crossings.toml"), "--limits", str(CASE / "limits.toml"),
                             "--runs", str(CASE / "runs"), "--benches", *BENCHES, "--commit", "0123456789ab",
                             "--command", "make crossings", "--output", str(output)])
    text = output.read_text()
    words = " ".join(text.split())

    # the failed pixel run makes the command fail after the page is written
    assert status == 1
    assert text.startswith(".. generated by")
    assert "``0123456789ab``" in words
    assert "``make crossings``" in words
    assert "the drawn cds_amp core extracted" in words
    assert "uncommitted" not in words
    assert "- ``bias.settle_ns`` at fast_low: 4100 ns" in text
    assert "- ``pixel`` at slow_low: the run failed" in text
    assert "ratio_error_pct (computed)" in text


def test_page_says_when_the_tree_had_changes(tmp_path):
    output = tmp_path / "crossings.rst"
    crossings.main(["--config", str(CASE / "crossings.toml"), "--limits", str(CASE / "limits.toml"),
                    "--runs", str(CASE / "runs"), "--benches", *BENCHES, "--commit", "0123456789ab",
                    "--modified", "--command", "make crossings", "--output", str(output)])
    assert "with uncommitted changes" in " ".join(output.read_text().split())


def test_garbled_line_fails(tmp_path):
    folder = copy_runs(tmp_path)
    shutil.copy(CASE / "garbled_bias.log", folder / "fast_low" / "bias.log")
    with pytest.raises(crossings.CrossingsError, match="unreadable figure line"):
        collect(folder)


def test_missing_log_fails(tmp_path):
    folder = copy_runs(tmp_path)
    (folder / "slow_low" / "noise.log").unlink()
    with pytest.raises(crossings.CrossingsError, match="no such file"):
        collect(folder)


def test_missing_status_fails(tmp_path):
    folder = copy_runs(tmp_path)
    (folder / "fast_low" / "ladder.status").unlink()
    with pytest.raises(crossings.CrossingsError, match="no such file"):
        collect(folder)


def test_missing_judged_figure_fails(tmp_path):
    folder = copy_runs(tmp_path)
    log = folder / "fast_low" / "bias.log"
    log.write_text(log.read_text().replace("settle_loaded_ns = 3900\n", ""))
    with pytest.raises(crossings.CrossingsError, match="settle_loaded_ns"):
        collect(folder)


def test_missing_tap_fails(tmp_path):
    folder = copy_runs(tmp_path)
    log = folder / "slow_low" / "ladder.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("t4_v")))
    with pytest.raises(crossings.CrossingsError, match="t4_v"):
        collect(folder)


def test_main_reports_a_garbled_case_and_writes_nothing(tmp_path, capsys):
    folder = copy_runs(tmp_path)
    shutil.copy(CASE / "garbled_bias.log", folder / "fast_low" / "bias.log")
    output = tmp_path / "crossings.rst"
    status = crossings.main(["--config", str(CASE / "crossings.toml"), "--limits", str(CASE / "limits.toml"),
                             "--runs", str(folder), "--benches", *BENCHES, "--commit", "0123456789ab",
                             "--command", "make crossings", "--output", str(output)])
    assert status == 1
    assert not output.exists()
    assert "unreadable figure line" in capsys.readouterr().err
