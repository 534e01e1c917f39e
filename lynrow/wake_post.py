"""First row after sleep: time from release to a correct first code, and the sleep current.

The release is taken where busy rises, one logic delay after the clock edge
that sees wake.
"""

import pathlib
import sys

from lynrow import readout, stimulus
from lynrow.design import bin_of

NAMES = ["busy", "valid", "bin0", "bin1", "bin2"]
WRONG_NS = 1e5
LEAKAGE_FILE = pathlib.Path(__file__).resolve().parents[1] / "build/leakage/encoder.txt"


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


def logic_leakage_ua(path=LEAKAGE_FILE):
    """Leakage of the encoder and its code register in the ff Liberty at 100 C, from make build."""
    values = readout.figure_lines(path, ["liberty", "leakage_ua"])
    if not values["liberty"].startswith("sky130_fd_sc_hd__ff_") or not 0 <= values["leakage_ua"] < 100:
        raise readout.ReadoutError(f"{path}: unexpected {values}")
    return values["leakage_ua"]


def column_sleep_ua(log_path):
    """Sleep current of the column's supplies and references as the deck printed it."""
    return readout.figure_lines(log_path, ["column_sleep_ua"])["column_sleep_ua"]


def sleep_current_ua(log_path, leakage_path=LEAKAGE_FILE):
    """(logic leakage, sleep current of column and logic), both in uA."""
    logic = logic_leakage_ua(leakage_path)
    return logic, column_sleep_ua(log_path) + logic


def main():
    args = readout.post_arguments(__doc__, ["--column"])
    wakes_us = stimulus.column_wake_schedule() if args.column else stimulus.wake_schedule()
    try:
        cases = first_rows(args.dir / "codes.txt", args.vdd, wakes_us)
        logic, sleep = sleep_current_ua(args.dir / "run.log")
    except readout.ReadoutError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for index, (delay, got, wanted) in enumerate(cases, start=1):
        print(f"case{index}_ns = {delay:.1f}")
        print(f"case{index}_bin_error = {int(got != wanted)}")
    print(f"first_row_ns = {figure(cases):.1f}")
    print(f"logic_leakage_ua = {logic:.4f}")
    print(f"sleep_current_ua = {sleep:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
