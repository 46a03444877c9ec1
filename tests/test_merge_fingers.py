"""Finger merge tests."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

TEXT = (CASES / "probe_extracted.spice").read_text()


def instances():
    text, before, after, _ = merge_fingers.merge(TEXT)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    found = {words[0]: (words[1:6], dict(word.split("=") for word in words[6:])) for words in lines}
    return text, before, after, found


def test_fingers_merged():
    _, before, after, found = instances()
    assert (before, after) == (22, 9)
    nets, params = found["X0"]
    assert nets == ["xgm_tail", "inp", "xgm_nd", "vdd", "sg13_lv_pmos"]
    assert params["m"] == "4"
    assert (params["w"], params["l"]) == ("4u", "0.25u")
    # an instance with m=2 counts twice
    assert found["X4"][1]["m"] == "4"
    assert "X1" not in found and "X5" not in found


def test_swapped_drain_source_merged_with_its_junctions():
    _, _, _, found = instances()
    params = found["X0"][1]
    # X1's source is X0's drain: its as joins ad
    assert float(params["ad"]) == pytest.approx(0.76e-12)
    assert float(params["as"]) == pytest.approx(1.06e-12)
    assert float(params["ps"]) == pytest.approx(6.53e-6)
    assert found["X14"][1]["m"] == "3"
    assert float(found["X14"][1]["ad"]) == pytest.approx(3.06e-12)


def test_other_nets_or_sizes_kept_apart():
    _, _, _, found = instances()
    # diode 9u and shunt 4.8u; mirror output differs in its drain
    assert found["X9"][1]["m"] == "2"
    assert found["X11"][1]["m"] == "1"
    assert found["X12"][1]["m"] == "2"
    # tail and bias diode share gate and size but not the drain
    assert found["X7"][1]["m"] == "2" and found["X19"][1]["m"] == "2"


def test_everything_else_unchanged():
    text, *_ = instances()
    for line in TEXT.splitlines():
        if not line.startswith("X") or "sg13_lv" not in line:
            assert line in text.splitlines()
    assert text.splitlines()[1] == ".subckt core vdd vss inp inn out"


@pytest.mark.parametrize("case", ["merge_garbled.spice", "merge_garbled_size.spice", "empty.txt"])
def test_garbled_netlist_fails(case):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge((CASES / case).read_text())


def test_own_output_refused(tmp_path):
    out = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "probe_extracted.spice"), str(out)]) == 0
    assert merge_fingers.main([str(out), str(tmp_path / "again.spice")]) == 1


def test_shorted_dummy_left_out():
    # X23 has drain, gate, source and body on vss: no current, no capacitance between nets
    text, _, _, found = instances()
    _, _, _, left_out = merge_fingers.merge(TEXT)
    assert left_out == 1
    assert "X23" not in found
    assert "* left out, all four terminals on vss: X23 sg13_lv_nmos" in text


def test_device_with_one_terminal_elsewhere_kept():
    # a gate on another net, or a drain on another net, is a device that can conduct or load
    text = ("* core, extracted by Magic\n.subckt core vdd vss a\n"
            "X0 vss a vss vss sg13_lv_nmos w=1u l=0.13u\n"
            "X1 a vss vss vss sg13_lv_nmos w=1u l=0.13u\n"
            "X2 vdd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    merged, before, after, left_out = merge_fingers.merge(text)
    assert (before, after, left_out) == (3, 2, 1)
    names = [line.split()[0] for line in merged.splitlines() if line.startswith("X")]
    assert names == ["X0", "X1"]
