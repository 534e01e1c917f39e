"""Charges, thresholds and expected bins of the Icarus logic bench.

The file is plain text, one record a line:

    thresholds T1 ... T7            in electrons
    bursts N
    burst B NAME
    row B R CHARGE FLIPS BIN NAME   FLIPS and the code are q7 first; a set bit inverts that comparator
    code Q BIN                      the expected bin of every decision word, for the encoder sweep
    end

``python3 -m lynrow.logic_stimulus PATH`` writes it.
"""

import argparse
import math
import pathlib
import random

from lynrow import design

ROWS = 64
SEED = 7411

# bursts in the order that tb_logic runs them; the silent ones are the power-on bursts
BURSTS = (
    ("power_on", "staircase"),
    ("staircase", "staircase"),
    ("bubbles", "bubbles"),
    ("short_wake", "random"),
    ("held_wake", "random"),
    ("after_held_wake", "random"),
    ("reset_mid_burst", "random"),
    ("power_on_after_reset", "random"),
    ("after_reset", "falling"),
    ("power_on_wake_in_settle", "random"),
    ("kept_wake_in_settle", "random"),
    ("power_on_wake_in_rows", "random"),
    ("kept_wake_in_rows", "random"),
)

# (level, comparators inverted, case): level L lies between T_L and T_L+1
BUBBLES = (
    (1, (4,), "lone_1_above"),
    (3, (6,), "lone_1_above"),
    (0, (3,), "lone_1_above"),
    (2, (4,), "lone_1_two_above"),
    (5, (3,), "lone_0_below"),
    (7, (4,), "lone_0_below"),
    (3, (2,), "lone_0_under_top"),
    (0, (7,), "lone_q7"),
    (4, (7,), "lone_q7"),
    (7, (1,), "q1_missing"),
    (3, (1,), "q1_missing"),
    (7, (7,), "q7_missing"),
    (0, (2,), "lone_q2"),
    (3, (1, 7), "both_ends"),
    (1, (5, 6), "pair_above"),
    (0, (6, 7), "pair_above"),
    (5, (3, 4), "pair_below"),
    (7, (5, 6), "pair_below"),
    (3, (2, 6), "two_lone"),
)


def thresholds():
    """Charges in electrons at which comparators 1 to 7 switch."""
    return design.THRESHOLDS_E


def checked(values):
    values = tuple(float(value) for value in values)
    if len(values) != 7:
        raise ValueError(f"{len(values)} thresholds, expected 7")
    if values[0] <= 0 or any(upper <= lower for lower, upper in zip(values, values[1:])):
        raise ValueError(f"thresholds not rising from above zero: {values}")
    return values


def decisions(charge, levels):
    """q1 to q7: comparator k is high when the charge exceeds threshold k."""
    return [int(charge > threshold) for threshold in checked(levels)]


def expected_bin(word):
    """Bin of q1 to q7 by the bubble rule.

    Each q_k is replaced by the vote of q_k-1, q_k and q_k+1, with q0 = 1 and q8 = 0 at the ends of
    the ladder. The bin is the highest k whose vote is carried, or 0.
    """
    word = list(word)
    if len(word) != 7 or any(bit not in (0, 1) for bit in word):
        raise ValueError(f"decision word {word} is not seven bits")
    ladder = [1] + word + [0]
    carried = [k for k in range(1, 8) if ladder[k - 1] + ladder[k] + ladder[k + 1] >= 2]
    return max(carried, default=0)


def middle(level, levels):
    """A charge well inside bin ``level``."""
    if level == 0:
        return 0.5 * levels[0]
    if level == 7:
        return 1.5 * levels[6]
    return math.sqrt(levels[level - 1] * levels[level])


def staircase(levels):
    """Zero, 0.75 and 1.25 of each threshold and twice T7, up and down; each threshold and one
    electron above it; the ends of the range in turn."""
    rising = [0.0]
    for threshold in levels:
        rising += [0.75 * threshold, 1.25 * threshold]
    rising.append(2.0 * levels[-1])
    edges = []
    for threshold in levels:
        edges += [threshold, threshold + 1.0]
    ends = [0.0, 2.0 * levels[-1]] * 9
    rows = rising + rising[::-1] + edges + ends
    return [(charge, (), "clean") for charge in rows[:ROWS]]


def bubbles(levels):
    """Each bubble case after a clean row of another level, so that a stale code shows."""
    rows = []
    for level, inverted, case in BUBBLES:
        rows.append((middle((level + 4) % 8, levels), (), "clean"))
        rows.append((middle(level, levels), inverted, case))
    rng = random.Random(SEED + 1)
    while len(rows) < ROWS:
        rows.append((middle(rng.randrange(8), levels), (), "clean"))
    return rows


def random_rows(levels, rng):
    """Log-uniform charges from 0.3 T1 to 2 T7 with some zeros, and a lone inverted comparator in
    about one row of eight."""
    rows = []
    for _ in range(ROWS):
        if rng.random() < 0.1:
            charge = 0.0
        else:
            charge = math.exp(rng.uniform(math.log(0.3 * levels[0]), math.log(2.0 * levels[-1])))
        if rng.random() < 0.125:
            rows.append((charge, (rng.randrange(1, 8),), "bubble"))
        else:
            rows.append((charge, (), "clean"))
    return rows


def bursts(levels=None):
    """Every burst as (name, [(charge, inverted comparators, case)] of 64 rows)."""
    levels = checked(thresholds() if levels is None else levels)
    rng = random.Random(SEED)
    result = []
    for name, kind in BURSTS:
        if kind == "staircase":
            rows = staircase(levels)
        elif kind == "falling":
            rows = staircase(levels)[::-1]
        elif kind == "bubbles":
            rows = bubbles(levels)
        else:
            rows = random_rows(levels, rng)
        result.append((name, rows))
    return result


def word_text(word):
    return "".join(str(bit) for bit in reversed(word))


def lines(levels=None):
    levels = checked(thresholds() if levels is None else levels)
    text = ["thresholds " + " ".join(f"{threshold:.1f}" for threshold in levels)]
    all_bursts = bursts(levels)
    text.append(f"bursts {len(all_bursts)}")

    # the reference works on the values as written, which the bench reads back
    written = [float(f"{threshold:.1f}") for threshold in levels]
    for number, (name, rows) in enumerate(all_bursts):
        text.append(f"burst {number} {name}")
        for row, (charge, inverted, case) in enumerate(rows):
            charge_text = f"{charge:.1f}"
            word = decisions(float(charge_text), written)
            for k in inverted:
                word[k - 1] ^= 1
            flips = [int(k in inverted) for k in range(1, 8)]
            text.append(f"row {number} {row} {charge_text} {word_text(flips)} {expected_bin(word)} {case}")

    for code in range(128):
        word = [(code >> bit) & 1 for bit in range(7)]
        text.append(f"code {word_text(word)} {expected_bin(word)}")
    text.append("end")
    return text


def write(path, levels=None):
    path = pathlib.Path(path)
    path.write_text("\n".join(lines(levels)) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("path")
    write(parser.parse_args().path)


if __name__ == "__main__":
    main()
