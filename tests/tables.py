import numpy as np

from lynrow import staircase, stimulus


def write_table(path, columns):
    """A table as ngspice's wrdata writes it: each vector beside its own copy of the time."""
    time = columns[0]
    data = []
    for vector in columns[1:]:
        data += [time, vector]
    np.savetxt(path, np.column_stack(data))


def burst_table(path, crossing_rows, vdd=1.8, wake_us=staircase.WAKE_US, extra_early=False, step=1e-9):
    """valid and q1..q7 of a thresholds burst in which comparator k reads high from row
    crossing_rows[k] of its group on, or never where that is None."""
    time = np.arange(0, (wake_us + 17.0) * 1e-6, step)
    valid = np.zeros_like(time)
    q = np.zeros((7, len(time)))
    start = wake_us * 1e-6 + 390e-9
    strobes = [start + row * 250e-9 for row in range(stimulus.ROWS)]
    if extra_early:
        strobes.insert(0, wake_us * 1e-6 - 1e-6)
    charges = staircase.fine_charges()
    for strobe, charge in zip(strobes, charges[:len(strobes)] if not extra_early else [0.0] + charges):
        valid[(time >= strobe) & (time < strobe + 15e-9)] = vdd
        for k in range(7):
            crossing = crossing_rows[k]
            level = crossing is not None and charge >= charges[staircase.groups()[k][crossing]]
            q[k, (time >= strobe - 120e-9) & (time < strobe + 130e-9)] = vdd * level
    write_table(path, [time, valid, *q])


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
