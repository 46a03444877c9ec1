"""Tests of the readers of the model's output."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.model_output import calibration, conversions, pairs, read_times, worst_error  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def test_times_read_in_seconds():
    assert np.allclose(read_times(CASES / "edges.txt"), [1e-9, 5e-9, 9e-9])


@pytest.mark.parametrize("name", ["edges_garbled.txt", "edges_backwards.txt", "missing.txt"])
def test_bad_times_fail(name):
    with pytest.raises(MeasureError):
        read_times(CASES / name)


def test_empty_times_fail():
    with pytest.raises(MeasureError):
        read_times(Path(__file__).resolve().parent / "cases" / "empty.txt")


def test_conversions_in_order():
    text = (CASES / "conversions.log").read_text()
    values, flagged = conversions(text, 3)
    assert list(values) == [44.1, 45.3, 44.7]
    assert flagged == []
    assert calibration(text) == 24.75


def test_conversion_count_must_match():
    text = (CASES / "conversions.log").read_text()
    with pytest.raises(MeasureError):
        conversions(text, 4)
    with pytest.raises(MeasureError):
        conversions(text, 2)


def test_flagged_conversion_is_listed_not_read():
    values, flagged = conversions((CASES / "conversions_flagged.log").read_text(), 3)
    assert list(values) == [44.1, 44.7]
    assert flagged == [(2, 1, 0)]


def test_garbled_conversion_line_fails():
    text = "conversion 1 = 44.0\nconversion 2 = 45.0.1\n"
    with pytest.raises(MeasureError):
        conversions(text, 2)
    with pytest.raises(MeasureError):
        conversions("conversion 1 = 44.0\nconversion 2 failed: over 2 no_signal 0\n", 2)


def test_conversions_out_of_order_fail():
    text = "conversion 2 = 45.0\nconversion 1 = 44.0\n"
    with pytest.raises(MeasureError):
        conversions(text, 2)


def test_garbled_calibration_fails():
    with pytest.raises(MeasureError):
        calibration("calibration = nan\n")
    with pytest.raises(MeasureError):
        calibration("no result here\n")
    with pytest.raises(MeasureError):
        calibration("calibration = 22.5\ncalibration = 23.0\n")


def test_pairs_read_with_the_flagged_listed():
    readings, flagged = pairs((CASES / "pairs.log").read_text(), 4)
    assert readings.tolist() == [[26.25, 35.3125], [26.5625, 33.625], [25.9375, 36.875]]
    assert flagged == [3]


def test_pair_count_must_match():
    text = (CASES / "pairs.log").read_text()
    for count in (3, 5):
        with pytest.raises(MeasureError):
            pairs(text, count)


@pytest.mark.parametrize("line", [
    "pair 1 = 26.25 35.3x f0 offset 0 Hz",
    "pair 1 = 26.25 f0 offset 0 Hz",
    "pair 1 = 26.25 nan f0 offset 0 Hz",
    "pair 1 failed: f0 offset 0 Hz calibration over 2 no_signal 0 conversion over 0 no_signal 0",
    "pair 2 = 26.25 35.0 f0 offset 0 Hz",
])
def test_garbled_pair_line_fails(line):
    with pytest.raises(MeasureError):
        pairs(line + "\n", 1)


def test_worst_error_either_side_and_order():
    # 33.625 is 1.375 below 35 and 36.875 is 1.875 above it: the larger wins in both orders
    assert worst_error([33.625, 36.875], 35.0) == (1.875, 36.875)
    assert worst_error([36.875, 33.625], 35.0) == (1.875, 36.875)
    assert worst_error([31.5, 36.0], 35.0) == (3.5, 31.5)
    assert worst_error([36.0, 31.5], 35.0) == (3.5, 31.5)
    with pytest.raises(MeasureError):
        worst_error([], 35.0)
    with pytest.raises(MeasureError):
        worst_error([35.0, float("nan")], 35.0)
