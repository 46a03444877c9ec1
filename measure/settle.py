"""Settling time."""

import math

import numpy as np

from .edges import rising_edges
from .errors import MeasureError


def settled_after(time, value, final, tolerance):
    """The last time value lies outside final +/- tolerance; its first sample if never.

    A record that ends outside the band has not settled, and raises.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional records of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("record not finite")
    if not (math.isfinite(final) and math.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"final {final!r} or tolerance {tolerance!r} unusable")
    outside = np.flatnonzero(np.abs(value - final) > tolerance)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == time.size - 1:
        raise MeasureError("record ends outside the band: not settled")
    return float(time[outside[-1] + 1])


def cycle_frequency(edges, cycles=1):
    """Frequency over each run of cycles between rising edges, at the run's last edge.

    Averaging over several cycles keeps the simulator's edge-time resolution, a few
    percent of a cycle at 500 MHz, out of a settling band of a few percent.
    """
    edges = np.asarray(edges, dtype=float)
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles {cycles!r} is not a whole number of at least 1")
    cycles = int(cycles)
    if edges.ndim != 1 or edges.size < cycles + 2:
        raise MeasureError(f"fewer than {cycles + 2} edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges not in increasing order")
    spans = edges[cycles:] - edges[:-cycles]
    return edges[cycles:], cycles / spans


def startup(clock_time, clock, bias_time, bias, supply, enable, final_window, frequency_tolerance,
            bias_tolerance, cycles=16):
    """Time after enable at which both the ring's frequency and the bias node have settled.

    Each settles when it stays within its tolerance of its mean over the record's last
    final_window (the frequency's tolerance is relative, on the frequency over each run of
    cycles). The later of the two counts.
    Returns (settling time after enable, ring settled at, bias settled at, final frequency).
    """
    clock_time = np.asarray(clock_time, dtype=float)
    bias_time = np.asarray(bias_time, dtype=float)
    bias = np.asarray(bias, dtype=float)
    if not (supply > 0 and final_window > 0):
        raise MeasureError(f"supply {supply!r} or window {final_window!r} unusable")
    stop = min(clock_time[-1], bias_time[-1])

    # ring frequency over runs of cycles
    rising = rising_edges(clock_time, clock, supply / 2)
    cycle_time, cycle = cycle_frequency(rising[rising > enable], cycles)
    late = cycle_time > stop - final_window
    if not np.any(late):
        raise MeasureError("no ring cycle in the final window")
    final = float(np.mean(cycle[late]))
    ring = settled_after(cycle_time, cycle, final, frequency_tolerance * final)

    # bias node
    after = bias_time > enable
    bias_final = float(np.mean(bias[bias_time > stop - final_window]))
    biased = settled_after(bias_time[after], bias[after], bias_final, bias_tolerance)
    return max(ring, biased) - enable, ring, biased, final
