"""Lowest threshold from the 32-row staircase of the threshold1 bench."""

import sys

from lynrow import readout, staircase, stimulus


def measure(path, vdd):
    time, vectors = readout.load_wrdata(path, ["valid", "q1"])
    strobes = readout.rising_edges(time, vectors["valid"], vdd / 2)
    strobes = strobes[strobes >= stimulus.THRESHOLD1_WAKE_US * 1e-6]
    rows = stimulus.THRESHOLD1_ROWS
    if len(strobes) < rows:
        raise readout.ReadoutError(f"{path}: {len(strobes)} rows read, expected {rows}")
    decisions = [readout.sample(time, vectors["q1"], strobe - 1e-9) > vdd / 2 for strobe in strobes[:rows]]
    value = staircase.transition(stimulus.threshold1_charges(), decisions)
    if value is None:
        raise readout.ReadoutError(f"{path}: the lowest threshold lies outside the staircase")
    return value


def main():
    args = readout.post_arguments(__doc__)
    try:
        value = measure(args.dir / "codes.txt", args.vdd)
    except readout.ReadoutError as error:
        print(f"threshold1: {error}", file=sys.stderr)
        return 1
    print(f"t1_e = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
