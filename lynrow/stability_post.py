"""Amplify-phase phase margin from the tones on the reference, and the worse of both CDS phases.

The deck holds the charge on X after the auto-zero and adds small tones to VREF. The loop gain
at each tone is X / (VREF - X), taken over one period of the tone base in each window.
"""

import pathlib
import re
import sys

import numpy as np

from lynrow import readout

NAMES = ["x", "vref", "out"]
BASE_HZ = 2e6
TONES = (3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 16, 18, 20, 22, 25, 30, 35, 40)
# OUT at VREF, then OUT near the bottom of its swing after the pixel step
WINDOWS_S = {"amp": 400e-9, "low": 1100e-9}
STEP_S = 20e-12


def frequencies():
    return BASE_HZ * np.array(TONES, dtype=float)


def spectrum(time, signal, start):
    """Complex amplitude at every tone over one base period from start, fitted with a linear drift.

    The drift is fitted together with the tones, because a ramp removed first takes a share of
    every tone that depends on its phase at the start of the window.
    """
    period = 1 / BASE_HZ
    if start < time[0] or start + period > time[-1]:
        raise readout.ReadoutError(f"the window at {start * 1e9:.0f} ns lies outside the run")
    grid = start + np.arange(0, period, STEP_S)
    values = np.interp(grid, time, signal)
    columns = [np.ones_like(grid), (grid - start) / period]
    for f in frequencies():
        columns += [np.cos(2 * np.pi * f * grid), np.sin(2 * np.pi * f * grid)]
    design = np.column_stack(columns)
    fitted = np.linalg.solve(design.T @ design, design.T @ values)
    return fitted[2::2] - 1j * fitted[3::2]


def loop_gain(time, x, vref, start):
    inner = spectrum(time, x, start)
    reference = spectrum(time, vref, start)
    if np.any(np.abs(reference - inner) < 1e-9):
        raise readout.ReadoutError(f"no tone reaches VREF against X in the window at {start * 1e9:.0f} ns")
    return inner / (reference - inner)


def crossover(loop):
    """Unity-gain frequency (Hz) and phase margin (deg), interpolated between the tones around it."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not -120 < phase[0] < 30:
        raise readout.ReadoutError(f"the loop gain starts at {phase[0]:.0f} deg, not as negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise readout.ReadoutError("the loop gain does not cross unity between the first and last tone")
    k = below[0]
    freq = frequencies()
    upper, lower = np.log(magnitude[k - 1]), np.log(magnitude[k])
    fraction = upper / (upper - lower)
    ugf = np.exp(np.log(freq[k - 1]) + fraction * np.log(freq[k] / freq[k - 1]))
    return ugf, 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])


def auto_zero_margin(log_path):
    """pm_az_deg as the deck printed it in run.log."""
    log_path = pathlib.Path(log_path)
    if not log_path.exists():
        raise readout.ReadoutError(f"{log_path}: no such file")
    found = re.findall(r"^pm_az_deg = (\S+)", log_path.read_text(), re.M)
    if not found:
        raise readout.ReadoutError(f"{log_path}: the deck printed no pm_az_deg")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise readout.ReadoutError(f"{log_path}: unreadable pm_az_deg {found[-1]!r}") from error
    if not np.isfinite(value):
        raise readout.ReadoutError(f"{log_path}: pm_az_deg is {found[-1]}")
    return value


def figures(table_path, log_path):
    time, vectors = readout.load_wrdata(table_path, NAMES)
    result = {}
    margins = {}
    for name, start in WINDOWS_S.items():
        ugf, margin = crossover(loop_gain(time, vectors["x"], vectors["vref"], start))
        margins[name] = margin
        if name == "amp":
            result["ugf_mhz"] = ugf / 1e6
    low = (time >= WINDOWS_S["low"]) & (time <= WINDOWS_S["low"] + 1 / BASE_HZ)
    result["out_low_v"] = float(np.mean(vectors["out"][low]))
    result["pm_amp_deg"] = min(margins.values())
    result["phase_margin_deg"] = min(result["pm_amp_deg"], auto_zero_margin(log_path))
    return result


def main():
    args = readout.post_arguments(__doc__)
    try:
        result = figures(args.dir / "amplify.txt", args.dir / "run.log")
    except readout.ReadoutError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
