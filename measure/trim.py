"""Frequency trim search."""

from collections import namedtuple
import math
import numbers

from .errors import MeasureError

TrimResult = namedtuple("TrimResult", "code frequency steps")

# measurements of a 6-bit search at most: the bits, code 0 once for a reading of 0, and
# the nearer code's neighbour
MOST_STEPS = 8


def search(measure, target_hz=250e6, bits=6):
    """Successive approximation of the trim code, then the nearer of two codes.

    measure(code) returns the frequency that TRIM reads in Hz, higher codes giving a
    faster ring. From the MSB, each bit is set and kept when the reading is at or below
    target_hz. That leaves code c with f(c) <= target < f(c + 1) as far as measured, and
    the code nearer to target wins, the lower one on a tie. The trials have measured both
    c and c + 1 except when every trial lay above target (c = 0), where a last measurement
    takes f(0). At the top code there is no c + 1, and the search ends with it after the
    bits' measurements.

    TRIM reads 0 both for a stopped ring and for one faster than the level shifter
    follows, where clk_cco stands still. A higher code never slows the ring, so a 0 at a
    code above one that read more than 0 is a fast ring, above target, and a 0 at a code
    below one that read more than 0 is a stopped ring, below target. When a trial reads 0
    and no other code has run, code 0 is measured once: if it runs, the 0 was a fast ring;
    if it reads 0 too, the ring is taken as stopped. A fast ring's 0 never wins the
    nearer-code choice.

    Returns the code, its reading and the (code, frequency) steps in order, never more
    than bits + 2 of them.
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

    def too_fast(code):
        """A reading of 0 at code that a lower, running code shows to be a fast ring."""
        if measured[code] > 0:
            return False
        if any(measured[other] > 0 for other in measured if other > code):
            return False
        if code > 0 and 0 not in measured and not any(measured[other] > 0 for other in measured):
            take(0)
        return any(measured[other] > 0 for other in measured if other < code)

    def above(code):
        return measured[code] > target_hz or too_fast(code)

    # successive approximation from the MSB
    code = 0
    for bit in reversed(range(int(bits))):
        trial = code | (1 << bit)
        take(trial)
        if not above(trial):
            code = trial

    # stop at the top code
    if code == top:
        return TrimResult(code, measured[code], steps)

    # measure a missing neighbour
    for neighbour in (code, code + 1):
        if neighbour not in measured:
            take(neighbour)

    # keep the nearer code; an unreadable fast ring is never nearer
    below, above_reading = measured[code], measured[code + 1]
    if not too_fast(code + 1) and abs(above_reading - target_hz) < abs(below - target_hz):
        return TrimResult(code + 1, above_reading, steps)
    return TrimResult(code, below, steps)
