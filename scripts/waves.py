"""Waveform files written by ngspice and their threshold crossings."""
import pathlib

import numpy as np


def read_wrdata(path, columns):
    """Read a wrdata file of `columns` vectors; returns time and an array (columns x points)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"garbled waveform file {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise ValueError(f"{path}: expected {2 * columns} columns, found {table.shape[1]}")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    if not np.allclose(table[:, 0::2], time[:, None]):
        raise ValueError(f"{path}: the vectors do not share one time axis")
    return time, table[:, 1::2].T


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated; edge is rise, fall or both."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal-length vectors of two points or more")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"unknown edge {edge}")
    above = value >= level
    step = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        step = step[above[step + 1]]
    elif edge == "fall":
        step = step[~above[step + 1]]
    v0, v1 = value[step], value[step + 1]
    t0, t1 = time[step], time[step + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, value, instants):
    """Values at the given instants, linearly interpolated; instants must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("sampling instant outside the waveform")
    return np.interp(instants, time, value)
