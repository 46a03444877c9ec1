"""Filter model figures."""

import math

import numpy as np

from .errors import MeasureError
from .phase import _falling_zero

LAW_EXPONENT = 0.98
LAW_COLD = (233.15, 35.0)
LAW_HOT = (398.15, 60.0)

# the logic's count holds 5 clocks of 5.625 deg on either side of each F_DEM edge
LOGIC_HOLD_DEG = 5 * 5.625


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


def ideal_reading(phase, sections=3, harmonics=4000, hold=0.0):
    """Phase in degrees that a delay-free readout reads from the filter model.

    The model's chain of equal sections passes the heater's odd harmonics with their
    own lags. A count that holds for hold degrees on either side of each F_DEM edge
    weighs harmonic n by cos(n hold)/n^2 (1/n^2 for a plain up/down count, hold 0).
    That moves the zero of the count difference from phase + 90 deg: by 0.44 deg at 35
    and 1.27 deg at 60 for three sections and hold 0, and by 0.32 and 0.45 deg for the
    logic's three-level count, hold LOGIC_HOLD_DEG.
    """
    if not (math.isfinite(phase) and 0 < phase < 90 * sections):
        raise MeasureError(f"phase {phase!r} outside the chain's range")
    if not (math.isfinite(hold) and 0 <= hold < 90):
        raise MeasureError(f"hold {hold!r} outside 0 to 90 deg")
    lag = math.tan(math.radians(phase) / sections)
    order = np.arange(1, 2 * harmonics, 2)
    response = (1.0 / (1.0 + 1j * order * lag)) ** sections
    weight = np.abs(response) * np.cos(np.radians(order * hold)) / order ** 2
    shift = np.angle(response)

    def difference(angles):
        radians = np.radians(angles)[:, None]
        return np.sum(weight * np.cos(order * radians + shift), axis=1)

    return _falling_zero(difference) - 90.0
