"""Bin errors of the column bench, from the codes it wrote."""

import argparse
import os
import pathlib
import sys

from lynrow import readout, stimulus

NAMES = ["valid", "bin0", "bin1", "bin2"]


def report(path, vdd, table=False):
    time, vectors = readout.load_wrdata(path, NAMES)
    code_list = readout.codes(time, vectors, vdd)
    wake = [value * 1e-6 for value in stimulus.WAKE_US]
    measured = readout.split_bursts(code_list, wake)
    expected = stimulus.expected_bins()
    if table:
        for burst, (charges, wanted, got) in enumerate(zip(stimulus.bursts(), expected, measured)):
            for row, (charge, bin_wanted) in enumerate(zip(charges, wanted)):
                bin_read = got[row] if row < len(got) else None
                mark = "" if bin_read == bin_wanted else "  <- wrong"
                print(f"burst {burst + 1} row {row:2d}: {charge:8.0f} e-  bin {bin_read} (expected {bin_wanted}){mark}")
    errors = readout.bin_errors(measured, expected)
    print(f"rows_read = {sum(len(burst) for burst in measured)}")
    print(f"bin_errors = {errors}")
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--table", action="store_true")
    args = parser.parse_args()
    try:
        report(pathlib.Path(args.dir) / "codes.txt", args.vdd, args.table)
    except readout.ReadoutError as error:
        print(f"column_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
