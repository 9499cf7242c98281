#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py  read ngspice wrdata records and take window averages
# ----------------------------------------------------------------------------

import math

import numpy as np


class RecordError(Exception):
    pass


def read(path, columns):
    """Return {name: array} for the named columns of a wrdata file.

    The file must have been written with wr_singlescale and wr_vecnames, so its
    first line names every column and the first column is time.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}")
    if not lines:
        raise RecordError(f"{path}: empty")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise RecordError(f"{path}: the first line names no time column")
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numbers: {line.strip()[:60]!r}")
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < 10:
        raise RecordError(f"{path}: {len(rows)} data lines")

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")

    # ngspice repeats the time point of a breakpoint; keep the later value
    keep = np.append(np.diff(time) > 0, True)
    record = {"time": time[keep]}
    for name in columns:
        record[name] = data[keep, names.index(name)]
    return record


def grid(start, stop, step):
    """Uniform points from start up to stop, stop excluded."""
    count = int(round((stop - start) / step))
    return start + step * np.arange(count)


def mean(time, values, start, stop, step):
    """Average of a signal over [start, stop), linearly interpolated."""
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise RecordError(f"window {start:.4g} s to {stop:.4g} s is outside the record")
    return float(np.mean(np.interp(grid(start, stop, step), time, values)))


def phasor(time, values, start, stop, step, frequency):
    """Complex amplitude of one frequency over [start, stop), whole periods."""
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise RecordError(f"window {start:.4g} s to {stop:.4g} s is outside the record")
    points = grid(start, stop, step)
    sampled = np.interp(points, time, values)
    return complex(2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * points)))
