"""Codes read back from a column transient written by ngspice's wrdata."""

import argparse
import os
import pathlib
import re
import warnings

import numpy as np


class ReadoutError(RuntimeError):
    pass


def load_wrdata(path, names):
    """Read a wrdata table of len(names) vectors against time."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ReadoutError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (ValueError, UserWarning) as error:
        raise ReadoutError(f"{path}: unreadable table ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise ReadoutError(f"{path}: expected {2 * len(names)} columns of data, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ReadoutError(f"{path}: the table holds a value that is not a finite number")

    # wrdata writes the time beside every vector
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ReadoutError(f"{path}: the time columns differ")
    if np.any(np.diff(time) < 0):
        raise ReadoutError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def rising_edges(time, signal, threshold):
    """Times where a signal crosses threshold upwards, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, at):
    return np.interp(at, time, signal)


def codes(time, vectors, vdd, delay=2e-9):
    """(time, bin) of every valid strobe, bin read just after valid rises."""
    half = vdd / 2
    strobes = rising_edges(time, vectors["valid"], half)
    result = []
    for strobe in strobes:
        bits = [sample(time, vectors[f"bin{bit}"], strobe + delay) > half for bit in range(3)]
        result.append((float(strobe), int(bits[0]) + 2 * int(bits[1]) + 4 * int(bits[2])))
    return result


def split_bursts(code_list, wake_times):
    """Codes of each burst: those after its wake and before the next one."""
    bursts = []
    limits = list(wake_times) + [np.inf]
    for start, end in zip(limits[:-1], limits[1:]):
        bursts.append([code for time, code in code_list if start <= time < end])
    return bursts


def bin_errors(measured_bursts, expected_bursts):
    """Wrong or missing codes, and codes beyond the expected rows, over all bursts."""
    errors = 0
    for measured, expected in zip(measured_bursts, expected_bursts, strict=True):
        for index, wanted in enumerate(expected):
            if index >= len(measured) or measured[index] != wanted:
                errors += 1
        errors += max(0, len(measured) - len(expected))
    return errors


def post_arguments(description, extra=()):
    """Arguments of a bench's post script: its run folder and supply, from signoff's environment."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    for flag in extra:
        parser.add_argument(flag, action="store_true")
    args = parser.parse_args()
    args.dir = pathlib.Path(args.dir)
    return args


def figure_lines(path, names):
    """Values of the named "name = value" lines of a log or build file, liberty kept as text."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReadoutError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        name = line.split("=")[0].strip()
        if name not in names:
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        try:
            values[name] = match.group(2) if name == "liberty" else float(match.group(2))
        except (AttributeError, ValueError) as error:
            raise ReadoutError(f"{path}: unreadable line {line!r}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise ReadoutError(f"{path}: no {', '.join(missing)}")
    return values
