"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A table that is missing, empty or not what the bench should have written."""


def read_table(path):
    """Return {name: array} for a wrdata table whose first column is time."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveError(f"{path}: no data")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise WaveError(f"{path}: first column is {names[0]!r}, not time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    """One column by its ngspice name, e.g. v(bit); case does not matter."""
    key = name.lower()
    if key not in table:
        raise WaveError(f"no column {name!r}; the table has {', '.join(sorted(table))}")
    return table[key]


def at_times(table, name, times):
    """Values of a column at the given times, linearly interpolated, inside the table only."""
    time = table["time"]
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise WaveError(f"{name}: sample times {times.min():g}..{times.max():g} s outside the run {time[0]:g}..{time[-1]:g} s")
    return np.interp(times, time, column(table, name))
