"""Thresholds of the whole column at both of its ends, from fine charge staircases.

The logic is built with bursts of 18 rows, nine at the far end of the column wire and nine beside
the amplifier. The run powers the column on (its silent burst resets the rows it reads), then
reads seven bursts, each after 100 us of sleep in which the charges arrive. Burst k carries the
same nine rows from 0.8 to 1.2 of target k at each end, rising in the order of reading.
"""

import argparse
import math
import os
import pathlib
import subprocess
import sys

from lynrow import readout, stimulus, timing
from lynrow.design import CLOCK_NS, THRESHOLDS_E
from lynrow.netlist import END_ROWS, ENDS_BURST_ROWS, ends_row

ROWS = stimulus.ROWS
COMPARATORS = 7
FINE_ROWS = END_ROWS
FINE_LOW = 0.8
FINE_HIGH = 1.2
ENDS = ("far", "near")
POWER_ON_US = stimulus.RSTN_US + (len(timing.power_on(ENDS_BURST_ROWS)) // 2 + 1) * CLOCK_NS * 1e-3
BURST_US = len(timing.burst(ENDS_BURST_ROWS)) // 2 * CLOCK_NS * 1e-3
WAKES_US = stimulus.wake_schedule(POWER_ON_US, BURST_US, COMPARATORS)
INJECTS_US = [wake - stimulus.SLEEP_US / 2 for wake in WAKES_US]
STOP_US = WAKES_US[-1] + (timing.code_edges(ENDS_BURST_ROWS)[-1] + 2) * CLOCK_NS * 1e-3


def fine_run(target):
    """Nine evenly spaced charges from 0.8 to 1.2 of a target."""
    step = (FINE_HIGH - FINE_LOW) / (FINE_ROWS - 1)
    return [target * (FINE_LOW + step * index) for index in range(FINE_ROWS)]


def burst_charges(targets=THRESHOLDS_E):
    """Charge of every column row in each burst, zero on the rows the burst does not read."""
    bursts = []
    for target in targets:
        charges = [0.0] * ROWS
        for index, charge in enumerate(fine_run(target) * 2):
            charges[ends_row(index)] = charge
        bursts.append(charges)
    return bursts


def read_rows(end):
    """Column rows of one end, in the order of reading."""
    first = 0 if end == "far" else FINE_ROWS
    return [ends_row(index) for index in range(first, first + FINE_ROWS)]


def transition(charges, decisions):
    """Charge where a comparator first reads high along a rising run of charges.

    Returns the geometric mean of the last low and first high charge, or None
    when the run never crosses (all low or all high).
    """
    charges = list(charges)
    decisions = [bool(value) for value in decisions]
    if len(charges) != len(decisions) or len(charges) < 2:
        raise ValueError("charges and decisions must be equal runs of two or more")
    if any(later <= earlier for earlier, later in zip(charges, charges[1:])):
        raise ValueError("charges must rise")
    for index in range(1, len(charges)):
        if decisions[index] and not decisions[index - 1]:
            return math.sqrt(charges[index - 1] * charges[index])
    return None


def worst_error_pct(measured, targets=THRESHOLDS_E):
    """Largest deviation from target in percent; a missing threshold counts as 100%."""
    errors = []
    for value, target in zip(measured, targets, strict=True):
        errors.append(100.0 if value is None else abs(value / target - 1.0) * 100.0)
    return max(errors)


def decisions_at_strobes(time, vectors, vdd, strobes, before=1e-9):
    half = vdd / 2
    rows = []
    for strobe in strobes:
        rows.append([readout.sample(time, vectors[f"q{k}"], strobe - before) > half
                     for k in range(1, COMPARATORS + 1)])
    return rows


def burst_decisions(path, vdd, first_wake_s):
    """Comparator decisions of every row read after the first judged wake, taken where valid
    rises, as one list of 18 rows a burst."""
    names = ["valid"] + [f"q{k}" for k in range(1, COMPARATORS + 1)]
    time, vectors = readout.load_wrdata(path, names)
    strobes = readout.rising_edges(time, vectors["valid"], vdd / 2)
    early = strobes[strobes < first_wake_s]
    if len(early):
        raise readout.ReadoutError(f"{path}: {len(early)} codes before the first judged wake")
    expected = COMPARATORS * ENDS_BURST_ROWS
    if len(strobes) != expected:
        raise readout.ReadoutError(f"{path}: {len(strobes)} rows read after the first judged wake, "
                                   f"expected {expected}")
    rows = decisions_at_strobes(time, vectors, vdd, strobes)
    return [rows[start:start + ENDS_BURST_ROWS] for start in range(0, expected, ENDS_BURST_ROWS)]


def thresholds_at_ends(bursts, decided):
    """Threshold k at each end from burst k: {"far": [t1..t7], "near": [...]}, None where a run
    does not cross. decided holds the decisions of each burst in the order of reading."""
    if len(bursts) != COMPARATORS or len(decided) != COMPARATORS:
        raise ValueError(f"one burst a threshold, {COMPARATORS} in all")
    found = {end: [] for end in ENDS}
    for k, (charges, rows) in enumerate(zip(bursts, decided)):
        for end in ENDS:
            first = 0 if end == "far" else FINE_ROWS
            order = range(first, first + FINE_ROWS)
            found[end].append(transition([charges[ends_row(index)] for index in order],
                                         [rows[index][k] for index in order]))
    return found


def inline(path, root):
    """Text of a project include with $ROOT includes pasted in, as signoff does for its decks."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("$ROOT/"):
            lines.append(inline(pathlib.Path(root) / words[1][len("$ROOT/"):], root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def deck(root, header, netlist, stimulus_file):
    saves = " ".join(["v(valid)"] + [f"v(q{k})" for k in range(1, COMPARATORS + 1)])
    bench = "\n".join(inline(pathlib.Path(root) / f"benches/include/{name}.spice", root)
                      for name in ("column_bench", "logic_ends"))
    return f"""lynrow threshold staircase
.include {header}
.include {netlist}
{bench}
.include {stimulus_file}
.control
set num_threads=1
set xtrtol=7
save {saves}
tran 1n {STOP_US:.4f}u 0 1u
wrdata codes.txt {saves}
.endc
.end
"""


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def run_staircase(folder, charges, root, header, netlist, minutes=60):
    folder.mkdir(parents=True, exist_ok=True)
    stimulus_file = folder / "stimulus.spice"
    stimulus_file.write_text(stimulus.stimulus_text(charges, INJECTS_US, WAKES_US))
    (folder / "run.sp").write_text(deck(root, header, netlist, stimulus_file))
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, ROOT=str(root))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=minutes * 60, env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return folder / "codes.txt"


def report(bursts, decided):
    """Print each threshold at each end and the worst error of both; returns the worst error."""
    found = thresholds_at_ends(bursts, decided)
    for end in ENDS:
        for k, value in enumerate(found[end], start=1):
            if value is None:
                print(f"thresholds: t{k} at the {end} end not crossed between {FINE_LOW} and {FINE_HIGH} "
                      "of its target, counted as 100%", file=sys.stderr)
            else:
                print(f"t{k}_{end}_e = {value:.1f}")
    worst = max(worst_error_pct(found[end]) for end in ENDS)
    print(f"worst_error_pct = {worst:.2f}")
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/staircase"))
    args = parser.parse_args()
    root = pathlib.Path.cwd()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    bursts = burst_charges()
    try:
        codes = run_staircase(pathlib.Path(args.dir), bursts, root, header, netlist)
        decided = burst_decisions(codes, vdd, WAKES_US[0] * 1e-6)
    except (RuntimeError, subprocess.TimeoutExpired, readout.ReadoutError) as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    report(bursts, decided)
    return 0


if __name__ == "__main__":
    sys.exit(main())
