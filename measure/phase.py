"""Demodulated phase.

The drive's rising edge at t_ref is 0 deg and a drive period is T. In each period the
counter counts ring cycles up while F_DEM is high, from theta to theta + 180 deg, and down
for the rest of the period. A ring whose frequency is f0 + df * sin(2 pi (t - t_ref) / T - phi),
driven by a signal that crosses zero rising phi after the drive's rising edge, makes the up
count less the down count fall through zero at theta = phi + 90 deg, where the loop settles.
The reading is theta - 90 deg, so that ring reads phi.
"""

from collections import namedtuple
import math
import numbers

import numpy as np

from .errors import MeasureError

GRID_STEP_DEG = 0.5

Delays = namedtuple("Delays", "delay calibration_delay residual")


def _check_edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("fewer than two edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("edge time not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges not in increasing order")
    return edges


def _check_window(edges, period, reference, periods):
    if not (math.isfinite(period) and period > 0 and math.isfinite(reference)):
        raise MeasureError(f"period {period!r} or reference {reference!r} unusable")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods {periods!r} is not a whole number of at least 1")
    periods = int(periods)

    # cover every period
    stop = reference + periods * period
    if edges[0] > reference or edges[-1] < stop:
        raise MeasureError(
            f"record too short: edges span {edges[0]:.6g} to {edges[-1]:.6g} s, "
            f"{periods} periods need {reference:.6g} to {stop:.6g} s")

    # need two edges every half period
    bounds = reference + 0.5 * period * np.arange(2 * periods + 1)
    counts = np.diff(np.searchsorted(edges, bounds, side="left"))
    if counts.min() < 2:
        half = int(np.argmin(counts))
        raise MeasureError(f"fewer than two edges in half period {half}: {counts.min()}")
    return periods


def _falling_zero(function, step=GRID_STEP_DEG):
    """The one angle in [0, 360) where a periodic function falls through zero."""
    grid = np.arange(0.0, 360.0, step)
    values = function(grid)
    following = np.roll(values, -1)
    falling = np.nonzero((values > 0) & (following <= 0))[0]
    if falling.size == 0:
        raise MeasureError("count difference never falls through zero: no signal")
    if falling.size > 1:
        where = ", ".join(f"{grid[index]:.1f}" for index in falling[:6])
        raise MeasureError(f"count difference falls through zero {falling.size} times "
                           f"(near {where} deg): no clear signal")

    # bisect the bracket
    low = grid[falling[0]]
    high = low + step
    for _ in range(60):
        middle = 0.5 * (low + high)
        if function(np.array([middle]))[0] > 0:
            low = middle
        else:
            high = middle
    return math.fmod(0.5 * (low + high), 360.0)


def count_difference(edges, period, reference, periods, theta):
    """Up count less down count in ring cycles, summed over drive periods.

    Counts are fractional, from the ring's cumulative phase taken piecewise linear
    through the edges. theta (degrees) may be a number or an array. Each period runs
    from reference + m * period, and an up half past the period's end wraps to its start,
    as the counter does between two samples.
    """
    edges = _check_edges(edges)
    periods = _check_window(edges, period, reference, periods)
    scalar = np.ndim(theta) == 0
    theta = np.mod(np.atleast_1d(np.asarray(theta, dtype=float)), 360.0)
    cycles = np.arange(edges.size, dtype=float)

    def phase(time):
        return np.interp(time, edges, cycles)

    # period bounds
    starts = reference + period * np.arange(periods)
    at_start = phase(starts)[:, None]
    at_end = phase(starts + period)[:, None]

    # up half of each period
    opening = starts[:, None] + theta[None, :] / 360.0 * period
    closing = opening + 0.5 * period
    inside = phase(closing) - phase(opening)
    wrapped = at_end - phase(opening) + phase(closing - period) - at_start
    up = np.where(theta[None, :] < 180.0, inside, wrapped)

    difference = np.sum(2.0 * up - (at_end - at_start), axis=0)
    return difference[0] if scalar else difference


def demodulated_phase(edges, period, reference, periods, drive_phase=0.0):
    """Phase in degrees that the counter reads from clk_cco's rising edges.

    It is theta - 90, theta in [0, 360) being where count_difference falls through
    zero. drive_phase is the drive's own phase at reference (180 at its falling edge):
    it is added back, so the reading stays against the drive's rising edge, within
    [-90, 270). Fewer than two edges in a half period, a record that does not cover the
    periods, or a difference with no single falling zero raises MeasureError.
    """
    edges = _check_edges(edges)
    periods = _check_window(edges, period, reference, periods)
    if not math.isfinite(drive_phase):
        raise MeasureError(f"drive phase {drive_phase!r} unusable")
    theta = _falling_zero(lambda angles: count_difference(edges, period, reference, periods, angles))
    return math.fmod(math.fmod(theta + drive_phase, 360.0) + 360.0, 360.0) - 90.0


def readout_delays(reading, true_phase, calibration_reading, calibration_phase=22.5):
    """Readout delays with the filter and with the calibration source, and the residual.

    Each delay is the reading less the true phase, and the residual is the filter's
    delay less the calibration delay, the error left after calibration. For the filter
    model, take as true phase what an ideal readout reads, etf.ideal_reading(phase).
    """
    figures = (reading, true_phase, calibration_reading, calibration_phase)
    if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in figures):
        raise MeasureError(f"phase not a finite number: {figures!r}")
    delay = reading - true_phase
    calibration_delay = calibration_reading - calibration_phase
    return Delays(delay, calibration_delay, delay - calibration_delay)
