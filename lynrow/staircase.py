"""Thresholds of the whole column from one judged burst of fine charge staircases.

The run powers the column on (its silent burst resets every pixel), sleeps 100 us while the
charges arrive, and reads one burst: nine rows from 0.8 to 1.2 of each target, thresholds in
order, then a row of zero charge.
"""

import argparse
import math
import os
import pathlib
import subprocess
import sys

from lynrow import readout, stimulus, timing
from lynrow.design import CLOCK_NS, THRESHOLDS_E

ROWS = stimulus.ROWS
COMPARATORS = 7
FINE_ROWS = 9
FINE_LOW = 0.8
FINE_HIGH = 1.2
INJECT_US = stimulus.POWER_ON_US + 50.0
WAKE_US = round(stimulus.POWER_ON_US + stimulus.SLEEP_US + 0.05, 3)
STOP_US = WAKE_US + (timing.code_edges(ROWS)[-1] + 2) * CLOCK_NS * 1e-3


def fine_charges(targets=THRESHOLDS_E):
    """Nine evenly spaced rows from 0.8 to 1.2 of each target, padded with zero charge."""
    step = (FINE_HIGH - FINE_LOW) / (FINE_ROWS - 1)
    charges = []
    for target in targets:
        charges += [target * (FINE_LOW + step * index) for index in range(FINE_ROWS)]
    return charges + [0.0] * (ROWS - len(charges))


def groups():
    """Rows of each comparator's staircase."""
    return [range(k * FINE_ROWS, (k + 1) * FINE_ROWS) for k in range(COMPARATORS)]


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


def burst_decisions(path, vdd, wake_s):
    """Comparator decisions of the 64 rows read after the wake, taken where valid rises."""
    names = ["valid"] + [f"q{k}" for k in range(1, COMPARATORS + 1)]
    time, vectors = readout.load_wrdata(path, names)
    strobes = readout.rising_edges(time, vectors["valid"], vdd / 2)
    early = strobes[strobes < wake_s]
    if len(early):
        raise readout.ReadoutError(f"{path}: {len(early)} codes before the judged wake")
    if len(strobes) != ROWS:
        raise readout.ReadoutError(f"{path}: {len(strobes)} rows read after the judged wake, expected {ROWS}")
    return decisions_at_strobes(time, vectors, vdd, strobes)


def thresholds_from_rows(charges, rows, row_groups):
    """row_groups: for each comparator, the rows that carry its rising run."""
    found = []
    for k, rows_of_k in enumerate(row_groups):
        picked = [charges[index] for index in rows_of_k]
        decided = [rows[index][k] for index in rows_of_k]
        found.append(transition(picked, decided))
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
                      for name in ("column_bench", "logic_burst"))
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


def run_staircase(folder, charges, root, header, netlist, minutes=30):
    folder.mkdir(parents=True, exist_ok=True)
    stimulus_file = folder / "stimulus.spice"
    stimulus_file.write_text(stimulus.stimulus_text([charges], [INJECT_US], [WAKE_US]))
    (folder / "run.sp").write_text(deck(root, header, netlist, stimulus_file))
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, ROOT=str(root))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=minutes * 60, env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return folder / "codes.txt"


def report(charges, rows):
    """Print each threshold and the worst error; returns the worst error."""
    found = thresholds_from_rows(charges, rows, groups())
    for k, value in enumerate(found, start=1):
        if value is None:
            print(f"thresholds: t{k} not crossed between {FINE_LOW} and {FINE_HIGH} of its target, counted as 100%",
                  file=sys.stderr)
        else:
            print(f"t{k}_e = {value:.1f}")
    worst = worst_error_pct(found)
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
    charges = fine_charges()
    try:
        codes = run_staircase(pathlib.Path(args.dir), charges, root, header, netlist)
        rows = burst_decisions(codes, vdd, WAKE_US * 1e-6)
    except (RuntimeError, subprocess.TimeoutExpired, readout.ReadoutError) as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    report(charges, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
