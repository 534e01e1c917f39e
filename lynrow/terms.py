"""Threshold errors of the column model split by term, and ladder steps centred from them.

Each threshold's error against its target is the sum of five terms, found by taking the model's
parts away one at a time and reading how far the transition moves:

    pedestal   the dark charge of the frame
    settling   the amplify residue left at the decision
    offsets    the auto-zero residue and the comparator offsets
    taps       the ladder's taps against the steps it was designed for
    gain       the design steps read through the chain's own gain, against the target
"""

import argparse
import pathlib
import sys

from lynrow import ladder, model
from lynrow.design import THRESHOLDS_E

TERMS = ("pedestal", "settling", "offsets", "taps", "gain")
FRAME_S = 100e-6
BEYOND = 10.0


def _variant(parameters, dark=True, residue=True, offsets=True, taps_v=None):
    data = parameters.to_dict()
    if not dark:
        data["pixel"]["dark_a"] = 0.0
    if not residue:
        data["cds"]["residue_v"] = [0.0] * len(data["cds"]["residue_v"])
    if not offsets:
        data["cds"]["az_residue_v"] = 0.0
        data["comparators"]["offsets_v"] = [0.0] * model.COMPARATORS
    if taps_v is not None:
        data["ladder"]["taps_v"] = [float(value) for value in taps_v]
    return model.Parameters(data)


def design_taps_v(parameters, steps_v):
    if len(steps_v) != model.COMPARATORS:
        raise ValueError(f"expected {model.COMPARATORS} design steps")
    return [parameters.vref_v - step for step in steps_v]


def split(parameters, steps_v, frame_s=FRAME_S, after_sleep=True):
    """Transition and terms in e- of each threshold; the terms add up to transition less target."""
    stages = [
        parameters,
        _variant(parameters, dark=False),
        _variant(parameters, dark=False, residue=False),
        _variant(parameters, dark=False, residue=False, offsets=False),
        _variant(parameters, dark=False, residue=False, offsets=False, taps_v=design_taps_v(parameters, steps_v)),
    ]
    found = [model.Column(stage).transitions_e(frame_s, after_sleep) for stage in stages]
    rows = []
    for k, target in enumerate(THRESHOLDS_E):
        values = [transitions[k] for transitions in found] + [float(target)]
        row = {"transition_e": values[0]}
        row.update({f"{term}_e": values[index] - values[index + 1] for index, term in enumerate(TERMS)})
        rows.append(row)
    return rows


def centred_steps(corner_parameters, steps_v, frame_s=FRAME_S, after_sleep=True):
    """Steps below VREF at which the model's transitions over the corners lie equally far above and
    below each target. Each corner's ladder keeps its own ratio of tap step to design step."""
    columns = {corner: model.Column(parameters) for corner, parameters in corner_parameters.items()}
    centred = []
    for k, target in enumerate(THRESHOLDS_E):
        ratios = {corner: (p.vref_v - p.taps_v[k]) / steps_v[k] for corner, p in corner_parameters.items()}

        def errors(step):
            values = []
            for corner, column in columns.items():
                p = corner_parameters[corner]
                level = p.vref_v - step * ratios[corner] + p.offsets_v[k]
                try:
                    charge = column.charge_at_e(level, frame_s, after_sleep)
                except model.ModelError:
                    # a tap beyond the pixel's swing reads as a threshold far above its target
                    charge = BEYOND * target
                values.append(charge / target - 1.0)
            return values

        def spread(step):
            values = errors(step)
            return max(values) + min(values)

        centred.append(ladder.balanced(spread, 0.5 * steps_v[k], 2.0 * steps_v[k], steps=40))
    return centred


def table(corner_splits):
    """reST table of the terms, one row a threshold and corner."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Threshold", "     - Corner", "     - Model (e-)", "     - Error"]
    lines += [f"     - {term.capitalize()} (e-)" for term in TERMS]
    for k, target in enumerate(THRESHOLDS_E):
        for corner, rows in corner_splits.items():
            row = rows[k]
            lines.append(f"   * - T{k + 1}" if corner == next(iter(corner_splits)) else "   * -")
            lines.append(f"     - {corner}")
            lines.append(f"     - {row['transition_e']:,.0f}")
            lines.append(f"     - {100.0 * (row['transition_e'] / target - 1.0):+.1f}%")
            lines += [f"     - {row[f'{term}_e']:+,.0f}" for term in TERMS]
    return "\n".join(lines) + "\n"


def parse_corner_files(items):
    found = {}
    for item in items:
        corner, separator, path = item.partition("=")
        if not separator or not corner or not path:
            raise ValueError(f"{item!r}: expected CORNER=PATH")
        if corner in found:
            raise ValueError(f"corner {corner} given twice")
        found[corner] = model.load(pathlib.Path(path))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", nargs="+", help="CORNER=PATH of a model bench's parameters.json")
    parser.add_argument("--centre", action="store_true", help="also print the steps centred over the corners")
    args = parser.parse_args()
    try:
        corner_parameters = parse_corner_files(args.parameters)
        steps = ladder.design_steps()
        splits = {corner: split(parameters, steps) for corner, parameters in corner_parameters.items()}
        print(table(splits), end="")
        if args.centre:
            for k, step in enumerate(centred_steps(corner_parameters, steps), start=1):
                print(f"T{k}: step {1e3 * steps[k - 1]:8.3f} mV, centred {1e3 * step:8.3f} mV")
    except (ValueError, model.ModelError) as error:
        print(f"terms: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
