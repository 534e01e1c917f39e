"""Segment lengths of the res_high_po ladder.

The tap of threshold k sits a step D_k below VREF. With a single conversion gain
D_k = gain * charge_k * q / C. Centred over the corners, each D_k is chosen so that
the threshold read at the worst two corners lies equally far from its target. A
segment of width w and length l is 325 ohm/sq over (l + 0.247) plus one contact
head of 345.8 ohm um over (w + 0.156), as in the kit's model.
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


# corner terms of the column, schematic
# pixel gain from the reset level to each threshold (pixel bench, operating points), OUT at zero
# charge against its settled level (settling bench), dark pedestal over a 100 us frame
PIXEL_GAIN = {
    "ss_cold": (0.743, 0.742, 0.740, 0.735, 0.729, 0.715, 0.678),
    "tt": (0.794, 0.794, 0.793, 0.793, 0.792, 0.789, 0.783),
    "ff_hot": (0.783, 0.783, 0.784, 0.785, 0.785, 0.785, 0.785),
}
CDS_GAIN = 2.97
ZERO_ERROR_V = {"ss_cold": -1.70e-3, "tt": -0.24e-3, "ff_hot": 0.18e-3}
PEDESTAL_E = {"ss_cold": 0.9, "tt": 1.3, "ff_hot": 184.0}


def balanced(spread, low, high, steps=100):
    """Where a rising spread of the worst errors crosses zero, by bisection."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if spread(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def threshold_at(step, index, corner):
    """Charge at which OUT crosses a tap a step below VREF, at one corner."""
    volts_per_electron = ELECTRON / NODE_CAP * PIXEL_GAIN[corner][index] * CDS_GAIN
    return (step + ZERO_ERROR_V[corner]) / volts_per_electron - PEDESTAL_E[corner]


def centred_step(index, corners=tuple(PIXEL_GAIN)):
    """Tap step whose thresholds over the corners lie equally far above and below the target.

    Each corner's threshold rises with the step, so the worst relative error is least where the
    lowest and the highest reading are equally far from the target.
    """
    target = THRESHOLDS_E[index]

    def spread(step):
        errors = [threshold_at(step, index, corner) / target - 1.0 for corner in corners]
        return max(errors) + min(errors)

    return balanced(spread, 1e-6, 2.0)


def centred_errors(step, index, corners=tuple(PIXEL_GAIN)):
    return {corner: threshold_at(step, index, corner) / THRESHOLDS_E[index] - 1.0 for corner in corners}


# thresholds read with the taps of centred_step (thresholds bench; T1 at tt and ff_hot, T2 at
# ff_hot and T7 at ss_cold from OUT against the T1 tap in the column bench, or estimated where the
# fine staircase missed them), schematic with the extracted core
MEASURED_E = {
    "ss_cold": (598, 1142.3, 2090.4, 3818.4, 6648.2, 12114, 22500),
    "tt": (524, 1025.1, 1886.3, 3463, 6029.4, 10498, 17341),
    "ff_hot": (292, 880, 1682.2, 3107.6, 5720, 9959.5, 17341),
}

# thresholds read with the taps of first_recentred_steps, after the gate lines of the auto-zero
# switch and its dummy were balanced in the layout (thresholds bench, extracted core); T1 and T2
# at ss_cold and tt and T3 at ss_cold lay above the fine staircase and are estimated from the
# readings before that layout change, moved by the change of OUT at zero charge (6.6 mV at tt)
MEASURED_SECOND_E = {
    "ss_cold": (959, 1576, 2460, 4173.8, 6957.5, 11576, 21093),
    "tt": (883, 1420, 2294.4, 3818.4, 6338.8, 10498, 16403),
    "ff_hot": (689.6, 1200.9, 2090.4, 3640.7, 6029.4, 9959.5, 16403),
}

# T1 read with the taps of second_recentred_steps: thresholds bench at ss_cold (between 1.15 and
# 1.2 of T1) and tt, and at ff_hot between 0.75 T1, which the column decodes as bin 0, and 0.8 T1,
# which the fine staircase reads high; the other thresholds lay within 15% and are kept
MEASURED_THIRD_E = {
    "ss_cold": (790.6, None, None, None, None, None, None),
    "tt": (756.9, None, None, None, None, None, None),
    "ff_hot": (521.2, None, None, None, None, None, None),
}


def volts_per_electron(index, corner):
    return ELECTRON / NODE_CAP * PIXEL_GAIN[corner][index] * CDS_GAIN


def recentred_step(index, step, measured=MEASURED_E, anchor=None):
    """Step that moves measured thresholds to balance around the target, or puts the anchor corner on it.

    A threshold moves by the change of its step over the corner's volts per electron.
    """
    target = THRESHOLDS_E[index]
    if anchor:
        return step + (target - measured[anchor][index]) * volts_per_electron(index, anchor)

    def spread(shift):
        errors = [(measured[corner][index] + shift / volts_per_electron(index, corner)) / target - 1.0
                  for corner in measured]
        return max(errors) + min(errors)

    return step + balanced(spread, -0.5, 0.5)


def first_recentred_steps(measured=MEASURED_E):
    """T1 was put on target at tt, the others centred."""
    steps = [centred_step(index) for index in range(len(THRESHOLDS_E))]
    return [recentred_step(index, step, measured, anchor="tt" if index == 0 else None)
            for index, step in enumerate(steps)]


def second_recentred_steps(measured=MEASURED_SECOND_E):
    """Every threshold centred between the corners on the thresholds read with the first recentring."""
    return [recentred_step(index, step, measured) for index, step in enumerate(first_recentred_steps())]


# T7 sits 2.5% lower than centred. At ss_cold a charge of 1.25 T7 read after twice T7 lies on
# the T7 comparator's trip point (design notes), while 0.75 T7 keeps more than 12% at tt and ff_hot.
T7_STEP_SCALE = 0.975


def recentred_steps(measured=MEASURED_THIRD_E):
    """T1 centred once more on its readings with the second recentring, T7 lowered for the decode
    margin after a large charge at ss_cold, the other taps kept."""
    steps = second_recentred_steps()
    steps = [recentred_step(index, step, measured) if all(measured[corner][index] is not None for corner in measured)
             else step for index, step in enumerate(steps)]
    steps[-1] *= T7_STEP_SCALE
    return steps


def design_steps():
    """Steps below VREF from which the committed segments are sized."""
    return recentred_steps()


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", type=float, default=2.58)
    parser.add_argument("--current", type=float, default=10e-6)
    parser.add_argument("--offset", type=float, default=0.0)
    parser.add_argument("--footer", type=float, default=0.0)
    parser.add_argument("--centred", action="store_true", help="taps centred over the corners")
    parser.add_argument("--recentred", action="store_true", help="centred taps moved by the measured thresholds")
    args = parser.parse_args()
    if args.recentred:
        steps = recentred_steps()
        for index, step in enumerate(steps):
            print(f"T{index + 1}: step {1e3 * step:8.3f} mV")
        values = segments_for_steps(steps, args.current, args.footer)
        taps = VREF - np.array(steps)
    elif args.centred:
        steps = [centred_step(index) for index in range(len(THRESHOLDS_E))]
        for index, step in enumerate(steps):
            errors = " ".join(f"{corner} {100 * error:+.1f}%" for corner, error in centred_errors(step, index).items())
            print(f"T{index + 1}: step {1e3 * step:8.3f} mV, {errors}")
        values = segments_for_steps(steps, args.current, args.footer)
        taps = VREF - np.array(steps)
    else:
        values = segments(args.gain, args.current, args.offset, args.footer)
        taps = tap_voltages(args.gain, args.offset)
    for index, value in enumerate(values):
        print(f"segment {index}: {value:9.1f} ohm, l = {segment_length(value):7.2f} um")
    print("taps:", np.round(taps, 4))


if __name__ == "__main__":
    main()
