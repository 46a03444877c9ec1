"""Input offset tests."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure import offset  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "offset_cells.spice").read_text()
KIT = offset.read_coefficients((CASES / "offset_mismatch.lib").read_text())


def test_spice_numbers_with_suffixes():
    assert offset.spice_number("0.25u") == pytest.approx(0.25e-6)
    assert offset.spice_number("1.2e-6") == pytest.approx(1.2e-6)
    assert offset.spice_number("2Meg") == pytest.approx(2e6)
    assert offset.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(MeasureError):
        offset.spice_number("1.2x")


def test_coefficients_in_si_units():
    # the kit divides by the root of the area in um2: 2.2 mV um is 2.2e-9 V m
    pmos = KIT["sg13_lv_pmos"]
    assert pmos.vt == pytest.approx(2.2e-9)
    assert pmos.beta == pytest.approx(3.3e-9)
    assert pmos.width == pytest.approx(4e-9)
    assert KIT["sg13_lv_nmos"].vt == pytest.approx(3.9e-9)


def test_missing_coefficients_raise():
    with pytest.raises(MeasureError, match="lack"):
        offset.read_coefficients((CASES / "offset_mismatch_partial.lib").read_text())
    with pytest.raises(MeasureError, match="no MOS"):
        offset.read_coefficients("* nothing here\n")


def test_device_sizes_through_the_hierarchy():
    pair = offset.read_device(CELLS, "xstage.xm2", "top")
    assert (pair.model, pair.w, pair.l, pair.ng, pair.m) == ("sg13_lv_pmos", pytest.approx(80e-6),
                                                            pytest.approx(0.25e-6), 20, 1)
    mirror = offset.read_device(CELLS, "xstage.xm4", "top")
    assert mirror.m == 2
    assert offset.read_device(CELLS, "xstage.xm4s", "top").w == pytest.approx(1.2e-6)


def test_missing_or_garbled_devices_raise():
    with pytest.raises(MeasureError, match="not found"):
        offset.read_device(CELLS, "xstage.xm9", "top")
    with pytest.raises(MeasureError, match="not in the netlist"):
        offset.read_device(CELLS, "xstage.xm1", "nowhere")
    with pytest.raises(MeasureError, match="not a number"):
        offset.read_device(CELLS, "xstage.xbad", "top")
    with pytest.raises(MeasureError, match="no w or l"):
        offset.read_device(CELLS, "xstage.xnosize", "top")
    with pytest.raises(MeasureError, match="not a kit MOS"):
        offset.read_device(CELLS, "xstage.xr", "top")


def test_pelgrom_sigma_of_the_pair_device():
    # 2.2 mV um over the root of 20 um2
    device = offset.read_device(CELLS, "xstage.xm1", "top")
    assert offset.vt_sigma(device, KIT["sg13_lv_pmos"]) == pytest.approx(2.2e-3 / math.sqrt(20))
    # m copies share one draw in the kit, but the area term takes m * W * L
    mirror = offset.read_device(CELLS, "xstage.xm4", "top")
    assert offset.vt_sigma(mirror, KIT["sg13_lv_nmos"]) == pytest.approx(3.9e-3 / math.sqrt(17.6))


def test_current_factor_sigma_adds_width_and_length():
    device = offset.read_device(CELLS, "xstage.xm3s", "top")
    expected = math.sqrt((0.005 / math.sqrt(1.2)) ** 2 + (4e-9 / 1.2e-6) ** 2 + (2e-9 / 1e-6) ** 2)
    assert offset.beta_sigma(device, KIT["sg13_lv_nmos"]) == pytest.approx(expected)


def ideal(vt, gm):
    """A part with threshold mismatch alone."""
    return offset.Part(vt, 0.0, gm, 1e-5)


def test_pair_alone_is_root_two_sigma():
    pair = (ideal(0.5e-3, 1e-3), ideal(0.5e-3, 1e-3))
    load = [ideal(0.0, 0.5e-3)]
    found = offset.input_offset(pair, load, load, 1.0)
    assert found.sigma == pytest.approx(math.sqrt(2) * 0.5e-3)
    assert found.mirror == 0


def test_mirror_refers_by_its_gm_over_the_pair_gm():
    # textbook: sqrt(2) * sigma_VT,mirror * gm_mirror / gm_pair
    pair = (ideal(0.0, 1e-3), ideal(0.0, 1e-3))
    found = offset.input_offset(pair, [ideal(1.3e-3, 0.5e-3)], [ideal(1.3e-3, 0.5e-3)], 1.0)
    assert found.sigma == pytest.approx(math.sqrt(2) * 1.3e-3 * 0.5)
    # doubling the mirror's gm doubles its part
    doubled = offset.input_offset(pair, [ideal(1.3e-3, 1e-3)], [ideal(1.3e-3, 1e-3)], 1.0)
    assert doubled.sigma == pytest.approx(2 * found.sigma)


def test_mirror_ratio_weighs_the_diode_side():
    # a ratio below one shrinks the diode side and the differential gain alike
    pair = (ideal(0.0, 1e-3), ideal(0.0, 1e-3))
    diode_only = offset.input_offset(pair, [ideal(1e-3, 1e-3)], [ideal(0.0, 1e-3)], 0.5)
    output_only = offset.input_offset(pair, [ideal(0.0, 1e-3)], [ideal(1e-3, 1e-3)], 0.5)
    assert diode_only.sigma == pytest.approx(0.5e-3 / 0.75)
    assert output_only.sigma == pytest.approx(1e-3 / 0.75)


def test_current_factor_term_uses_the_current():
    pair = (offset.Part(0.0, 0.01, 1e-3, 50e-6), offset.Part(0.0, 0.0, 1e-3, 50e-6))
    load = [ideal(0.0, 1e-3)]
    found = offset.input_offset(pair, load, load, 1.0)
    assert found.sigma == pytest.approx(50e-6 * 0.01 / 1e-3)


def test_bad_operating_point_raises():
    device = offset.read_device(CELLS, "xstage.xm1", "top")
    with pytest.raises(MeasureError):
        offset.part(device, KIT["sg13_lv_pmos"], float("nan"), 1e-5)
    with pytest.raises(MeasureError):
        offset.part(device, KIT["sg13_lv_pmos"], -1e-3, 1e-5)
    with pytest.raises(MeasureError):
        offset.input_offset((ideal(1e-3, 1e-3),), [ideal(0, 1e-3)], [ideal(0, 1e-3)], 1.0)
    with pytest.raises(MeasureError):
        offset.input_offset((ideal(1e-3, 1e-3), ideal(1e-3, 1e-3)), [ideal(0, 1e-3)], [ideal(0, 1e-3)], 0.0)
