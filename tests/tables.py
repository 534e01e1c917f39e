import numpy as np

from lynrow import staircase, stimulus


def write_table(path, columns):
    """A table as ngspice's wrdata writes it: each vector beside its own copy of the time."""
    time = columns[0]
    data = []
    for vector in columns[1:]:
        data += [time, vector]
    np.savetxt(path, np.column_stack(data))


def burst_table(path, crossing_rows, vdd=1.8, extra_early=False, near_rows=None):
    """valid and q1..q7 of the thresholds bench's seven bursts. In burst k comparator k reads high
    from row crossing_rows[k] of the far end's run on (near_rows[k] of the near end's, the same
    unless given), or never where that is None; the comparators below it read high and those
    above it low."""
    near_rows = crossing_rows if near_rows is None else near_rows
    wakes = staircase.WAKES_US
    rows = []
    for k, wake_us in enumerate(wakes):
        start = wake_us * 1e-6 + 390e-9
        for row in range(staircase.ENDS_BURST_ROWS):
            run, crossings = (row, crossing_rows) if row < staircase.FINE_ROWS else (row - staircase.FINE_ROWS, near_rows)
            levels = [j < k for j in range(7)]
            levels[k] = crossings[k] is not None and run >= crossings[k]
            rows.append((start + row * 250e-9, levels))
    if extra_early:
        rows.insert(0, (wakes[0] * 1e-6 - 1e-6, [False] * 7))
    valid = []
    q = [[] for _ in range(7)]
    for strobe, levels in rows:
        valid += [(strobe, vdd), (strobe + 15e-9, 0.0)]
        for k in range(7):
            if levels[k]:
                q[k] += [(strobe - 120e-9, vdd), (strobe + 130e-9, 0.0)]
    step_table(path, (wakes[-1] + 6.0) * 1e-6, [valid, *q])


def step_table(path, stop, vectors, edge=0.1e-9):
    """A wrdata table of logic vectors, each given as its (time, level) changes in order from 0 V."""
    times = {0.0, stop}
    for changes in vectors:
        times |= {time for time, _ in changes} | {time + edge for time, _ in changes}
    times = np.array(sorted(times))
    columns = [times]
    for changes in vectors:
        points, levels = [0.0], [0.0]
        for time, level in changes:
            points += [time, time + edge]
            levels += [levels[-1], level]
        columns.append(np.interp(times, points, levels))
    write_table(path, columns)


def wake_codes_table(path, delays_ns, codes, vdd=1.8, wakes_us=None):
    """busy, valid and bin of the wake bench: each release 10 ns after its wake, and the first code
    delays_ns after it, with valid and the bin set on the same edge."""
    wakes_us = wakes_us or stimulus.wake_schedule()
    busy, valid, bits = [], [], [[], [], []]
    for wake_us, delay, code in zip(wakes_us, delays_ns, codes, strict=True):
        release = wake_us * 1e-6 + 10e-9
        strobe = release + delay * 1e-9
        busy += [(release, vdd), (release + 440e-9, 0.0)]
        valid += [(strobe, vdd), (strobe + 15e-9, 0.0)]
        for bit in range(3):
            bits[bit].append((strobe, vdd * ((code >> bit) & 1)))
    step_table(path, (wakes_us[-1] + 0.5) * 1e-6, [busy, valid, *bits])
