"""Edge time tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, crossings, edge_times, frequency, frequency_range, read_wrdata, rising_edges, trace, window_average

CASES = Path(__file__).resolve().parent / "cases"


def square_wave(frequency_hz, duty, delay, stop, edge=20e-12, step=10e-12, supply=1.2):
    """A sampled trapezoidal clock whose rising 50 percent points are delay + k / frequency."""
    time = np.arange(0.0, stop, step)
    phase = np.mod((time - delay) * frequency_hz + edge * frequency_hz / 2, 1.0)
    high = duty * 1.0
    rise = edge * frequency_hz
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < high, 1.0,
                              np.where(phase < high + rise, 1.0 - (phase - high) / rise, 0.0)))
    return time, supply * value


def test_ngspice_pairs_read_rising_edges():
    edges = edge_times(CASES / "pulse_250mhz.txt", supply=1.2)
    expected = 1.05e-9 + 4e-9 * np.arange(3)
    print("clock rising edges (ns):", np.round(edges * 1e9, 4))
    assert edges.size == 3
    assert np.allclose(edges, expected, rtol=0, atol=1e-15)


def test_ngspice_second_signal_is_the_complement():
    edges = edge_times(CASES / "pulse_250mhz.txt", supply=1.2, index=1)
    expected = 2.25e-9 + 4e-9 * np.arange(3)
    print("complement rising edges (ns):", np.round(edges * 1e9, 4))
    assert np.allclose(edges, expected, rtol=0, atol=1e-15)


def test_ngspice_shared_time_with_names():
    edges = edge_times(CASES / "pulse_250mhz_named.txt", supply=1.2, index=1,
                       shared_time=True, header=True)
    print("complement rising edges, shared time (ns):", np.round(edges * 1e9, 4))
    assert np.allclose(edges, 2.25e-9 + 4e-9 * np.arange(3), rtol=0, atol=1e-15)


def test_names_line_without_header_raises():
    with pytest.raises(MeasureError, match="not numeric"):
        read_wrdata(CASES / "pulse_250mhz_named.txt")


def test_given_threshold_moves_the_crossing():
    edges = edge_times(CASES / "pulse_250mhz.txt", supply=1.2, threshold=0.3)
    print("rising edges at 0.3 V (ns):", np.round(edges * 1e9, 4))
    assert np.allclose(edges, 1.025e-9 + 4e-9 * np.arange(3), rtol=0, atol=1e-15)


def test_interpolation_on_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.2, 1.0, 0.0])
    assert rising_edges(time, value, 0.6) == pytest.approx([1.5])
    assert crossings(time, value, 0.6, rising=False) == pytest.approx([2.4])


def test_square_wave_frequency_within_a_thousandth():
    time, value = square_wave(250e6, 0.3, 3.3e-9, 0.4e-6)
    edges = rising_edges(time, value, 0.6)
    measured = frequency(edges, 0.0, 0.4e-6)
    print(f"250 MHz clock reads {measured / 1e6:.4f} MHz from {edges.size} edges")
    assert abs(measured / 250e6 - 1) < 1e-3
    assert np.allclose(edges[:3], 3.3e-9 + 4e-9 * np.arange(3), rtol=0, atol=1e-14)


def test_frequency_of_an_empty_window_is_zero():
    edges = np.array([1e-9, 5e-9, 9e-9])
    assert frequency(edges, 10e-9, 20e-9) == 0.0
    assert frequency(np.array([]), 0.0, 1e-6) == 0.0


def test_frequency_of_one_edge_counts_over_the_window():
    assert frequency(np.array([1e-9, 5e-9, 9e-9]), 4e-9, 8e-9) == pytest.approx(0.25e9)


def test_frequency_window_must_be_ordered():
    edges = np.array([1e-9, 5e-9])
    with pytest.raises(MeasureError):
        frequency(edges, 2e-9, 1e-9)
    with pytest.raises(MeasureError):
        frequency(edges, 2e-9, 2e-9)


def test_frequency_rejects_unordered_edges():
    with pytest.raises(MeasureError):
        frequency(np.array([5e-9, 1e-9]), 0.0, 1e-8)


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        edge_times(CASES / "no_such_record.txt", supply=1.2)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "no data"),
    ("garbled_text.txt", "not numeric"),
    ("garbled_columns.txt", "columns"),
    ("blank_line.txt", "blank line"),
    ("one_sample.txt", "too short"),
    ("not_finite.txt", "not finite"),
    ("time_backwards.txt", "backwards"),
])
def test_bad_record_raises(name, message):
    print("reading", name)
    with pytest.raises(MeasureError, match=message):
        edge_times(CASES / name, supply=1.2)


def test_signal_index_out_of_range_raises():
    data = read_wrdata(CASES / "pulse_250mhz.txt")
    with pytest.raises(MeasureError):
        trace(data, index=2)


def test_no_supply_and_no_threshold_raises():
    with pytest.raises(MeasureError):
        edge_times(CASES / "pulse_250mhz.txt", supply=None)


def chirp(low, high, stop=1e-6, step=10e-12, supply=1.2):
    """A clock swept linearly from low to high Hz over the record."""
    time = np.arange(0.0, stop, step)
    phase = low * time + (high - low) * time ** 2 / (2 * stop)
    return time, supply * (np.mod(phase, 1.0) < 0.5)


def test_range_of_a_swept_clock():
    time, value = chirp(100e6, 400e6)
    edges = rising_edges(time, value, 0.6)
    least, greatest = frequency_range(edges, 0.0, 1e-6)
    print(f"swept clock reads {least / 1e6:.1f} to {greatest / 1e6:.1f} MHz")
    assert least == pytest.approx(100e6, rel=0.03)
    assert greatest == pytest.approx(400e6, rel=0.03)


def test_range_of_a_swept_clock_both_ways():
    # the same sweep run downwards gives the same bounds
    up = frequency_range(rising_edges(*chirp(100e6, 400e6), 0.6), 0.0, 1e-6)
    time, value = chirp(400e6, 100e6)
    down = frequency_range(rising_edges(time, value, 0.6), 0.0, 1e-6)
    assert down[0] == pytest.approx(up[0], rel=0.03)
    assert down[1] == pytest.approx(up[1], rel=0.03)


def test_range_of_a_clock_that_stops():
    # a 250 MHz clock that stops at 60 ns reads at most 1 / 40 ns by the end of a 100 ns window
    edges = 2e-9 + 4e-9 * np.arange(15)
    least, greatest = frequency_range(edges, 0.0, 100e-9)
    assert greatest == pytest.approx(250e6)
    assert least == pytest.approx(1 / (100e-9 - edges[-1]))


def test_range_of_a_stalled_ring():
    # no whole cycle in the window reads a least frequency of zero
    assert frequency_range(np.array([]), 0.0, 10e-9) == (0.0, 0.0)
    least, greatest = frequency_range(np.array([5e-9]), 0.0, 10e-9)
    assert least == 0.0 and greatest == pytest.approx(1e8)


def test_range_needs_a_usable_window():
    with pytest.raises(MeasureError):
        frequency_range(np.array([5e-9, 6e-9]), 10e-9, 5e-9)
    with pytest.raises(MeasureError):
        frequency_range(np.array([6e-9, 5e-9]), 0.0, 10e-9)


def test_average_over_whole_periods_of_a_sine():
    time = np.linspace(0.0, 3e-6, 30001)
    value = 0.3 + 0.1 * np.sin(2 * np.pi * 1e6 * time)
    assert window_average(time, value, 0.25e-6, 2.25e-6) == pytest.approx(0.3, abs=1e-6)
    # half a period above the mean reads high
    assert window_average(time, value, 0.0, 0.5e-6) == pytest.approx(0.3 + 0.2 / np.pi, abs=1e-5)


def test_average_interpolates_its_bounds():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert window_average(time, value, 0.5, 1.5) == pytest.approx(0.75)


def test_average_outside_the_record_raises():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    with pytest.raises(MeasureError):
        window_average(time, value, 0.5, 2.5)
    with pytest.raises(MeasureError):
        window_average(time, np.array([0.0, np.nan, 0.0]), 0.5, 1.5)
    with pytest.raises(MeasureError):
        window_average(time, value, 1.5, 0.5)
