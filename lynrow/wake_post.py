"""First row after sleep: time from release to a correct first code.

The release is taken where busy rises, one logic delay after the clock edge
that sees wake.
"""

import sys

from lynrow import readout, stimulus
from lynrow.design import bin_of

NAMES = ["busy", "valid", "bin0", "bin1", "bin2"]
WRONG_NS = 1e5


def first_rows(path, vdd, wakes_us=None):
    """(release-to-valid ns, bin read, bin expected) for every wake case."""
    wakes_us = wakes_us or stimulus.wake_schedule()
    time, vectors = readout.load_wrdata(path, NAMES)
    code_list = readout.codes(time, {name: vectors[name] for name in NAMES[1:]}, vdd)
    releases = readout.rising_edges(time, vectors["busy"], vdd / 2)
    cases = []
    for wake_us, charge in zip(wakes_us, stimulus.WAKE_CASES, strict=True):
        wake = wake_us * 1e-6
        after = releases[releases > wake]
        later = [(strobe, code) for strobe, code in code_list if strobe > wake]
        if len(after) == 0 or not later:
            raise readout.ReadoutError(f"{path}: no release or no code after the wake at {wake_us:.3f} us")
        release = after[0]
        strobe, code = later[0]
        cases.append(((strobe - release) * 1e9, code, bin_of(charge)))
    return cases


def figure(cases):
    """Worst case; a wrong first row counts as WRONG_NS."""
    return max(delay if got == wanted else WRONG_NS for delay, got, wanted in cases)


def main():
    args = readout.post_arguments(__doc__, ["--column"])
    wakes_us = stimulus.column_wake_schedule() if args.column else stimulus.wake_schedule()
    try:
        cases = first_rows(args.dir / "codes.txt", args.vdd, wakes_us)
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
