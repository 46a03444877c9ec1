"""Settling time tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import settle  # noqa: E402
from measure.errors import MeasureError  # noqa: E402


def exponential(tau, stop=10e-6, step=1e-9):
    time = np.arange(0, stop, step)
    return time, 1.0 - np.exp(-time / tau)


def test_known_exponential():
    # a first-order step enters a 1 % band at tau * ln(100)
    time, value = exponential(1e-6)
    found = settle.settled_after(time, value, 1.0, 0.01)
    assert found == pytest.approx(1e-6 * np.log(100), abs=2e-9)


def test_slower_settles_later_in_both_orders():
    fast = settle.settled_after(*exponential(0.5e-6), 1.0, 0.01)
    slow = settle.settled_after(*exponential(1e-6), 1.0, 0.01)
    assert slow == pytest.approx(2 * fast, rel=1e-3)
    assert max(fast, slow) == slow and max(slow, fast) == slow


def test_excursion_after_entry_counts():
    # a late glitch out of the band moves the settling time past it
    time, value = exponential(0.2e-6)
    value[5000] = 1.5
    found = settle.settled_after(time, value, 1.0, 0.01)
    assert found == pytest.approx(time[5001])


def test_never_outside_reads_first_sample():
    time = np.linspace(1e-6, 2e-6, 11)
    assert settle.settled_after(time, np.full(11, 1.0), 1.0, 0.01) == pytest.approx(1e-6)


@pytest.mark.parametrize("time, value, final, tolerance", [
    ([0.0], [1.0], 1.0, 0.1),
    ([0.0, 1.0], [1.0], 1.0, 0.1),
    ([0.0, 1.0], [1.0, float("nan")], 1.0, 0.1),
    ([0.0, 1.0], [1.0, 1.0], 1.0, 0.0),
    ([0.0, 1.0], [1.0, 1.0], float("nan"), 0.1),
])
def test_garbled_input_raises(time, value, final, tolerance):
    with pytest.raises(MeasureError):
        settle.settled_after(time, value, final, tolerance)


def test_unsettled_record_raises():
    time, value = exponential(10e-6)
    with pytest.raises(MeasureError):
        settle.settled_after(time, value, 1.0, 0.01)


def test_cycle_frequency_known_and_order():
    edges = np.arange(0, 21) * 4e-9
    time, frequency = settle.cycle_frequency(edges)
    assert np.allclose(frequency, 250e6)
    assert time[0] == pytest.approx(4e-9)

    # over four cycles: the same frequency, at the fourth edge
    time, frequency = settle.cycle_frequency(edges, 4)
    assert np.allclose(frequency, 250e6)
    assert time[0] == pytest.approx(16e-9)
    with pytest.raises(MeasureError):
        settle.cycle_frequency(edges, 0)
    with pytest.raises(MeasureError):
        settle.cycle_frequency(edges[::-1])
    with pytest.raises(MeasureError):
        settle.cycle_frequency(edges[:2])


def startup_record(ring_tau, bias_tau, enable=2e-6, stop=10e-6):
    """A ring whose frequency and a bias node that settle exponentially after enable."""
    step = 0.05e-9
    time = np.arange(0, stop, step)
    after = np.clip(time - enable, 0, None)
    frequency = 250e6 * (1 - 0.5 * np.exp(-after / ring_tau))
    cycles = np.cumsum(frequency) * step
    clock = 0.6 - 0.6 * np.cos(2 * np.pi * cycles)
    bias = 0.7 * (1 - np.exp(-after / bias_tau))
    return time, clock, time, bias


@pytest.mark.parametrize("ring_tau, bias_tau", [(0.3e-6, 0.1e-6), (0.1e-6, 0.3e-6)])
def test_startup_takes_the_later_in_both_orders(ring_tau, bias_tau):
    settled, ring, biased, final = settle.startup(*startup_record(ring_tau, bias_tau), 1.2, 2e-6,
                                                  2e-6, 0.02, 2e-3)
    # ring over 16 cycles (W = 64 ns): 0.5 exp(-t/tau) (tau/W) (exp(W/tau) - 1) < 0.02;
    # bias: 0.7 exp(-t/tau) < 2 mV at tau ln 350
    window = 16 / 250e6
    ring_expected = ring_tau * np.log(25 * ring_tau / window * np.expm1(window / ring_tau))
    bias_expected = bias_tau * np.log(350)
    assert ring - 2e-6 == pytest.approx(ring_expected, abs=5e-9)
    assert biased - 2e-6 == pytest.approx(bias_expected, abs=5e-9)
    assert settled == pytest.approx(max(ring_expected, bias_expected), abs=5e-9)
    assert final == pytest.approx(250e6, rel=1e-3)


def test_startup_without_ring_raises():
    time, _, _, bias = startup_record(0.1e-6, 0.1e-6)
    with pytest.raises(MeasureError):
        settle.startup(time, np.zeros_like(time), time, bias, 1.2, 2e-6, 2e-6, 0.02, 2e-3)
