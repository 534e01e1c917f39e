"""Plots of the datasheet, from the results of a whole signoff run of signoff/lynrow.toml."""

import argparse
import csv
import dataclasses
import math
import pathlib
import re
import sys
import tomllib
import types

import numpy as np
from matplotlib.figure import Figure

from lynrow import crossings, readout, staircase, stimulus, wake_post
from lynrow.design import THRESHOLDS_E

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLE_CORNER = "tt"
SAMPLES = 30
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED = re.compile(r"^\*\s+(\S+), extracted\b")

# 640 x 400 pixels
SIZE_IN = (6.4, 4.0)
DPI = 100
MAX_BYTES = 60_000

WAKE_BEFORE_NS = 50.0
WAKE_AFTER_NS = 1100.0

OUTPUTS = {
    "out": "out_against_charge.png",
    "thresholds": "thresholds_corners.png",
    "threshold1": "t1_mismatch.png",
    "wake": "wake_first_row.png",
}


class PlotError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Rows of spec/values.csv as signoff writes them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: unreadable value {fields[2]!r}")
        values.append(Value(fields[0], fields[1], value, fields[3], fields[4]))
    return values


def value_of(values, row, where):
    found = [item for item in values if item.row == row and item.where == where]
    if len(found) != 1:
        raise PlotError(f"values.csv holds {len(found)} values of row {row} at {where!r}, expected one")
    return found[0]


def read_limits(path):
    """Rows of the specification by name, and its corners by name."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    rows = {row["name"]: row for row in data.get("spec", [])}
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    missing = [name for name in CORNERS if "vdd" not in corners.get(name, {})]
    if missing:
        raise PlotError(f"{path}: no corner {', '.join(missing)} with its supply")
    return rows, corners


def limit_of(rows, name):
    if name not in rows or "max" not in rows[name]:
        raise PlotError(f"the specification has no maximum for row {name}")
    return float(rows[name]["max"])


def read_log(path):
    try:
        return crossings.read_figures(path)
    except crossings.CrossingsError as error:
        raise PlotError(str(error)) from error


def figure_of(figures, name, path):
    if name not in figures:
        raise PlotError(f"{path}: no {name}")
    value = figures[name][-1]
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {value}")
    return value


def extracted_cells(folder):
    """Cells that a run simulated from an extraction, as the head of its cells.spice names them."""
    path = pathlib.Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    cells = []
    with open(path) as handle:
        for line in handle:
            if not line.startswith("*"):
                break
            match = EXTRACTED.match(line)
            if match:
                cells.append(match.group(1))
    return cells


def netlist_text(value, folders):
    """Which netlists made a figure: its netlist in values.csv, with the extracted cells of its runs."""
    cells = sorted({cell for folder in folders for cell in extracted_cells(folder)})
    if value.netlist != "schematic":
        return f"{value.netlist.capitalize()}."
    if not cells:
        return "Schematic."
    return f"{', '.join(cells)} extracted, other blocks schematic."


def corner_list(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def check_figure(computed, value, tolerance, what):
    if abs(computed - value.value) > tolerance:
        raise PlotError(f"{what} is {computed:g} from the run folders but {value.value:g} in values.csv, "
                        "so they come from different runs")


@dataclasses.dataclass
class Thresholds:
    errors_pct: dict
    band_pct: float
    source: str


def corner_errors(folder, vdd):
    """Error of t1 to t7 against target in percent at one corner, for each end of the column. A
    threshold that its fine staircase does not cross is +inf when every row reads it low and -inf
    when every row reads it high."""
    log = folder / "command.log"
    figures = read_log(log)
    errors = {}
    missed = []
    for end in staircase.ENDS:
        errors[end] = []
        for k, target in enumerate(THRESHOLDS_E, start=1):
            name = f"t{k}_{end}_e"
            if name in figures:
                errors[end].append(100 * (figure_of(figures, name, log) / target - 1))
            else:
                errors[end].append(None)
                missed.append((end, k - 1))
    if not missed:
        return errors

    text = log.read_text()
    for end, index in missed:
        if f"t{index + 1} at the {end} end not crossed" not in text:
            raise PlotError(f"{log}: neither t{index + 1}_{end}_e nor a note that it was not crossed")
    try:
        decided = staircase.burst_decisions(folder / "codes.txt", vdd, staircase.WAKES_US[0] * 1e-6)
    except readout.ReadoutError as error:
        raise PlotError(str(error)) from error
    for end, index in missed:
        first = 0 if end == "far" else staircase.FINE_ROWS
        run = [decided[index][row][index] for row in range(first, first + staircase.FINE_ROWS)]
        if not any(run):
            errors[end][index] = math.inf
        elif all(run):
            errors[end][index] = -math.inf
        else:
            raise PlotError(f"{folder}: q{index + 1} falls along its staircase at the {end} end and never rises")
    return errors


def read_thresholds(results, values, rows, corners):
    errors = {}
    folders = []
    for corner in CORNERS:
        folder = results / "spec" / "thresholds" / corner
        errors[corner] = corner_errors(folder, corners[corner]["vdd"])
        worst = max(min(abs(error), 100.0) for end in staircase.ENDS for error in errors[corner][end])
        check_figure(worst, value_of(values, "threshold_error", corner), 0.05,
                     f"the worst threshold error at {corner}")
        folders.append(folder)
    netlist = netlist_text(value_of(values, "threshold_error", CORNERS[0]), folders)
    source = f"From the thresholds bench at {corner_list(CORNERS)}, run in {results}. {netlist}"
    return Thresholds(errors, limit_of(rows, "threshold_error"), source)


@dataclasses.dataclass
class Threshold1:
    samples_e: list
    sigma_limit_e: float
    source: str

    @property
    def mean(self):
        return float(np.mean(self.samples_e))

    @property
    def sigma(self):
        return float(np.std(self.samples_e, ddof=1))


def read_threshold1(results, values, rows):
    folder = results / "spec" / "threshold1"
    prefix = f"{SAMPLE_CORNER}_sample_"
    found = {path.name for path in folder.glob(prefix + "*")} if folder.is_dir() else set()
    wanted = {f"{prefix}{number}" for number in range(1, SAMPLES + 1)}
    if found != wanted:
        missing = ", ".join(sorted(wanted - found, key=lambda name: (len(name), name))) or "none"
        extra = ", ".join(sorted(found - wanted)) or "none"
        raise PlotError(f"{folder}: expected the run folders {prefix}1 to {prefix}{SAMPLES}, "
                        f"missing {missing}, others {extra}")
    samples = []
    for number in range(1, SAMPLES + 1):
        log = folder / f"{prefix}{number}" / "post.log"
        samples.append(figure_of(read_log(log), "t1_e", log))
    value = value_of(values, "threshold1_sigma", f"{SAMPLE_CORNER}, sigma of {SAMPLES} samples")
    result = Threshold1(samples, limit_of(rows, "threshold1_sigma"), "")
    check_figure(result.sigma, value, 0.01, "the T1 sigma")
    netlist = netlist_text(value, [folder / f"{prefix}1"])
    result.source = (f"From the threshold1 bench (column slice) at {SAMPLE_CORNER}, {SAMPLES} fixed-seed samples, "
                     f"run in {results}. {netlist}")
    return result


@dataclasses.dataclass
class Wake:
    traces: list
    limit_ns: float
    after_ns: float
    source: str


@dataclasses.dataclass
class WakeCase:
    charge_e: float
    time_ns: np.ndarray
    bins: np.ndarray
    delay_ns: float
    got: int
    wanted: int


def read_wake(results, values, rows, corners, corner="tt"):
    folder = results / "spec" / "wake" / corner
    path = folder / "codes.txt"
    vdd = corners[corner]["vdd"]
    try:
        cases = wake_post.first_rows(path, vdd)
        time, vectors = readout.load_wrdata(path, wake_post.NAMES)
    except readout.ReadoutError as error:
        raise PlotError(str(error)) from error
    check_figure(wake_post.figure(cases), value_of(values, "wake", corner), 0.06, f"first_row_ns at {corner}")

    releases = readout.rising_edges(time, vectors["busy"], vdd / 2)
    after_ns = max(WAKE_AFTER_NS, max(delay for delay, _, _ in cases) + 100.0)
    bits = [vectors[f"bin{bit}"] > vdd / 2 for bit in range(3)]
    code = bits[0] + 2 * bits[1] + 4 * bits[2]
    traces = []
    for wake_us, charge, (delay, got, wanted) in zip(stimulus.wake_schedule(), stimulus.WAKE_CASES, cases):
        release = releases[releases > wake_us * 1e-6][0]
        # one point either side of the window, so that the held levels reach its edges
        first = max(np.searchsorted(time, release - WAKE_BEFORE_NS * 1e-9) - 1, 0)
        last = np.searchsorted(time, release + after_ns * 1e-9, side="right") + 1
        span = slice(first, last)
        traces.append(WakeCase(charge, (time[span] - release) * 1e9, code[span], delay, got, wanted))
    netlist = netlist_text(value_of(values, "wake", corner), [folder])
    source = f"From the wake bench at {corner}, run in {results}. {netlist}"
    return Wake(traces, limit_of(rows, "wake"), after_ns, source)


def new_figure():
    figure = Figure(figsize=SIZE_IN, dpi=DPI)
    axis = figure.subplots()
    axis.grid(True, color="0.9", linewidth=0.6)
    axis.set_axisbelow(True)
    return figure, axis


def save(figure, path, source, note=""):
    """Write the PNG with its source in a footnote; a file over MAX_BYTES is removed and fails."""
    lines = [source] + ([note] if note else [])
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", va="bottom", ha="left", wrap=True)
    figure.tight_layout(rect=(0, 0.035 * (len(lines) + 1), 1, 1))
    path = pathlib.Path(path)
    figure.savefig(path, dpi=DPI)
    size = path.stat().st_size
    if size > MAX_BYTES:
        path.unlink()
        raise PlotError(f"{path}: {size} bytes, over the {MAX_BYTES} of a datasheet plot")
    return path


def plot_thresholds(data, path):
    figure, axis = new_figure()
    styles = {"tt": ("o", "0.2"), "ss_cold": ("s", "tab:blue"), "ff_hot": ("D", "tab:red")}
    edge = 100 * (staircase.FINE_HIGH - 1)
    outside = edge + 3
    axis.axhspan(-data.band_pct, data.band_pct, color="tab:green", alpha=0.12,
                 label=f"specification, within {data.band_pct:g}%")
    axis.axhline(edge, color="0.5", linestyle=":", linewidth=0.8)
    axis.axhline(-edge, color="0.5", linestyle=":", linewidth=0.8)
    offsets = {("tt", "far"): -0.3, ("ss_cold", "far"): -0.2, ("ff_hot", "far"): -0.1,
               ("tt", "near"): 0.1, ("ss_cold", "near"): 0.2, ("ff_hot", "near"): 0.3}
    for corner in CORNERS:
        marker, color = styles[corner]
        for end in staircase.ENDS:
            positions = np.arange(1, len(THRESHOLDS_E) + 1) + offsets[corner, end]
            errors = np.array(data.errors_pct[corner][end])
            inside = np.isfinite(errors)
            face = color if end == "far" else "none"
            axis.plot(positions[inside], errors[inside], marker, color=color, markerfacecolor=face,
                      label=f"{corner}, {end} rows")
            for position, error in zip(positions[~inside], errors[~inside]):
                axis.plot(position, np.sign(error) * outside, "^" if error > 0 else "v", color=color,
                          markerfacecolor="none")
    axis.set_xticks(range(1, len(THRESHOLDS_E) + 1),
                    [f"T{k}\n{target:,} e-" for k, target in enumerate(THRESHOLDS_E, start=1)], fontsize=8)
    axis.set_ylim(-outside - 9, outside + 7)
    axis.set_ylabel("Error against target (%)")
    axis.set_title("Threshold error at the three corners, both ends of the column")
    axis.legend(fontsize=6, loc="lower left", ncol=4)
    note = (f"Filled: rows 0 to 8 at the far end of the column; hollow: rows 55 to 63 beside the amplifier. "
            f"Dotted lines: ends of the fine staircase (0.8 to 1.2 of each target). "
            f"Arrows: not crossed on it, drawn at {outside:g}% on the side where it lies.")
    return save(figure, path, data.source, note)


def plot_threshold1(data, path):
    figure, axis = new_figure()
    edges = stimulus.threshold1_charges()
    axis.hist(data.samples_e, bins=edges, color="tab:blue", alpha=0.7, edgecolor="white")
    axis.axvline(data.mean, color="0.15", linewidth=1.2, label=f"mean {data.mean:.1f} e-")
    for side in (-1, 1):
        axis.axvline(data.mean + side * data.sigma, color="0.15", linestyle="--", linewidth=0.9,
                     label=f"sigma {data.sigma:.1f} e- (at most {data.sigma_limit_e:g} e-)" if side > 0 else None)
    axis.axvline(THRESHOLDS_E[0], color="tab:green", linestyle=":", linewidth=1.2,
                 label=f"target {THRESHOLDS_E[0]} e-")
    axis.set_xlim(edges[0], edges[-1])
    axis.set_xlabel("T1 (e-)")
    axis.set_ylabel("Samples")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.set_title(f"Lowest threshold over {len(data.samples_e)} mismatch samples")
    axis.legend(fontsize=7, loc="upper right")
    note = "Bins are the steps of the slice's charge staircase, each holding one possible reading."
    return save(figure, path, data.source, note)


def plot_wake(data, path):
    figure, axis = new_figure()
    colors = ("tab:blue", "tab:orange", "tab:green", "tab:red")
    for case, color in zip(data.traces, colors):
        label = f"{case.charge_e:,.0f} e-, bin {case.wanted}"
        axis.step(case.time_ns, case.bins, where="post", color=color, linewidth=1.2, label=label)
        mark = "o" if case.got == case.wanted else "x"
        axis.plot(case.delay_ns, case.got, mark, color=color, markersize=6)
        axis.annotate(f"{case.delay_ns:.1f} ns", (case.delay_ns, case.got), textcoords="offset points",
                      xytext=(6, -10 if case.got > 3 else 4), fontsize=7, color=color)
    axis.axvline(data.limit_ns, color="0.3", linestyle=":", linewidth=1.0)
    axis.text(data.limit_ns, 3.5, f"limit {data.limit_ns:g} ns ", fontsize=7, color="0.3", va="center", ha="right")
    axis.set_xlim(-WAKE_BEFORE_NS, data.after_ns)
    axis.set_ylim(-0.5, 7.5)
    axis.set_yticks(range(8))
    axis.set_xlabel("Time after release (ns)")
    axis.set_ylabel("Bin at the encoder output")
    axis.set_title("First row after 100 us of sleep")
    axis.legend(fontsize=7, loc="center left", title="charge, expected", title_fontsize=7)
    note = ("Each trace holds the code of the burst before until valid rises (marker). "
            "The deck writes no CDS output, so only the decision is shown.")
    return save(figure, path, data.source, note)


def plot_out_against_charge(charges_e, out_volts, path, source):
    """OUT against injected charge, with the targets marked."""
    charges = np.asarray(charges_e, dtype=float)
    out = np.asarray(out_volts, dtype=float)
    if charges.ndim != 1 or charges.shape != out.shape or len(charges) < 2:
        raise PlotError(f"charges {charges.shape} and OUT {out.shape} must be equal runs of two or more")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(out))):
        raise PlotError("charges and OUT must be finite numbers")
    if not source.strip():
        raise PlotError("the plot must name the run that made it")
    order = np.argsort(charges)
    figure, axis = new_figure()
    for target in THRESHOLDS_E:
        axis.axvline(target / 1e3, color="0.7", linestyle=":", linewidth=0.8)
    axis.plot(charges[order] / 1e3, out[order], "o-", color="tab:blue", markersize=3, linewidth=1.0)
    axis.set_xlabel("Injected charge (ke-)")
    axis.set_ylabel("OUT (V)")
    axis.set_title("CDS output against charge")
    return save(figure, path, source, "Dotted lines: the seven threshold targets.")


def read_out_against_charge(results, corner="tt"):
    """OUT at the decision against charge, from the model bench's row run."""
    path = results / "spec" / "model" / corner / "out_against_charge.txt"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable table ({error})") from error
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise PlotError(f"{path}: expected two columns of two or more rows, got {table.shape}")
    netlist = netlist_text(types.SimpleNamespace(netlist="schematic"), [path.parent])
    source = f"From the model bench's row run at {corner} (the column slice read at row timing), in {results}. {netlist}"
    return table[:, 0], table[:, 1], source


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", default="build/signoff/lynrow", help="output folder of the signoff run")
    parser.add_argument("--limits", default="signoff/lynrow.limits.toml")
    parser.add_argument("--output", default="doc", help="folder of the PNGs")
    args = parser.parse_args(argv)
    results = pathlib.Path(args.results)
    output = pathlib.Path(args.output)

    # every input is read before any plot is written
    try:
        rows, corners = read_limits(args.limits)
        values = read_values(results / "spec" / "values.csv")
        charges, out, out_source = read_out_against_charge(results)
        data = {
            "thresholds": read_thresholds(results, values, rows, corners),
            "threshold1": read_threshold1(results, values, rows),
            "wake": read_wake(results, values, rows, corners),
        }
        drawers = {"thresholds": plot_thresholds, "threshold1": plot_threshold1, "wake": plot_wake}
        print(f"plots: {plot_out_against_charge(charges, out, output / OUTPUTS['out'], out_source)}")
        for name, item in data.items():
            print(f"plots: {drawers[name](item, output / OUTPUTS[name])}")
    except (PlotError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
