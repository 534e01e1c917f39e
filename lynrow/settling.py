"""Settling bench of the CDS output: the column slice read back to back at the sequencer's timing.

``python3 -m lynrow.settling`` writes benches/settling.sp. The slice of the column benches
(benches/include/column_slice.spice) is powered on as the one-row build does, which refreshes the
held bias, sleeps, and then reads the first rows of a burst with ``hold`` low. Zero charge,
1.25 T1 and 1.25 T7 are each read once after a row of zero charge and once after a row of twice
T7. Later rows of the same burst read the three charges again with both sample phases stretched.
The error of a case is OUT just before the track switches open against the stretched row of its
charge.
"""

import argparse
import pathlib

from lynrow import stimulus, timing
from lynrow.design import THRESHOLDS_E

PATH = "benches/settling.sp"
DIODE = "10.44f"

ZERO = 0.0
LOW = 1.25 * THRESHOLDS_E[0]
HIGH = 1.25 * THRESHOLDS_E[-1]
BEFORE = 2.0 * THRESHOLDS_E[-1]
CHARGES = (ZERO, LOW, HIGH)
NAMES = {ZERO: "zero", LOW: "t1", HIGH: "t7", BEFORE: "2t7"}

# The cycles whose levels a stretched row holds for longer: the last cycle of the auto-zero,
# which ends with the signal sample, and the last cycle of the amplify phase, which ends with
# the reset sample. 128 cycles are 2 us. The flush and the soft reset keep their length, since
# they set the pixel's reset level, and the clamp between rows keeps its half cycle, so that the
# charge of a stretched row integrates the dark current of the pixel as long as a row at timing.
STRETCH_CYCLES = 128
STRETCHED_CYCLES = (timing.OPEN_CYCLE - 1, timing.ROW_CYCLES - 2)

# Rows of the judged burst, (charge, stretched). Row 0 is the first row after the wake and is not
# judged. Every row is before row 16, so hold stays low and the amplifier runs on its held bias.
PLAN = (
    (ZERO, False),
    (ZERO, False),
    (LOW, False),
    (BEFORE, False),
    (ZERO, False),
    (HIGH, False),
    (BEFORE, False),
    (LOW, False),
    (BEFORE, False),
    (HIGH, False),
    (BEFORE, False),
    (ZERO, True),
    (ZERO, True),
    (LOW, True),
    (HIGH, True),
)

# OUT of a row of 1.25 T7 moved by up to 1.6 mV between reltol 1e-4 and 1e-5, and its error by up
# to 0.75 mV. With reltol 1e-5 and trtol 1 the six errors lie within 0.02 mV of those with reltol
# 1e-6 and trtol 7 at every corner.
RELTOL = 1e-5
TRTOL = 1

# The chip clock stops inside each stretched run of a cycle, from this many cycles after its start
# to as many before its end, so that the flush, the soft reset and both samples of a stretched row
# still step on the clock edges. A stretched zero whose soft reset ran without them read 14 mV
# low at ss_cold.
CLOCK_MARGIN_CYCLES = 4


class Row:
    """One row of the burst: its charge, whether it is stretched, and its half cycles counted from
    the release edge."""

    def __init__(self, index, charge, stretch_cycles, first_half, halves):
        self.index = index
        self.charge = charge
        self.stretch_cycles = stretch_cycles
        self.first_half = first_half
        self.halves = halves

    @property
    def stretched(self):
        return self.stretch_cycles > 0

    @property
    def track_half(self):
        """Half cycle at whose start TRK falls, the start of c15."""
        return self.first_half + len(self.halves) - 2

    @property
    def drop_half(self):
        """Half cycle at whose start the row drops the pixel, the middle of c15."""
        return self.first_half + len(self.halves) - 1

    def stretched_spans(self):
        """(first, end) half cycles of each stretched cycle run."""
        spans = []
        half = self.first_half
        for cycle in range(timing.ROW_CYCLES):
            count = 2 * (1 + (self.stretch_cycles if cycle in STRETCHED_CYCLES else 0))
            if count > 2:
                spans.append((half, half + count))
            half += count
        return spans


def row_halves(row, hold=0, stretch_cycles=0):
    """Levels of one burst row half a cycle at a time, with the cycles of STRETCHED_CYCLES held for
    stretch_cycles more cycles. With no stretch they are the row of timing.burst."""
    halves = []
    for cycle in range(timing.ROW_CYCLES):
        repeats = 1 + (stretch_cycles if cycle in STRETCHED_CYCLES else 0)
        for _ in range(repeats):
            for late in (False, True):
                levels = timing.row_cycle(cycle, late)
                levels.update(row=None if (cycle == timing.ROW_CYCLES - 1 and late) else row, pd=0,
                              hold=hold, busy=1, valid=int(cycle == 1 and row > 0))
                halves.append(levels)
    return halves


def burst_rows(plan=PLAN, stretch_cycles=STRETCH_CYCLES):
    """The rows of the plan after the lead-in of a burst from sleep."""
    if len(plan) > timing.HOLD_ROW:
        raise ValueError(f"{len(plan)} rows reach row {timing.HOLD_ROW}, where hold rises")
    rows = []
    half = 2 * timing.LEAD_CYCLES
    for index, (charge, stretched) in enumerate(plan):
        stretch = stretch_cycles if stretched else 0
        halves = row_halves(index, 0, stretch)
        rows.append(Row(index, charge, stretch, half, halves))
        half += len(halves)
    return rows


def burst_halves(rows):
    """Lead-in of a burst from sleep, then the rows."""
    halves = timing.burst(stimulus.ROWS, held=False, stop_row=0)[:2 * timing.LEAD_CYCLES]
    for row in rows:
        halves += row.halves
    return halves


def segments(rows):
    """Power-on of the one-row build, which refreshes the held bias, then the burst after a sleep,
    at the times of the threshold1 slice."""
    return [(stimulus.SLICE_FIRST_EDGE_US * 1e3, timing.power_on(1)),
            (stimulus.SLICE_RELEASE_US * 1e3, burst_halves(rows))]


def half_ns(half):
    """Time of the clock edge that starts a half cycle of the burst."""
    return stimulus.SLICE_RELEASE_US * 1e3 + half * timing.HALF_NS


def read_ns(row):
    """OUT is read as TRK's source starts to fall, one logic delay after the edge of c15, before
    the buffered TRK opens the track switches."""
    return half_ns(row.track_half) + timing.LOGIC_DELAY_NS


def inject_us(rows):
    """Each charge arrives just after the row before drops the pixel, as in the threshold1 slice;
    the first row has none."""
    times = []
    for before, row in zip(rows, rows[1:]):
        drop = half_ns(before.drop_half) + timing.LOGIC_DELAY_NS
        times.append((row, (drop + stimulus.SLICE_INJECT_DELAY_NS) * 1e-3))
    return [(row.charge, time) for row, time in times if row.charge]


def clock_spans_us(rows):
    """Spans in which the chip clock runs: the row of the power-on, then the burst from half a
    cycle before its release edge, except inside the stretched cycles."""
    cycle = timing.CLOCK_NS * 1e-3
    power_on = stimulus.slice_clock_us(1)[0]
    margin = 2 * CLOCK_MARGIN_CYCLES
    start = stimulus.SLICE_RELEASE_US - 0.5 * cycle
    spans = []
    for row in rows:
        for first, end in row.stretched_spans():
            spans.append((start, half_ns(first + margin) * 1e-3))
            start = half_ns(end - margin) * 1e-3
    spans.append((start, read_ns(rows[-1]) * 1e-3 + 0.1))
    return [power_on] + spans


def cases(rows):
    """(name, judged row, stretched row) of each charge after zero and after twice T7; the
    reference is the stretched row of the charge that follows another stretched row."""
    found = []
    for charge in CHARGES:
        reference = [row for row, before in zip(rows[1:], rows) if row.stretched and before.stretched
                     and row.charge == charge]
        for previous in (ZERO, BEFORE):
            judged = [row for row, before in zip(rows[1:], rows) if not row.stretched
                      and row.charge == charge and before.charge == previous]
            if not judged or not reference:
                raise ValueError(f"no case of {NAMES[charge]} after {NAMES[previous]}")
            found.append((f"{NAMES[charge]}_after_{NAMES[previous]}", judged[0], reference[0]))
    return found


def history_rows(rows):
    """The stretched zero after a row of twice T7 at timing, and the stretched zero after a
    stretched zero: their difference shows whether a stretched row depends on the row before."""
    after_large = [row for row, before in zip(rows[1:], rows) if row.stretched and not row.charge
                   and not before.stretched and before.charge == BEFORE]
    after_zero = [row for row, before in zip(rows[1:], rows) if row.stretched and not row.charge
                  and before.stretched and not before.charge]
    return after_large[0], after_zero[0]


def gate_pwl(spans):
    points = ["0 0"]
    for start, end in spans:
        points += [f"{start * 1e-6:.7e} 0", f"{start * 1e-6 + 0.2e-9:.7e} {{vdd}}",
                   f"{end * 1e-6:.7e} {{vdd}}", f"{end * 1e-6 + 0.2e-9:.7e} 0"]
    return " ".join(points)


def stimulus_lines(rows):
    """Controls from the sequencer's levels into the column buffers through 1 kohm and into the row
    lines directly, the gate of the chip clock, and the pixel's diode and charge."""
    names = list(stimulus.SLICE_CONTROLS) + [name for name, _ in stimulus.SLICE_LINES]
    waves = timing.waveforms(segments(rows), names)
    lines = [f"vclockon clockon 0 pwl({gate_pwl(clock_spans_us(rows))})"]
    for name in stimulus.SLICE_CONTROLS:
        lines.append(f"v{name}src {name}src 0 pwl({timing.pwl(*waves[name])})")
        lines.append(f"r{name} {name}src {name}l 1k")
    for name, node in stimulus.SLICE_LINES:
        lines.append(f"v{node}line {node} 0 pwl({timing.pwl(*waves[name])})")
    charges = inject_us(rows)
    lines.append(f"cdiode pix 0 {DIODE}")
    current = stimulus.current_pwl([charge for charge, _ in charges], [time for _, time in charges],
                                   stimulus.SLICE_RISE_NS, stimulus.SLICE_FLAT_NS)
    lines.append(f"icharge pix 0 pwl({current})")
    return lines


def measurement(rows):
    """The .control lines after the run: OUT of every judged and reference row, the error of each
    case, the largest, the settled step of 1.25 T7 and the history of the stretched row."""
    judged = cases(rows)
    after_large, after_zero = history_rows(rows)
    read = sorted({row.index: row for _, fast, slow in judged for row in (fast, slow)}.items())
    read = [row for _, row in read]
    if after_large not in read:
        read.append(after_large)
    lines = []
    for row in read:
        lines.append(f"meas tran out_row{row.index} find v(xslice.out) at={read_ns(row):.4f}n")
    settled = {charge: next(slow for _, _, slow in judged if slow.charge == charge) for charge in CHARGES}
    for charge, row in settled.items():
        lines.append(f"let settled_{NAMES[charge]}_v = out_row{row.index}")
        lines.append(f'echo "settled_{NAMES[charge]}_v = $&settled_{NAMES[charge]}_v"')
    for name, fast, slow in judged:
        lines.append(f"let error_{name}_mv = 1000*(out_row{fast.index} - out_row{slow.index})")
        lines.append(f'echo "error_{name}_mv = $&error_{name}_mv"')
    lines.append(f"let errors = unitvec({len(judged)})")
    for index, (name, _, _) in enumerate(judged):
        lines.append(f"let errors[{index}] = abs(error_{name}_mv)")
    lines += ["let settling_error_mv = vecmax(errors)",
              'echo "settling_error_mv = $&settling_error_mv"',
              "let out_step_t7_v = settled_zero_v - settled_t7_v",
              'echo "out_step_t7_v = $&out_step_t7_v"',
              f"let reference_history_mv = 1000*(out_row{after_large.index} - out_row{after_zero.index})",
              'echo "reference_history_mv = $&reference_history_mv"']
    return lines


def stop_ns(rows):
    return read_ns(rows[-1]) + 20.0


def circuit(rows):
    """The deck up to its .control block: the slice, its sources and the chip clock."""
    lines = ["lynrow cds output settling, the column slice read back to back at the sequencer's timing",
             "* generated by python3 -m lynrow.settling, edit the generator",
             ".include $ROOT/spice/column.spice",
             ".include $ROOT/benches/include/column_slice.spice",
             ".include $ROOT/benches/include/chip_clock.spice",
             ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             f".options gmin=1e-15 method=gear klu reltol={RELTOL} chgtol=1e-16",
             ".include $ROOT/benches/include/supplies.spice",
             "",
             "* power-on of the one-row build, a sleep, and a burst from sleep with hold low; the",
             "* sources follow lynrow/timing.py with the logic's delay and edges"]
    lines += stimulus_lines(rows)
    lines += ["",
              "xslice vdd 0 vrefa vrefl iref sel rst vrd clampl azl cinl trkl clkcl pdl holdl "
              "q1 q2 q3 q4 q5 q6 q7 pix column_slice",
              "",
              "* The chip clock drives nothing but its breakpoints, so that the slice takes its time",
              "* steps on the clock edges as the co-simulated column does.",
              "xclock clockon 0 clk chip_clock"]
    return lines


def deck(plan=PLAN, stretch_cycles=STRETCH_CYCLES):
    rows = burst_rows(plan, stretch_cycles)
    lines = circuit(rows)
    lines += ["",
              ".control",
              "set num_threads=1",
              f"set xtrtol={TRTOL}",
              "save v(xslice.out)",
              f"tran 1n {stop_ns(rows):.4f}n 0 100n"]
    lines += measurement(rows)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=".")
    parser.add_argument("--stretch-cycles", type=int, default=STRETCH_CYCLES,
                        help="cycles added to each stretched sample phase")
    parser.add_argument("--output", help="deck path (default: the bench's own)")
    args = parser.parse_args()
    output = pathlib.Path(args.output) if args.output else pathlib.Path(args.root) / PATH
    output.write_text(deck(stretch_cycles=args.stretch_cycles))


if __name__ == "__main__":
    main()
