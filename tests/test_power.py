"""Routed logic power report tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, power  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "power"


def routed(change=None):
    text = (CASES / "routed.log").read_text()
    if change:
        old, new = change
        assert old in text
        text = text.replace(old, new)
    return text


def test_known_groups():
    # registers 27.81 + 20.55 uW; the clk tree's three buffers and two dummy loads
    # 26.01 + 15.03 + 14.78 + 5.42 + 5.42 uW; the gated counter clock 26.05 + 28.23 uW;
    # clk_cco 26.72 + 20.72 uW; one clock gate 1.21 uW; two hold buffers 2.86 + 5.79 uW
    report = power.load(CASES / "routed.log")
    assert report.total_w * 1e3 == pytest.approx(0.22661, abs=1e-5)
    found = {group.name: group for group in power.groups(report)}
    assert list(found) == ["registers", "clock tree of clk (from a port)",
                           "clock tree of counter.clk_cco (from a clock gate)",
                           "clock tree of clk_cco (from a port)", "clock gates", "other cells"]
    assert found["registers"].mw == pytest.approx(0.04837, abs=1e-5)
    clk = found["clock tree of clk (from a port)"]
    assert (clk.cells, clk.loads, clk.mw) == (5, 2, pytest.approx(0.06666, abs=1e-5))
    assert clk.refs == {"sg13g2_buf_8": 3, "sg13g2_buf_16": 2}
    assert found["clock tree of counter.clk_cco (from a clock gate)"].mw == pytest.approx(0.05428, abs=1e-5)
    assert found["clock tree of clk_cco (from a port)"].mw == pytest.approx(0.04744, abs=1e-5)
    assert found["clock gates"].mw == pytest.approx(0.00121, abs=1e-5)
    assert found["other cells"].mw == pytest.approx(0.00865, abs=1e-5)
    assert sum(group.mw for group in found.values()) == pytest.approx(report.total_w * 1e3)


def test_annotation_and_parasitics():
    report = power.read(routed())
    assert report.origins == {"vcd": 41, "unannotated": 0}
    assert report.unannotated == []
    loads, others = power.unwired_loads(report)
    assert loads == ["clkload0/X", "clkload1/X"] and others == []


def test_unannotated_pins_are_listed():
    text = routed(("unannotated     0\nUnannotated pins:\n", "unannotated     2\nUnannotated pins:\n _2951_/D\n clk_cco\n"))
    assert power.read(text).unannotated == ["_2951_/D", "clk_cco"]


def test_a_wire_missing_from_the_spef_is_no_dummy_load():
    text = routed(("Found 2 unannotated drivers.\n", "Found 3 unannotated drivers.\n _2951_/Q\n"))
    loads, others = power.unwired_loads(power.read(text))
    assert others == ["_2951_/Q"]


def test_missing_report():
    with pytest.raises(MeasureError):
        power.load(CASES / "absent.log")


@pytest.mark.parametrize("change", [
    ("design_power_w = 2.266091e-04", "design_power_w = 4.532182e-04"),    # cells add up to half
    ("design_power_w = 2.266091e-04", "design_power = 2.266091e-04"),
    ("design_power_w = 2.266091e-04", "design_power_w = nan"),
    ("cell hold399 sg13g2_dlygate4sd3_1 logic - - 5.789581e-06", "cell hold399 sg13g2_dlygate4sd3_1 5.789581e-06"),
    ("cell hold399 sg13g2_dlygate4sd3_1 logic - - 5.789581e-06", "cell hold399 sg13g2_dlygate4sd3_1 logic - - 5.78e-0x6"),
    ("cell hold399 sg13g2_dlygate4sd3_1 logic - -", "cell hold399 sg13g2_dlygate4sd3_1 logic clk port"),
    ("cell hold399", "cell hold395"),                                      # one cell twice
    ("unannotated     0\nUnannotated pins:\n", "unannotated     1\nUnannotated pins:\n"),
    ("Unannotated pins:\n", ""),
    ("Found 2 unannotated drivers.\n", "Found 3 unannotated drivers.\n"),
    ("Found 0 partially unannotated drivers.", "Found 4 partially unannotated drivers."),
    ("reading activity", "Warning 1652: net clknet_0_clk not found.\nreading activity"),
])
def test_garbled_report_raises(change):
    with pytest.raises(MeasureError):
        power.read(routed(change))


def test_empty_report_raises():
    with pytest.raises(MeasureError):
        power.read("")
