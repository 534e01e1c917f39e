"""Bins of the four pixels of the decode slice, from the comparator decisions of its bursts.

The slice has no logic, so each row is read 1 ns before the buffered comparator clock falls, as
in lynrow.threshold1, and its seven decisions are encoded with the encoder's bubble rule.
"""

import sys

import numpy as np

from lynrow import model, readout, staircase, stimulus
from lynrow.design import THRESHOLDS_E
from lynrow.netlist import DECODE_ROWS

NAMES = ["clkc"] + [f"q{k}" for k in range(1, 8)]

# the buffered clkc falls one logic delay, a source edge and the buffer's delay after its edge
FALL_AFTER_EDGE_S = (0.5e-9, 4e-9)

# a latch output between these fractions of the supply has not settled at the read
UNSETTLED = (0.2, 0.8)


def decisions(path, vdd, frames):
    """The seven decisions of every judged row, one list of rows a frame. The decisions of the
    power-on rows are checked for their timing and dropped."""
    time, vectors = readout.load_wrdata(path, NAMES)
    falls = readout.rising_edges(time, vdd - vectors["clkc"], vdd / 2)
    power_on = stimulus.decode_power_on_decision_us()
    edges = np.array(power_on + stimulus.decode_decision_us(frames)) * 1e-6
    if len(falls) != len(edges):
        raise readout.ReadoutError(f"{path}: {len(falls)} decisions, expected {len(edges)}")
    delays = falls - edges
    for fall, delay in zip(falls, delays):
        if not FALL_AFTER_EDGE_S[0] <= delay <= FALL_AFTER_EDGE_S[1]:
            raise readout.ReadoutError(f"{path}: clkc falls at {fall * 1e6:.5f} us, {delay * 1e9:.2f} ns "
                                       "after its decision edge")

    rows = []
    for fall in falls[len(power_on):]:
        read = []
        for k in range(1, 8):
            level = float(readout.sample(time, vectors[f"q{k}"], fall - 1e-9))
            if UNSETTLED[0] * vdd < level < UNSETTLED[1] * vdd:
                raise readout.ReadoutError(f"{path}: q{k} at {level:.3f} V before the decision at "
                                           f"{fall * 1e6:.5f} us")
            read.append(level > vdd / 2)
        rows.append(read)
    return [rows[index:index + DECODE_ROWS] for index in range(0, len(rows), DECODE_ROWS)]


MARGIN_NAMES = ["clkc", "outp1", "outn1", "outp2", "outn2"]

# the preamplifier outputs are read this long before the buffered comparator clock rises
BEFORE_CLOCK_S = 0.5e-9


def margins(path, vdd, frames, thresholds=THRESHOLDS_E[:2]):
    """Worst margin in volts of each preamplified comparator over the judged rows: its input
    difference just before the latch fires, positive where the row's charge lies on the side the
    difference says."""
    time, vectors = readout.load_wrdata(path, MARGIN_NAMES)
    rises = readout.rising_edges(time, vectors["clkc"], vdd / 2)
    charges = [charge for frame in frames for charge in frame]
    power_on = len(stimulus.decode_power_on_decision_us())
    if len(rises) != power_on + len(charges):
        raise readout.ReadoutError(f"{path}: {len(rises)} comparator clocks, expected {power_on + len(charges)}")
    rises = rises[power_on:]
    worst = []
    for k, threshold in enumerate(thresholds, start=1):
        found = []
        for charge, rise in zip(charges, rises):
            difference = float(readout.sample(time, vectors[f"outp{k}"], rise - BEFORE_CLOCK_S)
                               - readout.sample(time, vectors[f"outn{k}"], rise - BEFORE_CLOCK_S))
            found.append(difference if charge > threshold else -difference)
        worst.append(min(found))
    return worst


def codes(frame_decisions):
    return [[model.encode(row) for row in frame] for frame in frame_decisions]


def report(frame_decisions, frames):
    """Print every row with its decisions and bin, and return the number of wrong bins."""
    measured = codes(frame_decisions)
    expected = stimulus.decode_expected_bins(frames)
    for frame, (charges, rows, got, wanted) in enumerate(zip(frames, frame_decisions, measured, expected,
                                                             strict=True)):
        for row, (charge, levels, bin_read, bin_wanted) in enumerate(zip(charges, rows, got, wanted,
                                                                         strict=True)):
            bits = "".join(str(int(level)) for level in levels)
            mark = "" if bin_read == bin_wanted else "  wrong"
            print(f"frame {frame + 1} row {row}: {charge:7.1f} e-  q1..q7 {bits}  bin {bin_read} "
                  f"(expected {bin_wanted}){mark}")
    return readout.bin_errors(measured, expected)


def threshold(frame_decisions, frames, path):
    """T1 from q1 along the rising staircase, read in order of frame and row."""
    charges = [charge for frame in frames for charge in frame]
    high = [row[0] for frame in frame_decisions for row in frame]
    value = staircase.transition(charges, high)
    if value is None:
        raise readout.ReadoutError(f"{path}: the lowest threshold lies outside the staircase")
    return value


def main():
    args = readout.post_arguments(__doc__, ["--staircase"])
    frames = stimulus.decode_staircase() if args.staircase else stimulus.DECODE_FRAMES
    path = args.dir / "decisions.txt"
    try:
        frame_decisions = decisions(path, args.vdd, len(frames))
        errors = report(frame_decisions, frames)
        value = threshold(frame_decisions, frames, path) if args.staircase else None
        worst = None if args.staircase else margins(args.dir / "margins.txt", args.vdd, frames)
    except readout.ReadoutError as error:
        print(f"decode_mismatch: {error}", file=sys.stderr)
        return 1
    if value is None:
        print(f"bin_errors = {errors}")
        for k, margin in enumerate(worst, start=1):
            print(f"t{k}_margin_mv = {1e3 * margin:.3f}")
    else:
        print(f"t1_e = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
