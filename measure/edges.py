"""Edge times and frequency."""

import math
from pathlib import Path

import numpy as np

from .errors import MeasureError


def read_wrdata(path, header=False):
    """Read an ngspice wrdata file into a two-dimensional float array.

    Every line must hold the same number of finite numbers. With header=True the
    first line holds vector names (set wr_vecnames) and is skipped.
    """
    path = Path(path)
    lines = path.read_text().splitlines()

    # drop trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()

    # skip the names line
    first = 0
    names = None
    if header:
        if not lines:
            raise MeasureError(f"{path}: empty file, no header")
        names = lines[0].split()
        first = 1

    rows = []
    width = None
    for number, line in enumerate(lines[first:], start=first + 1):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not numeric: {line.strip()[:60]!r}") from None
        if not fields:
            raise MeasureError(f"{path}:{number}: blank line inside the data")
        if width is None:
            width = len(row)
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {width}")
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value not finite: {line.strip()[:60]!r}")
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data")
    if names is not None and len(names) != width:
        raise MeasureError(f"{path}:1: {len(names)} names for {width} columns")
    return np.array(rows)


def trace(data, index=0, shared_time=False):
    """Return (time, value) of signal index (from 0) of a wrdata array.

    wrdata writes time and value pairs; with set wr_singlescale (shared_time=True)
    one time column is followed by the values.
    """
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[0] == 0:
        raise MeasureError("no data")
    columns = data.shape[1]

    # locate the columns
    if shared_time:
        signals = columns - 1
        time_column, value_column = 0, index + 1
    else:
        if columns % 2:
            raise MeasureError(f"{columns} columns, not time and value pairs")
        signals = columns // 2
        time_column, value_column = 2 * index, 2 * index + 1
    if not 0 <= index < signals:
        raise MeasureError(f"signal {index} asked, the data holds {signals}")

    time = data[:, time_column]
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, data[:, value_column]


def crossings(time, value, threshold, rising=True):
    """Times at which value crosses threshold, by linear interpolation.

    A rising crossing goes from below threshold to at or above it, a falling one
    the other way. A record without a crossing gives an empty array.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value differ in shape")
    if time.size < 2:
        raise MeasureError(f"record too short: {time.size} sample(s)")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value)) and math.isfinite(threshold)):
        raise MeasureError("value not finite")

    # find sample pairs across the threshold
    below = value < threshold
    if rising:
        found = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = np.nonzero(~below[:-1] & below[1:])[0]

    # interpolate inside each pair
    start, stop = value[found], value[found + 1]
    fraction = (threshold - start) / (stop - start)
    return time[found] + fraction * (time[found + 1] - time[found])


def rising_edges(time, value, threshold):
    """Rising threshold-crossing times of a sampled signal."""
    return crossings(time, value, threshold, rising=True)


def edge_times(path, supply, index=0, threshold=None, shared_time=False, header=False):
    """Rising edge times of signal index in a wrdata file.

    The threshold defaults to half the supply.
    """
    if threshold is None:
        if supply is None or not supply > 0:
            raise MeasureError(f"supply {supply!r} gives no threshold")
        threshold = supply / 2
    time, value = trace(read_wrdata(path, header=header), index, shared_time)
    return rising_edges(time, value, threshold)


def frequency(edges, start, stop):
    """Frequency in Hz from the rising edges inside [start, stop].

    Two or more edges read (edges - 1) over the span from the first to the last.
    One edge has no span and reads 1 / (stop - start), the count over the window.
    No edge reads 0 Hz, as a stopped ring does.
    """
    edges = np.asarray(edges, dtype=float)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window {start!r} to {stop!r} is empty")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges not a finite list")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges not in increasing order")

    # select the window
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size == 0:
        return 0.0
    if inside.size == 1:
        return 1.0 / (stop - start)
    return (inside.size - 1) / (inside[-1] - inside[0])


def frequency_range(edges, start, stop):
    """Least and greatest cycle-by-cycle frequency in Hz inside [start, stop].

    Each cycle is the span between two successive rising edges inside the window. The
    open spans from start to the first edge and from the last edge to stop bound the
    least frequency too, so a ring that stops inside the window reads at most
    1 / (that span). A window with fewer than two edges holds no whole cycle: the ring
    has stalled, its least frequency reads 0 and its greatest what frequency() reads.
    """
    edges = np.asarray(edges, dtype=float)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window {start!r} to {stop!r} is empty")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges not a finite list")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges not in increasing order")

    # cycles inside the window
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        return 0.0, frequency(edges, start, stop)
    cycles = 1.0 / np.diff(inside)

    # open spans at both ends
    least = float(cycles.min())
    for span in (inside[0] - start, stop - inside[-1]):
        if span > 0:
            least = min(least, 1.0 / span)
    return least, float(cycles.max())


def window_average(time, value, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal, with the bounds interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal records of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("record not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window {start!r} to {stop!r} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"record {time[0]:.6g} to {time[-1]:.6g} s does not cover {start:.6g} to {stop:.6g} s")

    # samples inside, with both bounds
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))
