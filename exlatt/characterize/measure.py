"""Figures from ngspice waveforms: crossings, transitions, charge and energy."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossing(time, value, level, rising, start, end=math.inf):
    """First time in [start, end] at which value crosses level in the given sense, linearly interpolated."""
    before, after = value[:-1], value[1:]
    if rising:
        hits = (before < level) & (after >= level)
    else:
        hits = (before > level) & (after <= level)
    hits &= (time[1:] >= start) & (time[:-1] <= end)
    found = np.flatnonzero(hits)
    if found.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} V between {start:.4g} s and {end:.4g} s")
    index = found[0]
    share = (level - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def transition(time, value, vdd, rising, start, end=math.inf, low=0.2, high=0.8):
    """Time between the low and high thresholds of one edge (both given as shares of vdd)."""
    first, second = (low, high) if rising else (high, low)
    begin = crossing(time, value, first * vdd, rising, start, end)
    finish = crossing(time, value, second * vdd, rising, begin, end)
    return finish - begin


def integral(time, value, start, end):
    """Trapezoidal integral of value over [start, end], with the ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s lies outside the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def level_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the waveform")
    return float(np.interp(at, time, value))


def settled(time, value, at, target, tolerance):
    """Raises unless value is within tolerance of target at time at."""
    level = level_at(time, value, at)
    if abs(level - target) > tolerance:
        raise MeasureError(f"not settled at {at:.4g} s: {level:.4g} V where {target:.4g} V is expected")
    return level
