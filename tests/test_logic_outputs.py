"""Tests of reading the logic's outputs from ngspice's digital nodes."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import logic  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def bits(raw):
    return [(raw >> index) & 1 for index in range(16)]


def test_known_phase():
    # 61.4375 degrees is 15728 = 0x3d70
    assert logic.phase_degrees(bits(0x3D70)) == pytest.approx(61.4375)


def test_bit_order_and_scale():
    # the LSB is 1/256 degree and comes first; a reversed order or a factor of 2 would differ
    assert logic.phase_degrees(bits(1)) == pytest.approx(1 / 256)
    assert logic.phase_degrees(bits(1 << 8)) == pytest.approx(1.0)
    assert logic.phase_degrees(list(reversed(bits(1 << 8)))) == pytest.approx(128 / 256)


def test_negative_phase():
    assert logic.phase_degrees(bits(0x10000 - 256)) == pytest.approx(-1.0)


@pytest.mark.parametrize("bad", [bits(5)[:15], bits(5) + [0]])
def test_wrong_width_raises(bad):
    with pytest.raises(MeasureError):
        logic.phase_degrees(bad)


@pytest.mark.parametrize("level", [None, 2, 0.5])
def test_unknown_bit_raises(level):
    bad = bits(5)
    bad[3] = level
    with pytest.raises(MeasureError):
        logic.phase_degrees(bad)


def test_event_table():
    names, rows = logic.event_table((CASES / "eprint_conversion.txt").read_text())
    assert names == ["d_done", "d_no_signal", "d_ph1", "d_ph0"]
    assert len(rows) == 5
    assert rows[0] == (0.0, (None, 0, 0, 0))
    assert rows[-1] == (pytest.approx(14.23e-6), (1, 1, 1, 0))


def test_states_and_rises():
    table = logic.event_table((CASES / "eprint_conversion.txt").read_text())
    assert logic.rises(table, "d_done") == [pytest.approx(7.372e-6), pytest.approx(14.23e-6)]
    assert logic.rises(table, "d_no_signal") == [pytest.approx(14.23e-6)]

    # states hold between events, in both directions of a change
    assert logic.states_at(table, 7.5e-6) == {"d_done": 1, "d_no_signal": 0, "d_ph1": 0, "d_ph0": 1}
    assert logic.states_at(table, 10e-6)["d_done"] == 0
    assert logic.states_at(table, 14.23e-6)["d_ph1"] == 1
    with pytest.raises(MeasureError):
        logic.states_at(table, -1e-9)
    with pytest.raises(MeasureError):
        logic.rises(table, "d_busy")


@pytest.mark.parametrize("name", ["empty.txt", "garbled_text.txt", "eprint_garbled_state.txt",
                                  "eprint_short_row.txt", "eprint_time_backwards.txt"])
def test_garbled_table_raises(name):
    with pytest.raises(MeasureError):
        logic.event_table((CASES / name).read_text())


def test_two_tables_raise():
    text = (CASES / "eprint_conversion.txt").read_text()
    with pytest.raises(MeasureError):
        logic.event_table(text + text)
