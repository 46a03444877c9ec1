"""Filter model figures."""

import math

import numpy as np

from .errors import MeasureError
from .phase import _falling_zero

LAW_EXPONENT = 0.98
LAW_COLD = (233.15, 35.0)
LAW_HOT = (398.15, 60.0)


def law_phase(temperature):
    """Filter phase in degrees at a temperature in C, a + b * T^0.98 with T in kelvin.

    The law passes through 35 deg at -40 C and 60 deg at 125 C, as in the filter model.
    """
    kelvin = temperature + 273.15
    if not kelvin > 0:
        raise MeasureError(f"temperature {temperature!r} C is below absolute zero")
    (cold, cold_phase), (hot, hot_phase) = LAW_COLD, LAW_HOT
    slope = (hot_phase - cold_phase) / (hot ** LAW_EXPONENT - cold ** LAW_EXPONENT)
    return cold_phase + slope * (kelvin ** LAW_EXPONENT - cold ** LAW_EXPONENT)


def law_slope(temperature):
    """Slope of the temperature law in degrees per kelvin at a temperature in C."""
    kelvin = temperature + 273.15
    if not kelvin > 0:
        raise MeasureError(f"temperature {temperature!r} C is below absolute zero")
    (cold, cold_phase), (hot, hot_phase) = LAW_COLD, LAW_HOT
    slope = (hot_phase - cold_phase) / (hot ** LAW_EXPONENT - cold ** LAW_EXPONENT)
    return slope * LAW_EXPONENT * kelvin ** (LAW_EXPONENT - 1)


def ideal_reading(phase, sections=3, harmonics=4000):
    """Phase in degrees that a delay-free readout reads from the filter model.

    The model's chain of equal sections passes the heater's odd harmonics with their
    own lags, and the square-wave demodulation weighs harmonic n by 1/n^2. That moves
    the zero of the count difference from phase + 90 deg (by 0.44 deg at 35 and 1.27
    deg at 60 for three sections).
    """
    if not (math.isfinite(phase) and 0 < phase < 90 * sections):
        raise MeasureError(f"phase {phase!r} outside the chain's range")
    lag = math.tan(math.radians(phase) / sections)
    order = np.arange(1, 2 * harmonics, 2)
    response = (1.0 / (1.0 + 1j * order * lag)) ** sections
    weight = np.abs(response) / order ** 2
    shift = np.angle(response)

    def difference(angles):
        radians = np.radians(angles)[:, None]
        return np.sum(weight * np.cos(order * radians + shift), axis=1)

    return _falling_zero(difference) - 90.0
