"""Frequency trim search."""

from collections import namedtuple
import math
import numbers

from .errors import MeasureError

TrimResult = namedtuple("TrimResult", "code frequency steps")


def search(measure, target_hz=250e6, bits=6):
    """Successive approximation of the trim code, then the nearer of two codes.

    measure(code) returns the ring frequency in Hz (0 for a stopped ring), higher codes
    giving higher frequency. From the MSB, each bit is set and kept when the frequency
    is at or below target_hz. That leaves code c with f(c) <= target < f(c + 1) as far
    as measured, and the code nearer to target wins, the lower one on a tie. The trials
    have measured both c and c + 1 except when every trial lay above target (c = 0),
    where a last measurement takes f(0). At the top code there is no c + 1, and the
    search ends with it after the bits' measurements. Returns the code, its frequency
    and the (code, frequency) steps in order, never more than bits + 1 of them.
    """
    if int(bits) != bits or bits < 1:
        raise MeasureError(f"bits {bits!r} is not a whole number of at least 1")
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise MeasureError(f"target {target_hz!r} Hz unusable")
    top = 2 ** int(bits) - 1
    steps = []
    measured = {}

    def take(code):
        frequency = measure(code)
        if isinstance(frequency, bool) or not isinstance(frequency, numbers.Real) \
                or not math.isfinite(frequency) or frequency < 0:
            raise MeasureError(f"code {code}: frequency {frequency!r} is not a finite number >= 0")
        frequency = float(frequency)
        steps.append((code, frequency))
        measured[code] = frequency
        return frequency

    # successive approximation from the MSB
    code = 0
    for bit in reversed(range(int(bits))):
        trial = code | (1 << bit)
        if take(trial) <= target_hz:
            code = trial

    # stop at the top code
    if code == top:
        return TrimResult(code, measured[code], steps)

    # measure a missing neighbour
    for neighbour in (code, code + 1):
        if neighbour not in measured:
            take(neighbour)

    # keep the nearer code
    below, above = measured[code], measured[code + 1]
    if abs(above - target_hz) < abs(below - target_hz):
        return TrimResult(code + 1, above, steps)
    return TrimResult(code, below, steps)
