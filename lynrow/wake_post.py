"""First row after sleep: time from release to a correct first code."""

import argparse
import os
import pathlib
import sys


from lynrow import readout, stimulus
from lynrow.design import bin_of

NAMES = ["clk", "valid", "bin0", "bin1", "bin2"]
WRONG_NS = 1e5


def first_rows(path, vdd):
    """(release-to-valid ns, bin read, bin expected) for every wake case."""
    time, vectors = readout.load_wrdata(path, NAMES)
    code_list = readout.codes(time, {name: vectors[name] for name in NAMES[1:]}, vdd)
    clock_edges = readout.rising_edges(time, vectors["clk"], vdd / 2)
    cases = []
    for wake_us, charge in zip(stimulus.wake_schedule()[1:], stimulus.WAKE_CASES):
        wake = wake_us * 1e-6
        edges = clock_edges[clock_edges > wake]
        later = [(strobe, code) for strobe, code in code_list if strobe > wake]
        if len(edges) == 0 or not later:
            raise readout.ReadoutError(f"{path}: no clock or no code after the wake at {wake_us:.3f} us")
        release = edges[0]
        strobe, code = later[0]
        cases.append(((strobe - release) * 1e9, code, bin_of(charge)))
    return cases


def figure(cases):
    """Worst case; a wrong first row counts as WRONG_NS."""
    return max(delay if got == wanted else WRONG_NS for delay, got, wanted in cases)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args()
    try:
        cases = first_rows(pathlib.Path(args.dir) / "codes.txt", args.vdd)
    except readout.ReadoutError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for index, (delay, got, wanted) in enumerate(cases, start=1):
        print(f"case{index}_ns = {delay:.1f}")
        print(f"case{index}_bin_error = {int(got != wanted)}")
    print(f"first_row_ns = {figure(cases):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
