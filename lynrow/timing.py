"""Control levels of the sequencer half a clock cycle at a time, and PWL sources that follow them.

A bench without the co-simulated logic drives the column controls from these sources, with the
logic's output delay and the edges of its output bridges. tests/test_timing.py checks the levels
against the RTL in Icarus.
"""

import re

CLOCK_NS = 15.625
HALF_NS = CLOCK_NS / 2
SETTLE_CYCLES = 256
LEAD_CYCLES = 8
ROW_CYCLES = 16
OPEN_CYCLE = 6
HOLD_ROW = 16

# d_cosim output delay and dac_bridge edge of spice/logic.spice
LOGIC_DELAY_NS = 1.0
EDGE_NS = 0.05

SIGNALS = ("row", "rst", "vrd", "clamp", "az", "cin", "trk", "clkc", "pd", "hold", "busy", "valid")
RESET = {"row": None, "rst": 0, "vrd": 1, "clamp": 0, "az": 1, "cin": 0, "trk": 1, "clkc": 0,
         "pd": 0, "hold": 1, "busy": 1, "valid": 0}


def row_cycle(cycle, late):
    """Levels within a row: cycle 0 to 15, late is the half that starts on the falling edge."""
    decision = cycle == 15 and late
    if late:
        reset = OPEN_CYCLE <= cycle <= OPEN_CYCLE + 2
        flush = cycle == OPEN_CYCLE
    else:
        reset = OPEN_CYCLE + 1 <= cycle <= OPEN_CYCLE + 3
        flush = cycle == OPEN_CYCLE + 1
    return {
        "rst": int(reset),
        "vrd": int(not flush),
        "clamp": int(flush or decision),
        "az": int(cycle < OPEN_CYCLE or decision),
        "cin": int(cycle < OPEN_CYCLE or cycle > OPEN_CYCLE + 3),
        "trk": int(cycle != 15),
        "clkc": int(decision),
    }


def _halves(levels):
    """Both halves of a cycle whose levels do not change on the falling edge."""
    return [dict(levels), dict(levels)]


def _quiet(**levels):
    base = {"row": None, "rst": 0, "vrd": 1, "clamp": 0, "clkc": 0, "valid": 0}
    base.update(levels)
    return base


def power_on(rows):
    """From the first edge after rst_n rises to the edge at which busy falls: the settle time,
    then a silent burst of every row and the end sequence."""
    halves = []
    for _ in range(SETTLE_CYCLES):
        halves += _halves(_quiet(az=1, cin=0, trk=1, pd=0, hold=1, busy=1))
    return halves + burst(rows, held=True, silent=True)


def burst(rows, held=False, silent=False, stop_row=None):
    """From the release edge to the edge at which busy falls, or to the end of row stop_row.

    held is the level of hold at the release (high after power-on, low after a sleep).
    """
    halves = []
    hold = int(held)
    for step in range(LEAD_CYCLES):
        halves += _halves(_quiet(az=1, cin=1, trk=1, pd=0, hold=hold, busy=1,
                                 clamp=int(step == LEAD_CYCLES - 1)))
    last = rows - 1 if stop_row is None else stop_row
    for row in range(last + 1):
        if row == HOLD_ROW:
            hold = 1
        for cycle in range(ROW_CYCLES):
            for late in (False, True):
                levels = row_cycle(cycle, late)
                levels.update(row=None if (cycle == 15 and late) else row, pd=0, hold=hold, busy=1,
                              valid=int(cycle == 1 and row > 0 and not silent))
                halves.append(levels)
    if stop_row is not None:
        return halves

    # end sequence: the last decision, its code with hold off, power down, busy off
    code = int(not silent)
    halves += _halves(_quiet(az=1, cin=1, trk=1, pd=0, hold=hold, busy=1))
    halves += _halves(_quiet(az=1, cin=1, trk=1, pd=0, hold=0, busy=1, valid=code))
    halves += _halves(_quiet(az=0, cin=0, trk=0, pd=1, hold=0, busy=1))
    halves += _halves(_quiet(az=0, cin=0, trk=0, pd=1, hold=0, busy=0))
    return halves


def decision_edges(rows):
    """Edges, counted from the release edge as 0, at which the decision of each row is registered
    and clkc falls."""
    return [LEAD_CYCLES + ROW_CYCLES * (row + 1) for row in range(rows)]


def code_edges(rows):
    """Edges, counted from the release edge as 0, at which the code of each row reaches bin and
    valid rises, one cycle after its decision."""
    return [edge + 1 for edge in decision_edges(rows)]


def lines(levels, row=None):
    """Row lines of the pixel in the given row, as the row driver gates them, or of the one pixel of
    a slice, which is selected in every row."""
    selected = levels["row"] is not None if row is None else levels["row"] == row
    return {"sel": int(selected), "rst": int(levels["rst"] and selected), "vrd": int(levels["vrd"] or not selected)}


def waveforms(segments, names):
    """Initial level and level changes (time in ns, level) of each name over segments.

    A segment is (time of its first rising edge in ns, halves). A name is a control of SIGNALS,
    a row line of the slice pixel (sel, rst_line, vrd_line) or the row line of the pixel in a given
    row (sel2, rst_line2, vrd_line2). Before the first segment every name has its reset level.
    """
    result = {}
    for name in names:
        initial = current = _level(RESET, name)
        changes = []
        for start_ns, halves in segments:
            for index, levels in enumerate(halves):
                level = _level(levels, name)
                if level != current:
                    changes.append((start_ns + index * HALF_NS, level))
                    current = level
        result[name] = (initial, changes)
    return result


def _level(levels, name):
    match = re.fullmatch(r"(sel|rst_line|vrd_line)(\d*)", name)
    if match:
        row = int(match.group(2)) if match.group(2) else None
        return lines(levels, row)[match.group(1).removesuffix("_line")]
    return levels[name]


def pwl(initial, changes, vdd="{vdd}", delay_ns=LOGIC_DELAY_NS, edge_ns=EDGE_NS):
    """PWL text of a logic output: its level from 1 ns in, then each change after the logic delay."""
    def volts(level):
        return vdd if level else "0"

    points = [("0", "0"), ("1e-9", volts(initial))]
    level = initial
    for time_ns, new in changes:
        start = (time_ns + delay_ns) * 1e-9
        points.append((f"{start:.7e}", volts(level)))
        points.append((f"{start + edge_ns * 1e-9:.7e}", volts(new)))
        level = new
    return " ".join(f"{time} {value}" for time, value in points)
