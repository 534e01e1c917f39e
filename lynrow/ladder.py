"""Segment lengths of the res_high_po ladder for a given conversion gain.

The tap of threshold k sits gain * charge_k * q / C below VREF. A segment of
width w and length l is 325 ohm/sq over (l + 0.247) plus one contact head of
345.8 ohm um over (w + 0.156), as in the kit's model.
"""

import argparse

import numpy as np

from lynrow.design import ELECTRON, NODE_CAP, THRESHOLDS_E, VREF

SHEET = 325.0
HEAD = 345.8
WIDTH = 1.0


def segment_resistance(length, width=WIDTH):
    effective = width - 0.001
    return SHEET * (length + 0.247) / effective + HEAD / (effective + 0.1558)


def segment_length(resistance, width=WIDTH):
    effective = width - 0.001
    return (resistance - HEAD / (effective + 0.1558)) * effective / SHEET - 0.247


def tap_voltages(gain, offset=0.0, vref=VREF):
    steps = gain * np.array(THRESHOLDS_E) * ELECTRON / NODE_CAP
    return vref - steps - offset


def segments(gain, current, offset=0.0, footer_ohm=0.0, vref=VREF):
    """Resistances from VREF down: above T1, between taps, below T7."""
    taps = tap_voltages(gain, offset, vref)
    nodes = np.concatenate([[vref], taps, [0.0]])
    values = -np.diff(nodes) / current
    values[-1] -= footer_ohm
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", type=float, default=2.58)
    parser.add_argument("--current", type=float, default=10e-6)
    parser.add_argument("--offset", type=float, default=0.0)
    parser.add_argument("--footer", type=float, default=0.0)
    args = parser.parse_args()
    for index, value in enumerate(segments(args.gain, args.current, args.offset, args.footer)):
        print(f"segment {index}: {value:9.1f} ohm, l = {segment_length(value):7.2f} um")
    print("taps:", np.round(tap_voltages(args.gain, args.offset), 4))


if __name__ == "__main__":
    main()
