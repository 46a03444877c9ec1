"""Tests of the readers of the model's output."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.model_output import calibration, conversions, read_times  # noqa: E402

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
