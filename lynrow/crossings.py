"""Figures of the block benches at the crossing corners, written out as a reStructuredText page."""

import argparse
import dataclasses
import math
import pathlib
import re
import sys
import textwrap
import tomllib

from lynrow.design import VREF
from lynrow.ladder import design_steps

DESIGN_TAPS = tuple(VREF - step for step in design_steps())
REFERENCE_OHM = 10.0
TAPS = 7
OFFSET_BUDGET_MV = 2.5

FIGURE_START = re.compile(r"^([A-Za-z_]\w*)\s*=")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+(?:from|to|at)=\s*\S+)*)\s*$")


class CrossingsError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Limit:
    bench: str
    figure: str | None
    unit: str
    source: str
    low: float | None = None
    high: float | None = None
    magnitude: bool = False
    stretch: bool = False
    about: str = ""

    def text(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g} {self.unit}")
        if self.high is not None:
            bound = f"{self.high:g} {self.unit}"
            parts.append(f"magnitude at most {bound}" if self.magnitude else f"at most {bound}")
        words = ", ".join(parts).replace(" %", "%")
        return f"{words}, stretch" if self.stretch else words

    def met(self, value):
        if math.isnan(value):
            return False
        if self.magnitude:
            value = abs(value)
        if self.low is not None and value < self.low:
            return False
        if self.high is not None:
            if value > self.high:
                return False
            # a lone maximum is not met by a negative figure
            if self.low is None and not self.magnitude and value < 0:
                return False
        return True


BUDGETS = (
    Limit("pixel", "column_step_v", "V", "block budget", low=0.217, about="column step at 1.15 T7"),
    Limit("settling", "settling_error_mv", "mV", "block budget", high=0.5),
    Limit("cds_amp", "az_residue_mv", "mV", "block budget", high=0.5, magnitude=True),
    Limit("stability", "phase_margin_deg", "deg", "block budget", low=60),
    Limit("stability", "pm_az_deg", "deg", "block budget", low=60),
    Limit("stability", "pm_amp_deg", "deg", "block budget", low=60),
    Limit("bias", "settle_ns", "ns", "block budget", high=4000),
    Limit("bias", "settle_loaded_ns", "ns", "block budget", high=4000),
    Limit("ladder", "ratio_error_pct", "%", "block budget", high=0.5, magnitude=True),
    Limit("strongarm", "n_offset_mv", "mV", "block budget", high=OFFSET_BUDGET_MV, magnitude=True),
    Limit("strongarm", "n_kickback_mv", "mV", "block budget", high=0.3),
    Limit("strongarm", "p_kickback_mv", "mV", "block budget", high=0.3),
)


@dataclasses.dataclass
class Run:
    corner: str
    bench: str
    status: int
    figures: dict
    message: str = ""

    @property
    def failed(self):
        return self.status != 0


def parse_value(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_figures(path):
    """Every "name = number" line of a run log, in the order printed."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        if not FIGURE_START.match(line):
            continue
        match = FIGURE_LINE.match(line)
        value = parse_value(match.group(2)) if match else None
        if value is None:
            raise CrossingsError(f"{path}:{number}: unreadable figure line: {line!r}")
        figures.setdefault(match.group(1), []).append(value)
    if not figures:
        raise CrossingsError(f"{path}: no figures")
    return figures


def ladder_ratio_error(figures):
    """Worst tap error of the ladder's division ratio against its design, in %, sign kept.

    The top of the ladder lies below VREF by the drop of the bench's reference resistor."""
    names = [f"t{tap}_v" for tap in range(1, TAPS + 1)] + ["iref"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise CrossingsError(f"ladder figures missing: {', '.join(missing)}")
    unreadable = [name for name in names if not math.isfinite(figures[name][-1])]
    if unreadable:
        raise CrossingsError(f"ladder figures not a number: {', '.join(unreadable)}")
    top = VREF + REFERENCE_OHM * figures["iref"][-1]
    design = DESIGN_TAPS
    worst = 0.0
    for tap in range(TAPS):
        measured = (top - figures[f"t{tap + 1}_v"][-1]) / top
        wanted = (VREF - design[tap]) / VREF
        error = 100 * (measured / wanted - 1)
        if abs(error) > abs(worst):
            worst = error
    return worst


DERIVED = {"ladder": ("ratio_error_pct", ladder_ratio_error)}


def read_run(folder, corner, bench):
    stem = pathlib.Path(folder) / corner / bench
    status_path = stem.with_suffix(".status")
    if not status_path.is_file():
        raise CrossingsError(f"{status_path}: no such file")
    text = status_path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise CrossingsError(f"{status_path}: unreadable exit status {text!r}")
    status = int(text)
    sim_path = stem.with_suffix(".sim")
    message = ""
    if sim_path.is_file():
        lines = [line.strip() for line in sim_path.read_text(errors="replace").splitlines() if line.strip()]
        message = lines[0] if lines else ""
    if status != 0:
        return Run(corner, bench, status, {}, message or f"signoff sim exited with {status}")
    figures = read_figures(stem.with_suffix(".log"))
    if bench in DERIVED:
        name, function = DERIVED[bench]
        figures[name] = [function(figures)]
    return Run(corner, bench, status, figures)


def read_corners(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    corners = data.get("corner", [])
    if not corners:
        raise CrossingsError(f"{config}: no corners")
    return corners


def read_limits(path, corners, benches):
    """Rows of the specification that bear on these benches at these corners."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    limits = []
    names = {corner["name"] for corner in corners}
    for row in data.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench not in benches or "samples" in row:
            continue
        if "corners" in row and not names & set(row["corners"]):
            continue
        limits.append(Limit(bench, figure, row.get("unit", ""), f"specification row {row['name']}",
                            low=row.get("min"), high=row.get("max"), stretch=row.get("stretch", False)))
    return limits


@dataclasses.dataclass
class Judgement:
    limit: Limit
    corner: str
    values: list | None
    state: str


def judge(runs, limits):
    """Every limit at every corner: met, miss, run failed or not printed."""
    judgements = []
    for limit in limits:
        for run in runs:
            if run.bench != limit.bench:
                continue
            if run.failed:
                judgements.append(Judgement(limit, run.corner, None, "run failed"))
                continue
            if limit.figure is None:
                judgements.append(Judgement(limit, run.corner, None, "not printed"))
                continue
            if limit.figure not in run.figures:
                raise CrossingsError(f"{run.bench} at {run.corner} printed no {limit.figure}")
            values = run.figures[limit.figure]
            state = "met" if all(limit.met(value) for value in values) else "miss"
            judgements.append(Judgement(limit, run.corner, values, state))
    return judgements


def number(value):
    return f"{value:.5g}"


def numbers(values):
    return ", ".join(number(value) for value in values)


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def paragraph(text):
    return textwrap.fill(text, width=96, break_long_words=False, break_on_hyphens=False).splitlines() + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def corner_rows(corners):
    rows = []
    for corner in corners:
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     corner.get("res", "typical"), corner.get("cap", "typical")])
    return rows


def limit_label(limit):
    return f"{limit.bench}.{limit.figure}" if limit.figure else f"{limit.bench}, {limit.about}"


def summary_rows(judgements, corners):
    rows = {}
    for item in judgements:
        key = (limit_label(item.limit), item.limit.text(), item.limit.source)
        cells = rows.setdefault(key, {})
        if item.values is None:
            cells[item.corner] = item.state
        else:
            mark = {"met": "", "miss": ", miss"}[item.state]
            cells[item.corner] = numbers(item.values) + mark
    return [[*key, *(cells.get(corner["name"], "") for corner in corners)] for key, cells in rows.items()]


def figure_rows(runs, judgements, corner):
    states = {}
    for item in judgements:
        if item.corner == corner and item.values is not None:
            key = (item.limit.bench, item.limit.figure)
            states.setdefault(key, []).append(item)
    rows = []
    for run in runs:
        if run.corner != corner:
            continue
        if run.failed:
            rows.append([run.bench, "", "run failed", "", "fail"])
            continue
        for name, values in run.figures.items():
            items = states.get((run.bench, name), [])
            limit = "; ".join(item.limit.text() for item in items)
            result = ""
            if any(item.state == "miss" and not item.limit.stretch for item in items):
                result = "miss"
            elif any(item.state == "miss" for item in items):
                result = "miss, stretch"
            elif items:
                result = "met"
            label = f"{name} (computed)" if DERIVED.get(run.bench, ("",))[0] == name else name
            rows.append([run.bench, label, numbers(values), limit, result])
    return rows


def render(runs, judgements, corners, commit, modified, command, config):
    names = ", ".join(corner["name"] for corner in corners)
    lines = [f".. generated by python3 -m lynrow.crossings from the runs of {command}, do not edit", ""]
    lines += heading("Corner crossings", "=")
    lines += paragraph(
        "The sign-off corners move the process, the supply, the temperature and the passives together: "
        "ss_cold is slow and cold at 1.62 V with resistors and capacitors high, and ff_hot is fast and hot "
        "at 1.98 V with them low. The specification's ranges (1.62 to 1.98 V, -40 to 85 C, and the kit's "
        f"process, resistor and capacitor corners) also hold the crossings that these leave out ({names}). "
        "Every block testbench of the column runs once at each of them, outside CI.")
    lines += simple_table(["Corner", "Process", "Supply", "Temperature", "Resistors", "Capacitors"],
                          corner_rows(corners))
    lines.append("")
    state = " with uncommitted changes" if modified else ""
    benches = sorted({run.bench for run in runs})
    lines += paragraph(
        f"The figures were made by ``{command}`` at commit ``{commit}``{state}, which runs "
        f"``signoff sim {config} BENCH --corner CORNER`` once for each testbench ({', '.join(benches)}) "
        "at each crossing. They are from the netlists that the configuration simulates (transistor level, "
        "kit models; the drawn cds_amp core extracted with capacitance only, the other blocks as "
        "schematics), from one run without mismatch.")

    lines += heading("Limits", "-")
    lines += paragraph(
        "A figure is held to its row of the specification in ``signoff/lynrow.limits.toml`` or to the "
        "budget of its block in the Blocks table of the Lynrow architecture. A stretch row gates nothing. "
        "The ladder's ``ratio_error_pct`` is computed here from the printed taps (``t1_v`` to ``t7_v``). "
        "It is the worst error of a tap's division ratio against the taps of ``python3 -m lynrow.ladder``, "
        f"taken from the ladder top, which lies below {VREF:.2f} V by the drop of the "
        f"{REFERENCE_OHM:g} ohm reference source (``iref``). The comparator offset comes from a run without "
        "mismatch and is only its systematic part, so it is held to the "
        f"{OFFSET_BUDGET_MV:g} mV of the sigma budget.")
    unprinted = sorted({f"{item.limit.about} ({item.limit.bench}, {item.limit.text()})"
                        for item in judgements if item.state == "not printed"})
    if unprinted:
        lines += ["No testbench prints a figure for these budgets, so they are not judged here:", ""]
        lines += [f"- {text}" for text in unprinted] + [""]
    lines += simple_table(["Figure", "Limit", "From", *[corner["name"] for corner in corners]],
                          summary_rows(judgements, corners))
    lines.append("")

    lines += heading("Misses", "-")
    misses = [item for item in judgements if item.state == "miss" and not item.limit.stretch]
    stretches = [item for item in judgements if item.state == "miss" and item.limit.stretch]
    failures = [run for run in runs if run.failed]
    if not misses and not failures:
        lines += ["No figure misses its limit and every run finished.", ""]
    for item in misses:
        lines.append(f"- ``{limit_label(item.limit)}`` at {item.corner}: {numbers(item.values)} "
                     f"{item.limit.unit} ({item.limit.source}: {item.limit.text()})".replace(" %", "%"))
    for run in failures:
        lines.append(f"- ``{run.bench}`` at {run.corner}: the run failed ({run.message})")
    if misses or failures:
        lines.append("")
    if stretches:
        lines += ["These figures miss a stretch row only:", ""]
        for item in stretches:
            lines.append(f"- ``{limit_label(item.limit)}`` at {item.corner}: {numbers(item.values)} "
                         f"{item.limit.unit} ({item.limit.source}: {item.limit.text()})".replace(" %", "%"))
        lines.append("")

    for corner in corners:
        lines += heading(f"Figures at {corner['name']}", "-")
        lines += simple_table(["Testbench", "Figure", "Value", "Limit", "Result"],
                              figure_rows(runs, judgements, corner["name"]))
        lines.append("")
    return "\n".join(lines)


def collect(config, limits_path, folder, benches):
    corners = read_corners(config)
    runs = [read_run(folder, corner["name"], bench) for corner in corners for bench in benches]
    limits = read_limits(limits_path, corners, benches) + [limit for limit in BUDGETS if limit.bench in benches]
    return corners, runs, judge(runs, limits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--limits", required=True)
    parser.add_argument("--runs", required=True, help="folder of CORNER/BENCH.status, .sim and .log")
    parser.add_argument("--benches", required=True, nargs="+")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--modified", action="store_true")
    parser.add_argument("--command", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        corners, runs, judgements = collect(args.config, args.limits, args.runs, args.benches)
    except (CrossingsError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    text = render(runs, judgements, corners, args.commit, args.modified, args.command, args.config)
    pathlib.Path(args.output).write_text(text)
    for item in judgements:
        if item.state == "miss":
            print(f"miss: {limit_label(item.limit)} at {item.corner} = {numbers(item.values)}")
    failed = [run for run in runs if run.failed]
    for run in failed:
        print(f"crossings: {run.bench} at {run.corner} failed: {run.message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
