import numpy as np


def write_table(path, columns):
    """A table as ngspice's wrdata writes it: each vector beside its own copy of the time."""
    time = columns[0]
    data = []
    for vector in columns[1:]:
        data += [time, vector]
    np.savetxt(path, np.column_stack(data))
