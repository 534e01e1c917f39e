"""Lowest threshold from the reads of a rising charge staircase across it.

The slice (benches/threshold1.sp) has no logic, so each read is taken where the comparator clock
falls, on the clock edge after the decision. The whole-column form (benches/threshold1_column.sp)
is read where valid rises.
"""

import sys

from lynrow import readout, staircase, stimulus

SLICE_READS = 1 + stimulus.THRESHOLD1_ROWS


def slice_decisions(path, vdd):
    """q1 of the reads of the slice; the first decision, in the power-on row, is not one of them."""
    time, vectors = readout.load_wrdata(path, ["clkc", "q1"])
    falls = readout.rising_edges(time, vdd - vectors["clkc"], vdd / 2)
    if len(falls) != SLICE_READS:
        raise readout.ReadoutError(f"{path}: {len(falls)} decisions, expected {SLICE_READS}")
    return [readout.sample(time, vectors["q1"], fall - 1e-9) > vdd / 2 for fall in falls[1:]]


def column_decisions(path, vdd, wake_s):
    """q1 of the first rows read after the judged wake."""
    time, vectors = readout.load_wrdata(path, ["valid", "q1"])
    strobes = readout.rising_edges(time, vectors["valid"], vdd / 2)
    strobes = strobes[strobes >= wake_s]
    rows = stimulus.THRESHOLD1_ROWS
    if len(strobes) < rows:
        raise readout.ReadoutError(f"{path}: {len(strobes)} rows read, expected {rows}")
    return [readout.sample(time, vectors["q1"], strobe - 1e-9) > vdd / 2 for strobe in strobes[:rows]]


def threshold(decisions, path):
    value = staircase.transition(stimulus.threshold1_charges(), decisions)
    if value is None:
        raise readout.ReadoutError(f"{path}: the lowest threshold lies outside the staircase")
    return value


def main():
    args = readout.post_arguments(__doc__, ["--column"])
    try:
        if args.column:
            path = args.dir / "codes.txt"
            decisions = column_decisions(path, args.vdd, stimulus.THRESHOLD1_COLUMN_WAKE_US * 1e-6)
        else:
            path = args.dir / "decisions.txt"
            decisions = slice_decisions(path, args.vdd)
        value = threshold(decisions, path)
    except readout.ReadoutError as error:
        print(f"threshold1: {error}", file=sys.stderr)
        return 1
    print(f"t1_e = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
