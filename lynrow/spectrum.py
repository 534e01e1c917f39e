"""Bin histogram of a Landau-shaped charge spectrum, through the column model.

The default spectrum is the seed-pixel charge of electrons from a 90Sr source in the thesis
"Development of a CMOS pixel sensor for embedded space dosimeter with low weight and minimal power
dissipation" (Y. Zhou, 2014), section 5.2.4: a most probable value of 371.6 e-, and 99.95% of hits
above 120 e-, which sets the Landau scale to 156.5 e-.
"""

import argparse
import pathlib
import sys

import numpy as np

from lynrow import model
from lynrow.design import THRESHOLDS_E

MOST_PROBABLE_E = 371.6
WIDTH_E = 156.5
HITS = 100_000
SEED = 1
FRAME_S = 100e-6
BINS = 8


def histogram(column, most_probable_e, width_e, hits, seed, frame_s):
    charges = model.landau_charges(most_probable_e, width_e, hits, seed)
    found = model.bins(column, charges, seed + 1, frame_s=frame_s)
    ideal = np.array([sum(1 for threshold in THRESHOLDS_E if charge > threshold) for charge in charges])
    return (np.bincount(found, minlength=BINS), np.bincount(ideal, minlength=BINS))


def table(counts, ideal):
    total = counts.sum()
    lines = ["bin  charge range (e-)     hits    share   ideal"]
    edges = (0,) + THRESHOLDS_E
    for index in range(BINS):
        low = edges[index]
        high = f"{THRESHOLDS_E[index]:>6}" if index < len(THRESHOLDS_E) else "      "
        lines.append(f"{index:>3}  {low:>6} to {high}   {counts[index]:>7}  {100 * counts[index] / total:6.2f}%"
                     f"  {100 * ideal[index] / total:6.2f}%")
    return "\n".join(lines)


def plot(counts, ideal, path, source):
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6.4, 4.0), dpi=100)
    axis = figure.subplots()
    index = np.arange(BINS)
    total = counts.sum()
    axis.bar(index - 0.2, 100 * counts / total, 0.4, label="model, with noise", color="tab:blue")
    axis.bar(index + 0.2, 100 * ideal / total, 0.4, label="ideal thresholds", color="0.7")
    axis.set_yscale("log")
    axis.set_xlabel("Bin")
    axis.set_ylabel("Hits (%)")
    axis.set_title("Bins of a Landau charge spectrum")
    axis.legend(frameon=False)
    figure.text(0.01, 0.01, source, fontsize=6.5, color="0.35", va="bottom", ha="left", wrap=True)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", default="build/signoff/lynrow/spec/model/tt/parameters.json",
                        help="model parameters written by the model bench")
    parser.add_argument("--most-probable", type=float, default=MOST_PROBABLE_E, help="e-")
    parser.add_argument("--width", type=float, default=WIDTH_E, help="Landau scale, e-")
    parser.add_argument("--hits", type=int, default=HITS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--png", help="write the histogram as a PNG")
    args = parser.parse_args(argv)
    if args.most_probable <= 0 or args.width <= 0 or args.hits <= 0:
        print("spectrum: most probable value, width and hits must be positive", file=sys.stderr)
        return 1
    try:
        parameters = model.load(args.parameters)
        counts, ideal = histogram(model.Column(parameters), args.most_probable, args.width, args.hits,
                                  args.seed, FRAME_S)
    except model.ModelError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"spectrum: Landau, most probable {args.most_probable:g} e-, scale {args.width:g} e-, "
          f"{args.hits} hits, seed {args.seed}, a 100 us frame; model at {parameters.corner} from {args.parameters}")
    print(table(counts, ideal))
    if args.png:
        source = (f"Model at {parameters.corner}, parameters from the model bench ({args.parameters}); "
                  f"Landau most probable {args.most_probable:g} e-, scale {args.width:g} e-, {args.hits} hits.")
        plot(counts, ideal, pathlib.Path(args.png), source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
