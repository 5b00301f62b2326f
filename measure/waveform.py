"""Waveform files written by ngspice's wrdata, and edges found in them."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read(path, columns=(), points=2):
    """Columns by name from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform")
    text = path.read_text(errors="replace")

    # refuse a file cut inside its last line
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: ends inside a line, so the file was cut")
    lines = text.split("\n")
    names = [name.lower() for name in lines[0].split()]
    if not names or any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: the first line names no vectors")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names) or not all(map(_is_number, words)):
            raise WaveformError(f"{path}:{number}: garbled line {line.strip()[:60]!r}")
        rows.append([float(word) for word in words])
    if len(rows) < points:
        raise WaveformError(f"{path}: fewer than {points} points")
    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    if "time" in table and np.any(np.diff(table["time"]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    for name in columns:
        if name.lower() not in table:
            raise WaveformError(f"{path}: no vector {name}")
    return table


def crossings(time, values, level, rising=True, start=-math.inf, stop=math.inf):
    """Interpolated times at which values cross level in one direction, within [start, stop)."""
    above = values >= level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in found:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= moment < stop:
            times.append(moment)
    return times


def first_crossing(time, values, level, rising=True, start=-math.inf, stop=math.inf):
    """The first crossing in the window, or None."""
    found = crossings(time, values, level, rising, start, stop)
    return found[0] if found else None


def window(time, start, stop):
    """A mask of the samples in [start, stop)."""
    return (time >= start) & (time < stop)


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False
