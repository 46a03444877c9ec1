"""Transistor-microsecond count tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import cost  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def quiet(text):
    pass


def test_known_count():
    # inverter: 2 us x (buffer 4 + inverter 2 + one M line) = 14
    # conversion: 1.5 us reached x 4 under d_cosim x 3 = 18, and its trim 1.05 us x 2 = 2.1
    totals = cost.count(CASES / "cost", ROOT, factor=3.0, report=quiet)
    assert totals["inverter"] == pytest.approx(14.0)
    assert totals["conversion"] == pytest.approx(20.1)
    assert totals["noise"] == 0


def test_cosim_factor_scales_only_cosim_runs():
    totals = cost.count(CASES / "cost", ROOT, factor=1.5, report=quiet)
    assert totals["conversion"] == pytest.approx(9.0 + 2.1)
    assert totals["inverter"] == pytest.approx(14.0)


def test_run_parts():
    deck = CASES / "cost/spec/conversion/typical_phase_35/conversion/run.sp"
    simulated, devices, cosim, total = cost.run_cost(deck, ROOT, factor=3.0)
    assert (simulated, devices, cosim) == (pytest.approx(1.5), 4, True)
    assert total == pytest.approx(18.0)


@pytest.mark.parametrize("text, value", [("100p", 1e-10), ("1.54e-05", 1.54e-5), ("7u", 7e-6),
                                         ("2meg", 2e6), ("3M", 3e-3), ("300ns", 3e-7)])
def test_numbers(text, value):
    assert cost.number(text) == pytest.approx(value)


def test_include_into_a_deleted_copy_is_read_from_the_project():
    # 2 us x the buffer's 4 devices, its cells found under the project by the end of the path
    totals = cost.count(CASES / "cost_moved", ROOT, report=quiet)
    assert totals["bench"] == pytest.approx(8.0)


@pytest.mark.parametrize("case", ["unclosed", "undefined", "missing_include", "missing_log", "no_stop",
                                  "moved_missing"])
def test_broken_run_raises(case):
    with pytest.raises(MeasureError):
        cost.count(CASES / "cost_broken" / case, ROOT, report=quiet)


def test_empty_folder_raises(tmp_path):
    with pytest.raises(MeasureError):
        cost.count(tmp_path, ROOT, report=quiet)
    with pytest.raises(MeasureError):
        cost.count(tmp_path / "absent", ROOT, report=quiet)


def test_command_line_fails_on_broken_run(capsys):
    assert cost.main([str(CASES / "cost_broken/undefined"), "--root", str(ROOT)]) == 1
    assert cost.main([str(CASES / "cost"), "--root", str(ROOT), "--cosim-factor", "3"]) == 0
    assert "total = 34" in capsys.readouterr().out


def test_latest_reached_in_both_orders(tmp_path):
    source = CASES / "cost/spec/conversion/typical_phase_35/trim"
    for order in (1, -1):
        where = tmp_path / f"order{order}/spec/trim/typical"
        where.mkdir(parents=True)
        deck = (source / "run.sp").read_text().replace('"../../../../cells.spice"', f'"{CASES / "cost/cells.spice"}"')
        (where / "run.sp").write_text(deck)
        log = (source / "run.log").read_text().splitlines()
        reached = [line for line in log if line.startswith("reached")]
        others = [line for line in log if not line.startswith("reached")]
        (where / "run.log").write_text("\n".join(others + reached[::order]) + "\n")
        simulated, devices, cosim, total = cost.run_cost(where / "run.sp", ROOT)
        assert simulated == pytest.approx(1.05) and total == pytest.approx(2.1)
