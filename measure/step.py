"""Delay, gain and free-running frequency of the readout from steps of its input.

The ring's cycle count is a line in time while its input holds a level. When the input
steps at t_s, the ring follows a lagged copy of the step, so long after it the count runs
on the line of the new frequency, but behind the line it would have followed had the
frequency jumped at t_s. For a chain of first-order lags the shortfall is the step in
frequency times the sum of the time constants, so the two lines, fitted before and after
the step, cross at t_s + tau: tau is the readout's group delay, which sets its phase delay
at the drive, atan(2 pi f tau) for one lag.

The gain is the slope of the lines' frequencies against the input levels.
"""

from collections import namedtuple
import math

import numpy as np

from .errors import MeasureError
from .phase import _check_edges

# edges a line needs: the fit must see several cycles of the ring
FEWEST_EDGES = 8

Line = namedtuple("Line", "frequency intercept edges")
Steps = namedtuple("Steps", "lines delays gain free_running")


def cycle_line(edges, start, stop):
    """Least-squares line through (edge time, cycle number) of the edges in [start, stop].

    Cycle numbers count from the record's first edge, so lines of different stretches of
    one record share their origin.
    """
    edges = _check_edges(edges)
    if not (math.isfinite(start) and math.isfinite(stop) and stop > start):
        raise MeasureError(f"window {start!r} to {stop!r} unusable")
    inside = np.flatnonzero((edges >= start) & (edges <= stop))
    if inside.size < FEWEST_EDGES:
        raise MeasureError(f"{inside.size} edges from {start:.6g} to {stop:.6g} s, "
                           f"a line needs {FEWEST_EDGES}")
    times = edges[inside]
    cycles = inside.astype(float)
    centre = times.mean()
    slope, offset = np.polyfit(times - centre, cycles, 1)
    return Line(float(slope), float(offset - slope * centre), int(inside.size))


def crossing(before, after):
    """Time at which two cycle lines cross."""
    difference = before.frequency - after.frequency
    if not abs(difference) > 1e-9 * max(abs(before.frequency), abs(after.frequency), 1.0):
        raise MeasureError("the lines have one frequency: the step moved nothing")
    return (after.intercept - before.intercept) / difference


def step_response(edges, bounds, levels, settle):
    """Lines, delays, gain and free-running frequency of a record of input steps.

    The input holds levels[k] from bounds[k] to bounds[k + 1] and steps at each inner
    bound. Each line is fitted from settle after its opening step (from the record's
    first bound for the first) to its closing bound. The delay of each step is where
    the lines on either side cross, less the step's time. The gain is the slope of a
    least-squares line of frequency against level (Hz per unit of level), and the
    free-running frequency that line's value at level 0.
    """
    edges = _check_edges(edges)
    bounds = [float(bound) for bound in bounds]
    levels = [float(level) for level in levels]
    if len(bounds) != len(levels) + 1 or len(levels) < 2:
        raise MeasureError(f"{len(bounds)} bounds for {len(levels)} levels: need one more bound than levels, "
                           "and two levels or more")
    if not all(math.isfinite(value) for value in bounds + levels + [settle]):
        raise MeasureError("bound, level or settling time not finite")
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise MeasureError("bounds not in increasing order")
    if not 0 <= settle:
        raise MeasureError(f"settling time {settle!r} below zero")
    if any(later == earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("two following levels are equal: no step between them")

    lines = []
    for index in range(len(levels)):
        start = bounds[index] + (settle if index > 0 else 0.0)
        lines.append(cycle_line(edges, start, bounds[index + 1]))
    delays = [crossing(before, after) - bounds[index + 1]
              for index, (before, after) in enumerate(zip(lines, lines[1:]))]

    frequencies = np.array([line.frequency for line in lines])
    gain, free_running = np.polyfit(np.array(levels), frequencies, 1)
    return Steps(lines, delays, float(gain), float(free_running))
