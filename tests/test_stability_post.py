import numpy as np
import pytest

from lynrow import readout, stability_post

STOP = 1.62e-6


def closed_loop_table(path, loop, amplitude=1e-4, step=0.1e-9, low_loop=None):
    """x and vref as the deck writes them, for a loop gain given as a function of frequency;
    low_loop, if given, holds from 1 us on, where OUT is low."""
    time = np.arange(0, STOP, step)
    low = time > 1e-6
    vref = 1.1 + np.zeros_like(time)
    x = 1.1 + np.zeros_like(time)
    for index, f in enumerate(stability_post.frequencies()):
        phase = -np.pi * index ** 2 / len(stability_post.TONES)
        tone = amplitude * np.exp(1j * (2 * np.pi * f * time + phase))
        gain = loop(f) / (1 + loop(f))
        if low_loop is not None:
            gain = np.where(low, low_loop(f) / (1 + low_loop(f)), gain)
        vref += tone.real
        x += (gain * tone).real
    out = np.where(low, 0.46, 1.1)
    np.savetxt(path, np.column_stack([time, x, time, vref, time, out]), fmt="%.9e")


def two_pole(dc, first_hz, second_hz):
    return lambda f: dc / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz))


def exact_margin(loop):
    grid = np.logspace(6, 9, 200001)
    values = loop(grid)
    k = np.nonzero(np.abs(values) < 1)[0][0]
    return 180 + np.degrees(np.angle(values[k]))


def write_log(path, margin):
    path.write_text(f"offset_mv = -0.4\npm_az_deg = {margin}\nugf_az_mhz = 45\n")


@pytest.mark.parametrize("second_hz", [20e6, 40e6, 80e6])
def test_margin_of_a_two_pole_loop(tmp_path, second_hz):
    loop = two_pole(1e3, 20e3, second_hz)
    closed_loop_table(tmp_path / "amplify.txt", loop)
    write_log(tmp_path / "run.log", 90)
    result = stability_post.figures(tmp_path / "amplify.txt", tmp_path / "run.log")
    assert result["pm_amp_deg"] == pytest.approx(exact_margin(loop), abs=1.0)
    assert result["out_low_v"] == pytest.approx(0.46, abs=1e-3)


def test_unity_gain_frequency(tmp_path):
    loop = lambda f: 25e6 / (1j * f)
    closed_loop_table(tmp_path / "amplify.txt", loop)
    write_log(tmp_path / "run.log", 90)
    result = stability_post.figures(tmp_path / "amplify.txt", tmp_path / "run.log")
    assert result["ugf_mhz"] == pytest.approx(25, rel=0.03)
    assert result["pm_amp_deg"] == pytest.approx(90, abs=1.0)


def test_a_sign_error_is_not_a_margin(tmp_path):
    # a loop that inverts instead of following VREF gives x opposite to the reference
    loop = lambda f: -two_pole(1e3, 20e3, 40e6)(f)
    closed_loop_table(tmp_path / "amplify.txt", loop)
    write_log(tmp_path / "run.log", 90)
    with pytest.raises(readout.ReadoutError):
        stability_post.figures(tmp_path / "amplify.txt", tmp_path / "run.log")


@pytest.mark.parametrize("auto_zero", [40.0, 80.0])
def test_worse_phase_is_taken(tmp_path, auto_zero):
    loop = two_pole(1e3, 20e3, 40e6)
    closed_loop_table(tmp_path / "amplify.txt", loop)
    write_log(tmp_path / "run.log", auto_zero)
    result = stability_post.figures(tmp_path / "amplify.txt", tmp_path / "run.log")
    assert result["phase_margin_deg"] == pytest.approx(min(auto_zero, exact_margin(loop)), abs=1.0)


@pytest.mark.parametrize("low_first", [False, True])
def test_worse_amplify_window_is_taken(tmp_path, low_first):
    narrow, wide = two_pole(1e3, 20e3, 20e6), two_pole(1e3, 20e3, 80e6)
    high_loop, low_loop = (wide, narrow) if low_first else (narrow, wide)
    closed_loop_table(tmp_path / "amplify.txt", high_loop, low_loop=low_loop)
    write_log(tmp_path / "run.log", 90)
    result = stability_post.figures(tmp_path / "amplify.txt", tmp_path / "run.log")
    assert exact_margin(narrow) < exact_margin(wide) - 20
    assert result["pm_amp_deg"] == pytest.approx(exact_margin(narrow), abs=1.0)
    # the unity-gain frequency is that of the first window, with OUT at VREF
    assert result["ugf_mhz"] * 1e6 == pytest.approx(crossing_hz(high_loop), rel=0.03)


def crossing_hz(loop):
    grid = np.logspace(6, 9, 200001)
    return grid[np.nonzero(np.abs(loop(grid)) < 1)[0][0]]


@pytest.mark.parametrize("printed", ["nan", "inf", "-nan"])
def test_auto_zero_margin_that_is_not_a_number_fails(tmp_path, printed):
    closed_loop_table(tmp_path / "amplify.txt", two_pole(1e3, 20e3, 40e6))
    (tmp_path / "run.log").write_text(f"pm_az_deg = {printed}\n")
    with pytest.raises(readout.ReadoutError, match="pm_az_deg"):
        stability_post.figures(tmp_path / "amplify.txt", tmp_path / "run.log")


def test_missing_or_garbled_inputs_fail(tmp_path):
    loop = two_pole(1e3, 20e3, 40e6)
    with pytest.raises(readout.ReadoutError):
        stability_post.figures(tmp_path / "amplify.txt", tmp_path / "run.log")
    closed_loop_table(tmp_path / "amplify.txt", loop)
    with pytest.raises(readout.ReadoutError):
        stability_post.figures(tmp_path / "amplify.txt", tmp_path / "run.log")
    (tmp_path / "run.log").write_text("pm_az_deg = nan(\n")
    with pytest.raises(readout.ReadoutError):
        stability_post.figures(tmp_path / "amplify.txt", tmp_path / "run.log")
    write_log(tmp_path / "run.log", 70)
    (tmp_path / "amplify.txt").write_text("0 1.1 0\n1e-9 1.1 0\n")
    with pytest.raises(readout.ReadoutError):
        stability_post.figures(tmp_path / "amplify.txt", tmp_path / "run.log")


def test_short_run_fails(tmp_path):
    path = tmp_path / "amplify.txt"
    time = np.arange(0, 1.2e-6, 1e-9)
    flat = np.full_like(time, 1.1)
    np.savetxt(path, np.column_stack([time, flat, time, flat, time, flat]))
    write_log(tmp_path / "run.log", 70)
    with pytest.raises(readout.ReadoutError):
        stability_post.figures(path, tmp_path / "run.log")


def test_deck_tones_match_the_post_script():
    deck = (readout_root() / "benches/stability.sp").read_text()
    tones = [float(line.split()[5].removesuffix("meg")) * 1e6 for line in deck.splitlines()
             if line.startswith("vtone")]
    assert np.allclose(tones, stability_post.frequencies())


def readout_root():
    import pathlib
    return pathlib.Path(__file__).resolve().parents[1]
