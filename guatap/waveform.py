import math
import sys
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class Table:
    def __init__(self, names, data):
        self.names = list(names)
        self.data = data
        self.index = {}
        for k, name in enumerate(self.names):
            self.index.setdefault(name.lower(), k)

    @property
    def time(self):
        return self.data[:, 0]

    def column(self, name):
        k = self.index.get(name.lower())
        if k is None:
            raise WaveformError(f"no column {name}")
        return self.data[:, k]


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise WaveformError(f"cannot read {path}: {exc}") from None

    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0]
    if is_number(names[0]):
        raise WaveformError(f"{path} has no column names (set wr_vecnames)")
    if names[0].lower() != "time":
        raise WaveformError(f"{path} starts with {names[0]}, not time")
    rows = lines[1:]
    if not rows:
        raise WaveformError(f"{path} has no data rows")

    for k, row in enumerate(rows):
        if len(row) != len(names):
            raise WaveformError(
                f"{path} row {k + 1} has {len(row)} fields for {len(names)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise WaveformError(f"{path}: {exc}") from None

    bad = ~np.isfinite(data)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise WaveformError(f"{path} row {row + 1} has {rows[row][col]} in {names[col]}")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path} time is not monotonic")
    return Table(names, data)


def write_wrdata(path, names, columns):
    data = np.column_stack(columns)
    with open(path, "w") as out:
        out.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in data:
            out.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")


def crossings(time, values, level, edge):
    """times where values pass level, interpolated between samples"""
    high = values >= level
    if edge == "rise":
        k = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        k = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def sample(time, values, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError(
            f"read time {at.max():.6e} s is outside the file ({time[0]:.6e} to {time[-1]:.6e} s)")
    return np.interp(at, time, values)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WaveformError(f"{name} came out as {value}")
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.6g}")


def explain(message):
    print(message, file=sys.stderr)


def run(body):
    try:
        return body()
    except WaveformError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1


def line_errors(time, phi0, phi8, threshold, period, start, end):
    """P8 - P0 - T for every rising P0 edge in [start, end) whose P8 edge falls inside the
    record, pairing each with the P8 edge nearest one period later; None where P8 has no edge
    within half a period of that place"""
    entering = crossings(time, phi0, threshold, "rise")
    leaving = crossings(time, phi8, threshold, "rise")
    entering = entering[(entering >= start) & (entering < end) & (entering + 1.5 * period <= time[-1])]
    if len(entering) == 0 or len(leaving) == 0:
        return None
    expected = entering + period
    nearest = leaving[np.argmin(np.abs(leaving[None, :] - expected[:, None]), axis=1)]
    errors = nearest - expected
    if np.any(np.abs(errors) > period / 2):
        return None
    return errors
