"""Trim search tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, search
from measure.trim import MOST_STEPS

TARGET = 250e6


class Ring:
    """A frequency table that logs every code measured."""

    def __init__(self, table):
        self.table = list(table)
        self.log = []

    def __call__(self, code):
        self.log.append(code)
        return self.table[code]


def linear(start, step, changes=None):
    table = [start + step * code for code in range(64)]
    for code, value in (changes or {}).items():
        table[code] = value
    return table


def expected_code(table, target=TARGET):
    """Nearer of the two codes around target, from the whole table."""
    below = max([code for code in range(64) if table[code] <= target], default=0)
    if below == 63:
        return 63
    if abs(table[below + 1] - target) < abs(table[below] - target):
        return below + 1
    return below


def run(table):
    ring = Ring(table)
    result = search(ring, TARGET)
    print(f"code {result.code} at {result.frequency / 1e6:.3f} MHz after codes {ring.log}")
    assert [code for code, _ in result.steps] == ring.log
    assert len(ring.log) <= MOST_STEPS
    return result, ring


def test_starts_at_the_msb():
    result, ring = run(linear(200e6, 1.5e6))
    assert ring.log[:2] == [32, 48]
    assert result.code == 33
    assert result.frequency == pytest.approx(249.5e6)


def test_second_step_goes_down_when_high():
    _, ring = run(linear(230e6, 1.5e6))
    assert ring.log[:2] == [32, 16]


def test_lower_code_nearer():
    table = linear(200e6, 1.25e6, {40: 249e6, 41: 252e6})
    result, _ = run(table)
    assert result.code == 40


def test_upper_code_nearer():
    table = linear(200e6, 1.25e6, {39: 246e6, 40: 247e6, 41: 251e6})
    result, _ = run(table)
    assert result.code == 41


def test_tie_takes_the_lower_code():
    table = linear(200e6, 1.25e6, {39: 247e6, 40: 248e6, 41: 252e6})
    result, _ = run(table)
    assert result.code == 40


def test_every_trial_high_measures_code_zero_seventh():
    result, ring = run(linear(260e6, 1e6))
    assert len(ring.log) == 7 and ring.log[-1] == 0
    assert result.code == 0


def test_code_zero_below_and_code_one_nearer():
    result, ring = run(linear(251e6, 1e6, {0: 245e6}))
    assert ring.log[-1] == 0
    assert result.code == 1


def test_code_zero_below_and_nearer():
    result, ring = run(linear(252e6, 1e6, {0: 249e6}))
    assert result.code == 0


def test_top_code_stops_after_six():
    result, ring = run(linear(150e6, 1e6))
    assert len(ring.log) == 6
    assert result.code == 63


def test_stopped_ring_at_low_codes():
    table = [0.0] * 20 + [200e6 + 2.5e6 * code for code in range(44)]
    result, _ = run(table)
    assert result.code == expected_code(table)


def random_table(generator, step, start):
    """A rising table: steps drawn from step (low, high), the first code above start (low, high)."""
    return list(generator.uniform(*start) + np.cumsum(generator.uniform(*step, 64)))


def test_random_monotonic_tables_match_the_whole_table():
    generator = np.random.default_rng(7)
    for trial in range(300):
        table = random_table(generator, (0.2e6, 4e6), (100e6, 250e6))
        ring = Ring(table)
        result = search(ring, TARGET)
        assert result.code == expected_code(table), (trial, ring.log)
        assert result.frequency == table[result.code]
        assert len(ring.log) <= 7 and len(set(ring.log)) == len(ring.log)
    print("300 random tables agree with the whole-table choice")


def shifter_limit(table, limit):
    """Readings of a ring whose clk_cco stands still above limit, as a level shifter's."""
    return [0.0 if frequency > limit else frequency for frequency in table]


def test_fast_ring_reading_zero_at_the_msb_goes_down():
    table = linear(200e6, 10e6)
    result, ring = run(shifter_limit(table, 400e6))
    assert ring.log[:3] == [32, 0, 16]
    assert result.code == 5 and result.frequency == pytest.approx(250e6)
    assert len(ring.log) == 7


def test_fast_ring_reading_zero_after_a_running_code_is_above():
    # 32 reads 240 MHz, 48 stands still: 48 is above target, not a stopped ring
    table = linear(176e6, 2.3125e6)
    readings = shifter_limit(table, 270e6)
    result, ring = run(readings)
    assert ring.log[:2] == [32, 48] and readings[48] == 0
    assert 0 not in ring.log
    assert result.code == expected_code(table)


def test_stopped_ring_at_the_msb_goes_up():
    table = [0.0] * 41 + [240e6 + 2e6 * (code - 41) for code in range(41, 64)]
    result, ring = run(table)
    assert ring.log[:3] == [32, 0, 48]
    assert result.code == 46 and result.frequency == pytest.approx(250e6)


def test_stopped_ring_below_a_running_code_is_below():
    # 32 runs above target and 16 stands still: a slower code cannot be past the level
    # shifter, so 16 is a stopped ring, below target, and code 0 is never measured
    table = [0.0] * 20 + [150e6 + 10e6 * (code - 20) for code in range(20, 64)]
    result, ring = run(table)
    assert ring.log == [32, 16, 24, 28, 30, 31]
    assert result.code == 30 and result.frequency == pytest.approx(250e6)


def test_unreadable_upper_neighbour_never_wins():
    # 32 runs at 200 MHz, 33 is beyond the level shifter: 32 stays, though 0 Hz looks nearer than nothing
    table = linear(40e6, 5e6)
    result, ring = run(shifter_limit(table, 201e6))
    assert result.code == 32 and result.frequency == pytest.approx(200e6)


def test_zero_at_both_ends_is_taken_as_stopped():
    # a ring stopped at code 0 and too fast at 32 cannot be told apart; the search climbs and
    # ends at the top code reading 0, which the benches' rows then fail on
    table = [0.0] * 10 + [150e6 + 10e6 * (code - 10) for code in range(10, 64)]
    result, ring = run(shifter_limit(table, 350e6))
    assert ring.log[:2] == [32, 0]
    assert result.code == 63 and result.frequency == 0


def test_random_tables_with_a_level_shifter_limit():
    generator = np.random.default_rng(11)
    for trial in range(300):
        table = random_table(generator, (2e6, 20e6), (20e6, 240e6))
        expected = expected_code(table)
        if expected in (0, 63):
            continue
        # clk_cco stands still somewhere above the code past target
        limit = generator.uniform(table[expected + 1], table[expected + 1] + 400e6)
        ring = Ring(shifter_limit(table, limit))
        result = search(ring, TARGET)
        assert result.code == expected, (trial, ring.log)
        assert len(ring.log) <= MOST_STEPS and len(set(ring.log)) == len(ring.log)
    print("300 random tables with a level shifter limit agree with the whole-table choice")


@pytest.mark.parametrize("bad", [float("nan"), -1.0, float("inf"), None, "250e6"])
def test_bad_measurement_raises(bad):
    with pytest.raises(MeasureError):
        search(lambda code: bad, TARGET)


def test_bad_settings_raise():
    with pytest.raises(MeasureError):
        search(lambda code: 250e6, TARGET, bits=0)
    with pytest.raises(MeasureError):
        search(lambda code: 250e6, -1.0)


def test_three_bits():
    table = [100e6 * (code + 1) for code in range(8)]
    result = search(lambda code: table[code], 420e6, bits=3)
    assert result.code == 3 and len(result.steps) <= 4
