"""Tests of reading the logic's outputs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import logic  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

SUPPLY = 1.2


def levels(raw):
    return [SUPPLY * ((raw >> index) & 1) for index in range(16)]


def test_known_phase():
    # 61.4375 degrees is 15728 = 0x3d70
    assert logic.phase_degrees(levels(0x3D70), SUPPLY) == pytest.approx(61.4375)


def test_bit_order_and_scale():
    # the LSB is 1/256 degree and comes first; a reversed order or a factor of 2 would differ
    assert logic.phase_degrees(levels(1), SUPPLY) == pytest.approx(1 / 256)
    assert logic.phase_degrees(levels(1 << 8), SUPPLY) == pytest.approx(1.0)
    assert logic.phase_degrees(list(reversed(levels(1 << 8))), SUPPLY) == pytest.approx(128 / 256)


def test_negative_phase():
    assert logic.phase_degrees(levels(0x10000 - 256), SUPPLY) == pytest.approx(-1.0)


@pytest.mark.parametrize("bad", [levels(5)[:15], levels(5) + [0.0]])
def test_wrong_width_raises(bad):
    with pytest.raises(MeasureError):
        logic.phase_degrees(bad, SUPPLY)


@pytest.mark.parametrize("level", [0.6, float("nan"), None])
def test_undecided_level_raises(level):
    bad = levels(5)
    bad[3] = level
    with pytest.raises(MeasureError):
        logic.phase_degrees(bad, SUPPLY)


def test_levels_in_both_orders():
    assert logic.bit(1.1, SUPPLY) == 1 and logic.bit(0.1, SUPPLY) == 0
    assert [logic.bit(level, SUPPLY) for level in (0.1, 1.1)] == [0, 1]
