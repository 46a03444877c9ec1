"""Logic outputs read from the analog side."""

import math

from .errors import MeasureError


def bit(level, supply):
    """A logic level as 0 or 1; a level between a third and two thirds of the supply raises."""
    if not (isinstance(level, (int, float)) and math.isfinite(level) and supply > 0):
        raise MeasureError(f"level {level!r} or supply {supply!r} unusable")
    if level > 2 * supply / 3:
        return 1
    if level < supply / 3:
        return 0
    raise MeasureError(f"level {level:.3f} V is neither low nor high at {supply} V")


def phase_degrees(levels, supply):
    """The phase output, two's complement degrees x 256, from its bit levels, LSB first."""
    if len(levels) != 16:
        raise MeasureError(f"{len(levels)} phase bits, not 16")
    raw = sum(bit(level, supply) << index for index, level in enumerate(levels))
    if raw >= 1 << 15:
        raw -= 1 << 16
    return raw / 256
