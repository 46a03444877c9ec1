"""Demodulated phase tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import (LOGIC_HOLD_DEG, MeasureError, count_difference, demodulated_phase, ideal_reading, law_phase,
                     law_slope, readout_delays)

PERIOD = 1 / 1.171875e6
REFERENCE = 37e-9
FREE_RUNNING = 250e6
DEVIATION = 100e6


def edges_of(cycles, rate, start, stop):
    """Times at which the cumulative ring phase passes whole cycles, by Newton steps."""
    targets = np.arange(math.ceil(cycles(start)), math.floor(cycles(stop)) + 1)
    time = start + (targets - cycles(start)) / FREE_RUNNING
    for _ in range(10):
        time = time - (cycles(time) - targets) / rate(time)
    return time


def sine_ring(phase, periods=2, free_running=FREE_RUNNING, deviation=DEVIATION):
    """Ring at f0 + df * sin(2 pi (t - t_ref) / T - phase)."""
    omega = 2 * np.pi / PERIOD
    lag = np.radians(phase)

    def cycles(time):
        return free_running * time - deviation / omega * np.cos(omega * (time - REFERENCE) - lag)

    def rate(time):
        return free_running + deviation * np.sin(omega * (time - REFERENCE) - lag)

    return edges_of(cycles, rate, 0.0, REFERENCE + (periods + 0.3) * PERIOD)


def filter_ring(phase, sections=3, harmonics=300, periods=2):
    """Ring driven by the filter model's chain response to the square heater."""
    omega = 2 * np.pi / PERIOD
    order = np.arange(1, 2 * harmonics, 2)
    response = (1 / (1 + 1j * order * math.tan(math.radians(phase) / sections))) ** sections
    weight = DEVIATION * np.abs(response) / order / abs(response[0])
    shift = np.angle(response)

    def cycles(time):
        angle = omega * (np.atleast_1d(time)[:, None] - REFERENCE)
        swing = np.sum(-weight / (order * omega) * np.cos(order * angle + shift), axis=1)
        return FREE_RUNNING * np.atleast_1d(time) + swing

    def rate(time):
        angle = omega * (np.atleast_1d(time)[:, None] - REFERENCE)
        return FREE_RUNNING + np.sum(weight * np.sin(order * angle + shift), axis=1)

    start, stop = 0.0, REFERENCE + (periods + 0.3) * PERIOD
    targets = np.arange(math.ceil(cycles(start)[0]), math.floor(cycles(stop)[0]) + 1)
    time = start + (targets - cycles(start)[0]) / FREE_RUNNING
    for _ in range(10):
        time = time - (cycles(time) - targets) / rate(time)
    return time


def square_ring(phase, periods=2):
    """Ring switched between f0 + df and f0 - df, high from phase to phase + 180 deg."""
    stop = REFERENCE + (periods + 0.3) * PERIOD
    switches = [0.0]
    for cycle in range(periods + 2):
        for offset in (phase, phase + 180.0):
            switch = REFERENCE + (cycle + offset / 360.0) * PERIOD
            if 0.0 < switch < stop:
                switches.append(switch)
    switches.append(stop)
    switches = np.array(sorted(switches))

    # cumulative phase at each switch
    high = np.mod((switches[:-1] - REFERENCE) / PERIOD * 360.0 - phase + 1e-9, 360.0) < 180.0
    rate = np.where(high, FREE_RUNNING + DEVIATION, FREE_RUNNING - DEVIATION)
    cycles = np.concatenate([[0.0], np.cumsum(rate * np.diff(switches))])
    targets = np.arange(1, math.floor(cycles[-1]) + 1)
    return np.interp(targets, cycles, switches)


@pytest.mark.parametrize("phase", [20.0, 35.0, 60.0, 80.0])
def test_sine_ring_reads_its_phase(phase):
    reading = demodulated_phase(sine_ring(phase), PERIOD, REFERENCE, 2)
    print(f"ring at {phase} deg reads {reading:.5f} deg")
    assert abs(reading - phase) < 0.05


@pytest.mark.parametrize("share", [0.25, 0.5])
def test_reading_from_inside_the_period(share):
    # a reference a share of a period late reads 360 * share low, unless told the drive's phase
    edges = sine_ring(35.0, periods=3)
    reference = REFERENCE + share * PERIOD
    told = demodulated_phase(edges, PERIOD, reference, 2, drive_phase=360 * share)
    untold = demodulated_phase(edges, PERIOD, reference, 2)
    print(f"from {share} of a period: {told:.5f} deg told, {untold:.5f} deg untold")
    assert abs(told - 35.0) < 0.05
    assert abs(untold - ((35.0 - 360 * share + 90) % 360 - 90)) < 0.05


def test_drive_phase_keeps_the_range():
    # 150 deg read from the falling edge comes back as 150, not -210 or 510
    edges = sine_ring(150.0, periods=3)
    reading = demodulated_phase(edges, PERIOD, REFERENCE + PERIOD / 2, 2, drive_phase=180.0)
    assert abs(reading - 150.0) < 0.05
    with pytest.raises(MeasureError):
        demodulated_phase(edges, PERIOD, REFERENCE, 2, drive_phase=float("nan"))


def test_up_half_wrapping_past_the_period():
    reading = demodulated_phase(sine_ring(150.0), PERIOD, REFERENCE, 2)
    print(f"ring at 150 deg reads {reading:.5f} deg")
    assert abs(reading - 150.0) < 0.05


def test_lead_reads_below_zero():
    reading = demodulated_phase(sine_ring(-30.0), PERIOD, REFERENCE, 2)
    print(f"ring at -30 deg reads {reading:.5f} deg")
    assert abs(reading + 30.0) < 0.05


def test_square_modulation_reads_calibration_phase():
    reading = demodulated_phase(square_ring(22.5), PERIOD, REFERENCE, 2)
    print(f"square modulation at 22.5 deg reads {reading:.5f} deg")
    assert abs(reading - 22.5) < 0.05


@pytest.mark.parametrize("phase", [35.0, 60.0])
def test_filter_chain_reads_ideal_reading(phase):
    expected = ideal_reading(phase)
    reading = demodulated_phase(filter_ring(phase), PERIOD, REFERENCE, 2)
    print(f"filter at {phase} deg reads {reading:.4f}, ideal reading {expected:.4f} deg")
    assert abs(reading - expected) < 0.01
    assert expected - phase > 0.3


def test_count_difference_gain():
    edges = sine_ring(35.0)
    theta = 125.0
    difference = count_difference(edges, PERIOD, REFERENCE, 2, [theta - 1.0, theta, theta + 1.0])
    gain = (difference[0] - difference[2]) / 2.0 / 2
    expected = DEVIATION * PERIOD / 90.0
    print(f"gain {gain:.4f} count/deg a period, expected {expected:.4f}; D at balance {difference[1]:.2e}")
    assert abs(gain / expected - 1) < 0.01
    assert abs(difference[1]) < 0.01


def test_one_period_needs_no_more_data():
    edges = sine_ring(60.0, periods=1)
    edges = edges[edges <= REFERENCE + PERIOD + 5e-9]
    assert abs(demodulated_phase(edges, PERIOD, REFERENCE, 1) - 60.0) < 0.05


def test_record_too_short_raises():
    edges = sine_ring(35.0, periods=2)
    with pytest.raises(MeasureError, match="too short"):
        demodulated_phase(edges, PERIOD, REFERENCE, 3)
    with pytest.raises(MeasureError, match="too short"):
        demodulated_phase(edges[edges > REFERENCE + 1e-9], PERIOD, REFERENCE, 1)


def test_slow_ring_raises():
    edges = REFERENCE - 1e-9 + np.arange(0, 12) * PERIOD / 3.5
    with pytest.raises(MeasureError, match="fewer than two edges"):
        demodulated_phase(edges, PERIOD, REFERENCE, 2)


def test_unmodulated_ring_raises():
    edges = np.arange(0.0, REFERENCE + 2.5 * PERIOD, 1 / FREE_RUNNING)
    with pytest.raises(MeasureError):
        demodulated_phase(edges, PERIOD, REFERENCE, 2)


@pytest.mark.parametrize("periods", [0, 1.5, -1])
def test_bad_period_count_raises(periods):
    with pytest.raises(MeasureError):
        demodulated_phase(sine_ring(35.0), PERIOD, REFERENCE, periods)


def test_bad_edges_raise():
    with pytest.raises(MeasureError):
        demodulated_phase(sine_ring(35.0)[::-1], PERIOD, REFERENCE, 2)
    with pytest.raises(MeasureError):
        demodulated_phase(np.array([1e-9]), PERIOD, REFERENCE, 1)
    with pytest.raises(MeasureError):
        demodulated_phase(sine_ring(35.0), -PERIOD, REFERENCE, 1)


def test_delays_and_residual_in_both_orders():
    later = readout_delays(37.0, 35.0, 24.2, 22.5)
    print("filter delay above calibration delay:", later)
    assert later.delay == pytest.approx(2.0)
    assert later.calibration_delay == pytest.approx(1.7)
    assert later.residual == pytest.approx(0.3)
    earlier = readout_delays(36.7, 35.0, 24.5)
    print("filter delay below calibration delay:", earlier)
    assert earlier.residual == pytest.approx(-0.3)


def test_delays_reject_missing_readings():
    with pytest.raises(MeasureError):
        readout_delays(float("nan"), 35.0, 24.0)
    with pytest.raises(MeasureError):
        readout_delays(None, 35.0, 24.0)


def test_temperature_law():
    print("law phase at -40, 25, 125 C:", [round(law_phase(t), 4) for t in (-40, 25, 125)])
    assert law_phase(-40) == pytest.approx(35.0, abs=1e-9)
    assert law_phase(125) == pytest.approx(60.0, abs=1e-9)
    assert law_phase(25) == pytest.approx(44.8807, abs=1e-4)
    with pytest.raises(MeasureError):
        law_phase(-300)


def test_ideal_reading_known_answers():
    assert ideal_reading(35.0, sections=3) == pytest.approx(35.4446, abs=1e-3)
    assert ideal_reading(60.0, sections=3) == pytest.approx(61.2698, abs=1e-3)
    with pytest.raises(MeasureError):
        ideal_reading(0.0)


def chain_output(phase, samples):
    """The third section's periodic output over one drive period, marched exactly."""
    tau = math.tan(math.radians(phase) / 3) / (2 * math.pi / PERIOD)
    step = PERIOD / samples / tau
    decay = math.exp(-step)
    x = np.zeros(3)
    out = np.empty(samples)
    for _ in range(12):
        for index in range(samples):
            heat = 1.0 if index < samples // 2 else 0.0
            d1, d2, d3 = x - heat
            x = heat + np.array([d1, d2 + d1 * step, d3 + d2 * step + 0.5 * d1 * step ** 2]) * decay
            out[index] = x[2]
    return out - out.mean()


def time_domain_reading(phase, hold, samples=7680):
    """Zero of the three-level count of the chain's output, summed in time."""
    # each step's output by the trapezoid of its two ends, at its midpoint
    ends = chain_output(phase, samples)
    output = 0.5 * (ends + np.roll(ends, 1))
    angle = (np.arange(samples) + 0.5) * 360.0 / samples

    def difference(theta):
        offset = np.mod(angle - theta, 360.0)
        weight = np.where((offset >= hold) & (offset < 180.0 - hold), 1.0,
                          np.where((offset >= 180.0 + hold) & (offset < 360.0 - hold), -1.0, 0.0))
        return float(np.sum(output * weight))

    grid = np.arange(phase + 45.0, phase + 135.0, 0.25)
    values = np.array([difference(theta) for theta in grid])
    index = int(np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0][0])
    fraction = values[index] / (values[index] - values[index + 1])
    return grid[index] + 0.25 * fraction - 90.0


@pytest.mark.parametrize("phase", [35.0, 60.0])
@pytest.mark.parametrize("hold", [0.0, LOGIC_HOLD_DEG])
def test_ideal_reading_matches_time_domain_count(phase, hold):
    expected = time_domain_reading(phase, hold)
    reading = ideal_reading(phase, hold=hold)
    print(f"{phase} deg, hold {hold} deg: {reading:.4f}, time domain {expected:.4f}")
    assert abs(reading - expected) < 0.02


def test_ideal_reading_three_level_count():
    # the logic's hold, 5 clocks: 0.32 and 0.45 deg above the fundamental's phase
    assert LOGIC_HOLD_DEG == pytest.approx(28.125)
    assert ideal_reading(35.0, hold=LOGIC_HOLD_DEG) == pytest.approx(35.3186, abs=1e-3)
    assert ideal_reading(60.0, hold=LOGIC_HOLD_DEG) == pytest.approx(60.4493, abs=1e-3)
    for hold in (-1.0, 90.0, float("nan")):
        with pytest.raises(MeasureError):
            ideal_reading(45.0, hold=hold)


def test_law_slope_is_the_local_derivative():
    # 0.151 deg/K at 125 C (the resolution budget's slope), and the law's own difference quotient
    assert law_slope(125) == pytest.approx(0.1508, abs=2e-4)
    for temperature in (-40, 25, 125):
        quotient = (law_phase(temperature + 0.01) - law_phase(temperature - 0.01)) / 0.02
        assert law_slope(temperature) == pytest.approx(quotient, rel=1e-6)
    # steeper when cold, since the exponent is below 1
    assert law_slope(-40) > law_slope(125)


def test_law_slope_below_absolute_zero_fails():
    with pytest.raises(MeasureError):
        law_slope(-300)
