"""Threshold search by charge staircases on the whole column.

Each run powers the column on, reads one burst, sleeps a frame and judges
the next burst, so every judged pixel was reset in an earlier burst. The
coarse staircase spans all seven thresholds; the fine one puts nine rows
across each coarse bracket.
"""

import argparse
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

from lynrow import readout, stimulus
from lynrow.design import THRESHOLDS_E

ROWS = stimulus.ROWS
COMPARATORS = 7
FINE_ROWS = 9
BURST_US = 16.4
COARSE = {"wake": (12.0,), "inject": (11.0,), "stop": 12.0 + BURST_US}
FINE = {"wake": (12.0, 112.0), "inject": (11.0, 70.0), "stop": 112.0 + BURST_US}
LOW = 0.6 * THRESHOLDS_E[0]
HIGH = 1.5 * THRESHOLDS_E[-1]


def coarse_charges():
    return list(np.geomspace(LOW, HIGH, ROWS))


def coarse_ratio():
    return (HIGH / LOW) ** (1.0 / (ROWS - 1))


def fine_charges(estimates, ratio):
    """Nine rows across two coarse steps each side, thresholds in order, padded with zero charge.

    The coarse staircase is read in the first burst after power-on and the fine one after a
    burst and a sleep, so a threshold can move by more than one coarse step between them.
    """
    charges = []
    for estimate in estimates:
        charges += list(np.geomspace(estimate / ratio**2, estimate * ratio**2, FINE_ROWS))
    return charges + [0.0] * (ROWS - len(charges))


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
    names = ["valid"] + [f"q{k}" for k in range(1, COMPARATORS + 1)]
    time, vectors = readout.load_wrdata(path, names)
    strobes = readout.rising_edges(time, vectors["valid"], vdd / 2)
    strobes = strobes[strobes >= wake_s]
    if len(strobes) < ROWS:
        raise readout.ReadoutError(f"{path}: {len(strobes)} rows read after the judged wake, expected {ROWS}")
    return decisions_at_strobes(time, vectors, vdd, strobes[:ROWS])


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


def deck(root, header, netlist, stimulus_file, stop_us):
    saves = " ".join(["v(valid)"] + [f"v(xcol.q{k})" for k in range(1, COMPARATORS + 1)])
    return f"""lynrow threshold staircase
.include {header}
.include {netlist}
{inline(pathlib.Path(root) / "benches/include/column_bench.spice", root)}
.include {stimulus_file}
.control
set num_threads=1
set xtrtol=7
save {saves}
tran 1n {stop_us}u 0 100n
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


def run_staircase(folder, charges, schedule, root, header, netlist, minutes=30):
    folder.mkdir(parents=True, exist_ok=True)
    stimulus_file = folder / "stimulus.spice"
    bursts = [charges] * len(schedule["wake"])
    stimulus_file.write_text(stimulus.stimulus_text(bursts, schedule["inject"], schedule["wake"]))
    text = deck(root, header, netlist, stimulus_file, schedule["stop"])
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, ROOT=str(root))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=minutes * 60, env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return folder / "codes.txt"


def thresholds_from_rows(charges, rows, groups):
    """groups: for each comparator, the slice of rows that carries its rising run."""
    found = []
    for k, rows_of_k in enumerate(groups):
        picked = [charges[index] for index in rows_of_k]
        decided = [rows[index][k] for index in rows_of_k]
        found.append(transition(picked, decided))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/staircase"))
    args = parser.parse_args()
    root = pathlib.Path.cwd()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = pathlib.Path(args.dir)
    coarse = coarse_charges()
    codes = run_staircase(folder / "coarse", coarse, COARSE, root, header, netlist)
    rows = burst_decisions(codes, vdd, COARSE["wake"][-1] * 1e-6)
    everything = [range(ROWS)] * COMPARATORS
    estimates = thresholds_from_rows(coarse, rows, everything)
    for k, estimate in enumerate(estimates, start=1):
        print(f"coarse_t{k}_e = {estimate if estimate is not None else float('nan'):.1f}")
    if any(estimate is None for estimate in estimates):
        print("thresholds: a threshold lies outside the coarse staircase", file=sys.stderr)
        print(f"worst_error_pct = {worst_error_pct(estimates):.2f}")
        return 1

    fine = fine_charges(estimates, coarse_ratio())
    codes = run_staircase(folder / "fine", fine, FINE, root, header, netlist)
    rows = burst_decisions(codes, vdd, FINE["wake"][-1] * 1e-6)
    groups = [range(k * FINE_ROWS, (k + 1) * FINE_ROWS) for k in range(COMPARATORS)]
    found = thresholds_from_rows(fine, rows, groups)
    for k, value in enumerate(found, start=1):
        print(f"t{k}_e = {value if value is not None else float('nan'):.1f}")
    print(f"worst_error_pct = {worst_error_pct(found):.2f}")
    if any(value is None for value in found):
        print("thresholds: a threshold lies outside its fine staircase", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
