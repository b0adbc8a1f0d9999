# ==============================================================================
# waves.py  read ngspice wrdata tables
# ==============================================================================

import numpy as np


class WaveError(Exception):
    pass


def read_table(path, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as table:
            header = table.readline().split()
            rows = table.read().split("\n")
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    if not header or header[0] != scale:
        raise WaveError(f"{path}: first line is not a wrdata header starting with '{scale}'")
    values = []
    for number, row in enumerate(rows, start=2):
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path}:{number}: unreadable number in '{row.strip()}'") from None
    if len(values) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: {scale} runs backwards")
    return {name: data[:, column] for column, name in enumerate(header)}


def column(table, name):
    if name not in table:
        raise WaveError(f"no vector {name} in the table (have {', '.join(sorted(table))})")
    return table[name]


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising (+1) or falling (-1), interpolated."""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError("direction must be +1 or -1")
    start, end = signal[index], signal[index + 1]
    fraction = (level - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])
