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

