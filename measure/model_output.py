"""Readers of the real-number model's output."""

import math
import re

import numpy as np

from .errors import MeasureError

CONVERSION = re.compile(r"^conversion (\d+) (?:= (\S+)|failed: over ([01]) no_signal ([01]))\s*$", re.M)
PAIR_LINE = re.compile(r"^pair .*$", re.M)
PAIR = re.compile(r"^pair (\d+) (?:= (\S+) (\S+) f0 offset -?\d+ Hz|failed: f0 offset -?\d+ Hz calibration over "
                  r"([01]) no_signal ([01]) conversion over ([01]) no_signal ([01]))\s*$")


def read_times(path):
    """Times in seconds, one a line and increasing, as the model writes its edges."""
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        times = np.array([float(line) for line in lines])
    except ValueError as error:
        raise MeasureError(f"{path}: a line is not a time: {error}") from error
    if times.size < 2:
        raise MeasureError(f"{path}: fewer than two times")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{path}: a time is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path}: times not in increasing order")
    return times


def conversions(text, expected):
    """Results of 'conversion i = degrees' lines, numbered from 1 to expected, and the flagged.

    A conversion that ended with a flag prints 'conversion i failed: over o no_signal n'
    in its place; it gives no result. Returns (results, flagged), where flagged lists
    (i, over, no_signal) of each.
    """
    found = CONVERSION.findall(text)
    if len(found) != expected:
        raise MeasureError(f"{len(found)} conversion lines where {expected} were asked for")
    numbers = [int(number) for number, *_ in found]
    if numbers != list(range(1, expected + 1)):
        raise MeasureError("conversion lines are not numbered 1 to the count in order")
    values, flagged = [], []
    for number, value, over, no_signal in found:
        if value:
            try:
                values.append(float(value))
            except ValueError as error:
                raise MeasureError(f"conversion {number}: the result is not a number: {value!r}") from error
        else:
            flagged.append((int(number), int(over), int(no_signal)))
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a conversion result is not finite")
    return np.array(values), flagged


def calibration(text):
    """The calibration conversion's result, 'calibration = degrees'."""
    found = re.findall(r"^calibration = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} calibration results where one was expected")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasureError(f"the calibration result is not a number: {found[0]!r}") from error
    if not math.isfinite(value):
        raise MeasureError("the calibration result is not finite")
    return value


def pairs(text, expected):
    """Results of 'pair i = calibration conversion' lines, numbered 1 to expected, and the flagged.

    A pair whose calibration or conversion ended with a flag prints 'pair i failed: ...'
    with both conversions' over and no_signal; it gives no result. Returns (results,
    flagged): results an array of (calibration, conversion) rows in degrees, flagged the
    numbers of the flagged pairs.
    """
    lines = PAIR_LINE.findall(text)
    if len(lines) != expected:
        raise MeasureError(f"{len(lines)} pair lines where {expected} were asked for")
    readings, flagged = [], []
    for count, line in enumerate(lines, start=1):
        found = PAIR.match(line)
        if not found:
            raise MeasureError(f"unreadable pair line: {line!r}")
        number, calibration_value, conversion_value = found.group(1, 2, 3)
        if int(number) != count:
            raise MeasureError("pair lines are not numbered 1 to the count in order")
        if calibration_value is None:
            flagged.append(count)
            continue
        try:
            reading = (float(calibration_value), float(conversion_value))
        except ValueError as error:
            raise MeasureError(f"pair {number}: a result is not a number: {line!r}") from error
        if not all(math.isfinite(value) for value in reading):
            raise MeasureError(f"pair {number}: a result is not finite")
        readings.append(reading)
    return np.array(readings).reshape(-1, 2), flagged


def worst_error(values, target):
    """The largest distance of a value from target, and the value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or not math.isfinite(target):
        raise MeasureError("no finite values to compare")
    index = int(np.argmax(np.abs(values - target)))
    return float(abs(values[index] - target)), float(values[index])
