"""Step-response tests: delay, gain and free-running frequency from ring edges."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.step import crossing, cycle_line, step_response, Line  # noqa: E402

FREE_RUNNING = 250e6
GAIN = 150e9          # Hz per volt, 150 MHz/mV
TAU = 10e-9
BOUNDS = [0.0, 150e-9, 300e-9, 450e-9, 600e-9]
LEVELS = [0.0, 0.3e-3, -0.3e-3, 0.0]
SETTLE = 70e-9


def lagged_ring(bounds, levels, tau, gain=GAIN, free_running=FREE_RUNNING):
    """Edges of a ring at f0 + gain * y, y a first-order lag (tau) of a stepped input.

    Exact: y relaxes to each level within its segment, and its integral is closed-form.
    """
    def cycles(time):
        time = np.asarray(time, dtype=float)
        total = np.zeros_like(time)
        y = levels[0]
        done = 0.0
        for index, level in enumerate(levels):
            start, stop = bounds[index], bounds[index + 1]
            span = np.clip(time - start, 0.0, stop - start)
            total += level * span + (y - level) * tau * (1 - np.exp(-span / tau))
            y = level + (y - level) * math.exp(-(stop - start) / tau)
        return free_running * time + gain * total

    targets = np.arange(0, math.floor(cycles(np.array([bounds[-1]]))[0]) + 1)
    time = targets / free_running
    for _ in range(30):
        rate = (cycles(time + 1e-13) - cycles(time - 1e-13)) / 2e-13
        time = time - (cycles(time) - targets) / rate
    return time[time <= bounds[-1]]


def test_known_lag_read_within_one_percent():
    edges = lagged_ring(BOUNDS, LEVELS, TAU)
    found = step_response(edges, BOUNDS, LEVELS, SETTLE)
    for delay in found.delays:
        assert delay == pytest.approx(TAU, rel=0.01)
    assert found.gain == pytest.approx(GAIN, rel=1e-3)
    assert found.free_running == pytest.approx(FREE_RUNNING, rel=1e-4)


def test_half_the_lag_reads_half():
    # a factor of 2 in the time constant shows as a factor of 2 in the delay
    short = step_response(lagged_ring(BOUNDS, LEVELS, TAU / 2), BOUNDS, LEVELS, SETTLE)
    long = step_response(lagged_ring(BOUNDS, LEVELS, TAU), BOUNDS, LEVELS, SETTLE)
    for first, second in zip(short.delays, long.delays):
        assert second / first == pytest.approx(2.0, rel=0.02)


def test_falling_gain_reads_negative():
    # a ring that slows with its input has a negative gain, and its delays stay positive
    edges = lagged_ring(BOUNDS, LEVELS, TAU, gain=-GAIN)
    found = step_response(edges, BOUNDS, LEVELS, SETTLE)
    assert found.gain == pytest.approx(-GAIN, rel=1e-3)
    assert all(delay == pytest.approx(TAU, rel=0.01) for delay in found.delays)


def test_levels_swapped_swap_the_gain_sign():
    # the same record read with its levels in the wrong order gives the opposite gain
    edges = lagged_ring(BOUNDS, LEVELS, TAU)
    found = step_response(edges, BOUNDS, [0.0, -0.3e-3, 0.3e-3, 0.0], SETTLE)
    assert found.gain == pytest.approx(-GAIN, rel=1e-3)


def test_crossing_of_known_lines():
    # cycles = 250e6 t before, 300e6 t - 0.5 after: they cross at 10 ns
    before = Line(250e6, 0.0, 10)
    after = Line(300e6, -0.5, 10)
    assert crossing(before, after) == pytest.approx(10e-9)
    assert crossing(after, before) == pytest.approx(10e-9)


def test_cycle_line_counts_from_the_first_edge():
    edges = np.arange(0, 200) / FREE_RUNNING
    line = cycle_line(edges, 100 / FREE_RUNNING, 150 / FREE_RUNNING)
    assert line.frequency == pytest.approx(FREE_RUNNING)
    assert line.intercept == pytest.approx(0.0, abs=1e-6)


def test_no_step_fails():
    edges = np.arange(0, 200) / FREE_RUNNING
    with pytest.raises(MeasureError):
        crossing(cycle_line(edges, 0, 100e-9), cycle_line(edges, 200e-9, 700e-9))


def test_equal_levels_fail():
    edges = lagged_ring(BOUNDS, LEVELS, TAU)
    with pytest.raises(MeasureError):
        step_response(edges, BOUNDS, [0.0, 0.0, -0.3e-3, 0.0], SETTLE)


def test_too_few_edges_fail():
    edges = lagged_ring(BOUNDS, LEVELS, TAU)
    with pytest.raises(MeasureError):
        step_response(edges[:40], BOUNDS, LEVELS, SETTLE)


def test_empty_and_garbled_edges_fail():
    with pytest.raises(MeasureError):
        step_response([], BOUNDS, LEVELS, SETTLE)
    edges = lagged_ring(BOUNDS, LEVELS, TAU)
    garbled = edges.copy()
    garbled[50] = garbled[49]
    with pytest.raises(MeasureError):
        step_response(garbled, BOUNDS, LEVELS, SETTLE)
    with pytest.raises(MeasureError):
        step_response(np.where(np.arange(edges.size) == 7, np.nan, edges), BOUNDS, LEVELS, SETTLE)


def test_bounds_and_levels_must_agree():
    edges = lagged_ring(BOUNDS, LEVELS, TAU)
    with pytest.raises(MeasureError):
        step_response(edges, BOUNDS[:-1], LEVELS, SETTLE)
    with pytest.raises(MeasureError):
        step_response(edges, list(reversed(BOUNDS)), LEVELS, SETTLE)
