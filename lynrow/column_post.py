"""Bin errors and active power of the column bench, from the codes it wrote and its log."""

import pathlib
import sys

from lynrow import readout, stimulus
from lynrow.design import THRESHOLDS_E

NAMES = ["valid", "bin0", "bin1", "bin2"]
ANALOG = ["clkc", "out", "t1"]
POWER_FILE = pathlib.Path(__file__).resolve().parents[1] / "build/leakage/encoder_power.txt"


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


def out_minus_t1(path, vdd, rows, before=1e-9):
    """OUT minus the T1 tap just before the decision of the given rows of the last burst, in mV.

    The amplifier returns to auto-zero and the column is clamped at the decision itself, so OUT
    is read before it.
    """
    time, vectors = readout.load_wrdata(path, ANALOG)
    edges = readout.rising_edges(time, vectors["clkc"], vdd / 2)
    edges = edges[edges > stimulus.WAKE_US[-1] * 1e-6]
    if len(edges) != stimulus.ROWS:
        raise readout.ReadoutError(f"{path}: {len(edges)} decisions in the last burst, expected {stimulus.ROWS}")
    difference = vectors["out"] - vectors["t1"]
    return {name: 1e3 * readout.sample(time, difference, edges[row] - before) for name, row in rows.items()}


def rows_with(charge_e, burst=-1):
    return [row for row, charge in enumerate(stimulus.bursts()[burst]) if abs(charge - charge_e) < 1e-6]


def logic_power_uw(path=None):
    """Switching power of the encoder and its code register during a burst, from make build."""
    path = POWER_FILE if path is None else path
    values = readout.figure_lines(path, ["liberty", "logic_power_uw"])
    if not values["liberty"].startswith("sky130_fd_sc_hd__tt_") or not 0 < values["logic_power_uw"] < 1000:
        raise readout.ReadoutError(f"{path}: unexpected {values}")
    return values["logic_power_uw"]


def active_power_uw(log_path, power_path=None):
    """(logic power, power of column and logic), both in uW."""
    logic = logic_power_uw(power_path)
    return logic, readout.figure_lines(log_path, ["column_power_uw"])["column_power_uw"] + logic


def main():
    args = readout.post_arguments(__doc__, ["--table"])
    try:
        report(args.dir / "codes.txt", args.vdd, args.table)
        rows = {"zero": rows_with(0.0)[0], "t1_075": rows_with(0.75 * THRESHOLDS_E[0])[0]}
        for name, value in out_minus_t1(args.dir / "analog.txt", args.vdd, rows).items():
            print(f"out_minus_t1_{name}_mv = {value:.2f}")
        logic, active = active_power_uw(args.dir / "run.log")
        print(f"logic_power_uw = {logic:.3f}")
        print(f"active_power_uw = {active:.3f}")
    except readout.ReadoutError as error:
        print(f"column_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
