"""Segment lengths of the res_high_po ladder.

The tap of threshold k sits a step D_k below VREF. With a single conversion gain
D_k = gain * charge_k * q / C. The committed taps are centred over the corners from the column
model's terms, then moved by the thresholds the transistors read with them. A segment of width w and length l is 325 ohm/sq over
(l + 0.247) plus one contact head of 345.8 ohm um over (w + 0.156), as in the kit's model.
"""

import argparse

import numpy as np

from lynrow.design import ELECTRON, NODE_CAP, THRESHOLDS_E, VREF

SHEET = 325.0
HEAD = 345.8
WIDTH = 1.0
CURRENT = 10e-6
FOOTER_OHM = 300.0

# Steps below VREF, in volts, from python3 -m lynrow.terms --centre on the three corners of make
# terms (model bench block runs on the extracted core, commit cd3ce59).
MODEL_STEPS_V = (21.286e-3, 35.385e-3, 60.559e-3, 103.286e-3, 176.893e-3, 305.526e-3, 517.831e-3)

# Thresholds read with the model's steps, as shares of their targets, on the far rows (0 to 8)
# and the near rows (55 to 63) of the thresholds bench with the column line at 1 um: nine rows
# 1.25% apart across each threshold, signoff sim runs of the working tree over commit aabc299
# (design notes). None is a threshold below the lowest row read (ss_cold near T1: below 1.008,
# so under its far reading and not an extreme).
READ_WITH_MODEL_STEPS = {
    "tt far": (0.9444, 0.9302, 0.9302, 0.9184, 0.9143, 0.9085, 0.8930),
    "tt near": (0.9444, 0.9302, 0.9188, 0.9184, 0.9027, 0.9085, 0.8822),
    "ss_cold far": (1.0149, 0.9928, 0.9805, 0.9800, 0.9735, 0.9673, 0.9876),
    "ss_cold near": (None, 0.9928, 0.9805, 0.9681, 0.9612, 0.9673, 0.9750),
    "ff_hot far": (0.8906, 0.9073, 0.9188, 0.9297, 0.9260, 0.9201, 0.8957),
    "ff_hot near": (0.8798, 0.9073, 0.9188, 0.9184, 0.9143, 0.9085, 0.8843),
}


def segment_resistance(length, width=WIDTH):
    effective = width - 0.001
    return SHEET * (length + 0.247) / effective + HEAD / (effective + 0.1558)


def segment_length(resistance, width=WIDTH):
    effective = width - 0.001
    return (resistance - HEAD / (effective + 0.1558)) * effective / SHEET - 0.247


def tap_voltages(gain, offset=0.0, vref=VREF):
    steps = gain * np.array(THRESHOLDS_E) * ELECTRON / NODE_CAP
    return vref - steps - offset


def balanced(spread, low, high, steps=100):
    """Where a rising spread of the worst errors crosses zero, by bisection."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if spread(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def read_scales(readings=READ_WITH_MODEL_STEPS):
    """Factor on each step that puts the highest and the lowest reading equally far from its
    target, a threshold moving in proportion to its step."""
    scales = []
    for k in range(len(THRESHOLDS_E)):
        values = [corner[k] for corner in readings.values() if corner[k] is not None]
        scales.append(2.0 / (max(values) + min(values)))
    return scales


def design_steps():
    """Steps below VREF from which the committed segments are sized."""
    return [step * scale for step, scale in zip(MODEL_STEPS_V, read_scales())]


def segments_for_steps(steps, current, footer_ohm=0.0, vref=VREF):
    """Resistances from VREF down for taps the given steps below VREF."""
    nodes = np.concatenate([[vref], vref - np.asarray(steps), [0.0]])
    values = -np.diff(nodes) / current
    values[-1] -= footer_ohm
    return values


def segments(gain, current, offset=0.0, footer_ohm=0.0, vref=VREF):
    """Resistances from VREF down: above T1, between taps, below T7."""
    taps = tap_voltages(gain, offset, vref)
    nodes = np.concatenate([[vref], taps, [0.0]])
    values = -np.diff(nodes) / current
    values[-1] -= footer_ohm
    return values


def committed_lengths():
    """Segment lengths of spice/ladder.spice, in um, rounded as the netlist gives them."""
    values = segments_for_steps(design_steps(), CURRENT, FOOTER_OHM)
    return [round(segment_length(value), 2) for value in values]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gain", type=float, help="taps of one conversion gain in V/V from the pixel node to OUT")
    parser.add_argument("--current", type=float, default=CURRENT)
    parser.add_argument("--footer", type=float, default=FOOTER_OHM)
    args = parser.parse_args()
    if args.gain is None:
        steps = design_steps()
        for index, step in enumerate(steps):
            print(f"T{index + 1}: step {1e3 * step:8.3f} mV")
        values = segments_for_steps(steps, args.current, args.footer)
        taps = VREF - np.array(steps)
    else:
        values = segments(args.gain, args.current, footer_ohm=args.footer)
        taps = tap_voltages(args.gain)
    for index, value in enumerate(values):
        print(f"segment {index}: {value:9.1f} ohm, l = {segment_length(value):7.2f} um")
    print("taps:", np.round(taps, 4))


if __name__ == "__main__":
    main()
