"""Probe name tests, on a schematic and an extracted netlist."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure import netlist  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "probe_schematic.spice").read_text()
EXTRACTED = (CASES / "probe_extracted.spice").read_text()


def test_inner_net_names():
    assert netlist.net(SCHEMATIC, "core", "xcore", "xgm/n2") == "xcore.xgm.n2"
    assert netlist.net(EXTRACTED, "core", "xcore", "xgm/n2") == "xcore.xgm_n2"
    assert netlist.net(SCHEMATIC, "core", "xcore", "ccol") == "xcore.ccol"
    assert netlist.net(EXTRACTED, "core", "xcore", "ccol") == "xcore.ccol"


def test_missing_net_fails():
    for text in (SCHEMATIC, EXTRACTED):
        with pytest.raises(MeasureError, match="not found"):
            netlist.net(text, "core", "xcore", "xgm/n3")
    # a port takes the name of the net above it
    with pytest.raises(MeasureError, match="port"):
        netlist.net(SCHEMATIC, "core", "xcore", "xgm/ccol")
    with pytest.raises(MeasureError, match="not in the netlist"):
        netlist.net(SCHEMATIC, "amp", "xamp", "n2")


def test_device_on_the_schematic():
    found = netlist.device(SCHEMATIC, "core", "xcore", "sg13_lv_nmos", "xgm/n2", "out", "vss")
    assert found.instances == ("xcore.xgm.xm5",)
    assert found.width == pytest.approx(27e-6)
    assert found.length == pytest.approx(0.5e-6)
    assert found.fingers == 3
    # m counts
    bias = netlist.device(SCHEMATIC, "core", "xcore", "sg13_lv_pmos", "xgm/pbias", "xgm/pbias", "vdd")
    assert bias.width == pytest.approx(8e-6)


def test_device_on_the_extracted_netlist():
    found = netlist.device(EXTRACTED, "core", "xcore", "sg13_lv_nmos", "xgm/n2", "out", "vss")
    assert found.instances == ("xcore.x14", "xcore.x15", "xcore.x16")
    assert found.width == pytest.approx(27e-6)
    assert found.fingers == 3
    # drain and source either way round, and an instance's m
    pair = netlist.device(EXTRACTED, "core", "xcore", "sg13_lv_pmos", "xgm/tail", "inn", "out")
    assert pair.width == pytest.approx(16e-6)
    assert pair.fingers == 4
    assert netlist.operating(found.instances[0], found.model, "vdss") == "@n.xcore.x14.nsg13_lv_nmos[vdss]"


def test_sizes_agree_between_netlists():
    for drain, gate, source in (("xgm/nd", "inp", "xgm/tail"), ("xgm/tail", "xgm/pbias", "vdd"),
                                ("ccol", "xgm/ncas", "xgm/n2"), ("out", "xgm/nd", "vss")):
        model = "sg13_lv_pmos" if source in ("vdd", "xgm/tail") else "sg13_lv_nmos"
        a = netlist.device(SCHEMATIC, "core", "xcore", model, drain, gate, source)
        b = netlist.device(EXTRACTED, "core", "xcore", model, drain, gate, source)
        assert (a.width, a.length, a.fingers) == pytest.approx((b.width, b.length, b.fingers))


def test_devices_of_two_sizes_largest_first():
    for text in (SCHEMATIC, EXTRACTED):
        diode, shunt = netlist.devices(text, "core", "xcore", "sg13_lv_nmos", "xgm/nd", "xgm/nd", "vss")
        assert diode.width == pytest.approx(18e-6)
        assert shunt.width == pytest.approx(4.8e-6)


def test_ambiguous_device_fails():
    for text in (SCHEMATIC, EXTRACTED):
        with pytest.raises(MeasureError, match="ambiguous"):
            netlist.device(text, "core", "xcore", "sg13_lv_nmos", "xgm/nd", "xgm/nd", "vss")


def test_missing_device_fails():
    for text in (SCHEMATIC, EXTRACTED):
        with pytest.raises(MeasureError, match="no sg13_lv_nmos"):
            netlist.device(text, "core", "xcore", "sg13_lv_nmos", "xgm/n2", "inp", "vss")
        with pytest.raises(MeasureError, match="no sg13_lv_pmos"):
            netlist.device(text, "core", "xcore", "sg13_lv_pmos", "xgm/n2", "out", "vss")


def test_garbled_netlist_fails():
    with pytest.raises(MeasureError, match="4 nets"):
        netlist.device((CASES / "merge_garbled.spice").read_text(), "core", "xcore",
                       "sg13_lv_pmos", "xgm/nd", "inp", "xgm/tail")
    with pytest.raises(MeasureError, match="not a number"):
        netlist.device(EXTRACTED.replace("w=9u", "w=9x", 1), "core", "xcore",
                       "sg13_lv_pmos", "xgm/nd", "inp", "xgm/tail")
    with pytest.raises(MeasureError):
        netlist.device(SCHEMATIC.replace(".ends stage", ""), "core", "xcore",
                       "sg13_lv_nmos", "xgm/n2", "out", "vss")
