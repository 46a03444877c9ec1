"""Logic outputs read from ngspice's digital nodes."""

import math
import re

from .errors import MeasureError

# an XSPICE state: level 0, 1 or U, then strength s, r, z or u
STATE = re.compile(r"^([01U])([srzu])$")


def event_table(text):
    """The table that ngspice's eprint prints: node names, and rows of time and states.

    Returns (names, rows), each row a time and a tuple of levels, 0, 1 or None for unknown.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "Time or Step"]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} event tables, not one")

    # node names, one a line up to a blank line
    index = starts[0] + 1
    names = []
    while index < len(lines) and lines[index].strip():
        names.append(lines[index].strip())
        index += 1
    if not names:
        raise MeasureError("event table without node names")

    # rows, after blank lines, up to the next blank line
    while index < len(lines) and not lines[index].strip():
        index += 1
    rows = []
    while index < len(lines) and lines[index].strip():
        fields = lines[index].split()
        if len(fields) != len(names) + 1:
            raise MeasureError(f"event row '{lines[index].strip()}' has {len(fields) - 1} states "
                               f"for {len(names)} nodes")
        try:
            time = float(fields[0])
        except ValueError as error:
            raise MeasureError(f"event row time '{fields[0]}' is no number") from error
        if not math.isfinite(time) or (rows and time < rows[-1][0]):
            raise MeasureError(f"event time {fields[0]} out of order")
        levels = []
        for field in fields[1:]:
            found = STATE.match(field)
            if not found:
                raise MeasureError(f"'{field}' is no digital state")
            levels.append(None if found.group(1) == "U" else int(found.group(1)))
        rows.append((time, tuple(levels)))
        index += 1
    if not rows:
        raise MeasureError("event table without rows")
    return names, rows


def states_at(table, time):
    """Each node's level at a time, as a dict; raises before the first row."""
    names, rows = table
    held = None
    for row_time, levels in rows:
        if row_time > time:
            break
        held = levels
    if held is None:
        raise MeasureError(f"no event at or before {time:.4e} s")
    return dict(zip(names, held))


def rises(table, name):
    """Times at which a node goes from 0 or unknown to 1."""
    names, rows = table
    if name not in names:
        raise MeasureError(f"node {name} is not in the event table")
    column = names.index(name)
    found = []
    previous = None
    for time, levels in rows:
        if levels[column] == 1 and previous != 1:
            found.append(time)
        previous = levels[column]
    return found


def phase_degrees(bits):
    """The phase output, two's complement degrees x 256, from its 16 bits, LSB first."""
    if len(bits) != 16:
        raise MeasureError(f"{len(bits)} phase bits, not 16")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"phase bits {bits} are not all 0 or 1")
    raw = sum(bit << index for index, bit in enumerate(bits))
    if raw >= 1 << 15:
        raw -= 1 << 16
    return raw / 256
