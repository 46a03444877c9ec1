"""Datasheet plot readers and script tests."""

import importlib.util
import shutil
import struct
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = CASES / "plots_run"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def run_with(tmp_path, files):
    """A run folder in tmp_path holding the given {relative path: text or case file}."""
    for name, content in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(content, Path):
            shutil.copy(content, path)
        else:
            path.write_text(content)
    return tmp_path


def text_chunks(path):
    data = path.read_bytes()
    chunks, index = {}, 8
    while index < len(data):
        length, kind = struct.unpack(">I4s", data[index:index + 8])
        if kind == b"tEXt":
            key, _, text = data[index + 8:index + 8 + length].partition(b"\0")
            chunks[key.decode()] = text.decode()
        index += 12 + length
    return chunks


# values.csv

def test_values_known():
    values = plots.read_values(RUN)
    assert plots.value(values, "phase_delay", "slow_hot phase=60") == pytest.approx(3.9)
    assert plots.value(values, "residual_phase", "fast_cold phase=60") == pytest.approx(0.12)
    assert values[("input_noise", "slow_hot temp=125")] == (pytest.approx(14.5), "nV/rtHz")
    delay = plots.corner_table(values, "phase_delay", " phase=35")
    assert list(delay) == plots.CORNERS
    assert delay["fast_cold"] == pytest.approx(2.9)


@pytest.mark.parametrize("case", ["plots_values_garbled.csv", "plots_values_short_row.csv",
                                  "empty.txt", "garbled_columns.txt"])
def test_values_broken_fail(tmp_path, case):
    run = run_with(tmp_path, {"spec/values.csv": CASES / case})
    with pytest.raises(plots.PlotError):
        plots.read_values(run)


def test_values_blank_line_fails(tmp_path):
    text = (RUN / "spec" / "values.csv").read_text().replace("\nresidual_phase,typical phase=35", "\n\nresidual_phase,typical phase=35")
    run = run_with(tmp_path, {"spec/values.csv": text})
    with pytest.raises(plots.PlotError, match="fields"):
        plots.read_values(run)


def test_values_missing_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values(tmp_path)


def test_missing_corner_fails():
    values = plots.read_values(RUN)
    with pytest.raises(plots.PlotError, match="slow_cold"):
        plots.corner_table(values, "trimmed_frequency")


def test_worst_corner_both_orders():
    assert plots.worst_corner({"slow_cold": 14.0, "slow_hot": 14.5}) == "slow_hot"
    assert plots.worst_corner({"slow_cold": 14.5, "slow_hot": 14.0}) == "slow_cold"
    assert plots.worst_corner({"slow_hot": 14.2, "slow_cold": 14.2}) == "slow_cold"
    assert plots.worst_corner({"typical": 0.2, "fast_hot": 0.1}, greatest=False) == "fast_hot"


# noise bench log

def test_noise_known():
    total, devices = plots.read_noise(RUN, "slow_hot")
    assert total == pytest.approx(14.5)
    assert devices[0] == ("n.xcore.x4.nsg13_lv_pmos", pytest.approx(8.0), pytest.approx(5.0))
    assert devices[-1][0] == "n.xdac.xsource5.nsg13_lv_pmos"
    assert len(devices) == 4


def test_noise_garbled_fails(tmp_path):
    run = run_with(tmp_path, {"spec/noise/typical_temp_125/command.log": CASES / "plots_noise_garbled.log"})
    with pytest.raises(plots.PlotError, match="unread"):
        plots.read_noise(run, "typical")


def test_noise_without_list_fails(tmp_path):
    run = run_with(tmp_path, {"spec/noise/typical_temp_125/command.log": "input_noise_nv = 13.2\n"})
    with pytest.raises(plots.PlotError, match="0 lists"):
        plots.read_noise(run, "typical")


def test_noise_labels():
    cells = plots.subcircuits("* pair\n\n.subckt stage vdd vss inp out\n* input pair\n* 96/0.25 in 24 fingers\n"
                              "xm1 out inp tail vdd sg13_lv_pmos w=96u l=0.25u ng=24\n"
                              "* tail\nxt tail bias vdd vdd sg13_lv_pmos w=8u l=2u\n.ends\n"
                              ".subckt core vdd vss inp out\nxgm vdd vss inp out stage\n.ends\n")
    known = plots.schematic_devices(cells, "core")
    key = plots.device_key("sg13_lv_pmos", "xgm_tail", "inp", "out", 4 * 24, 0.25)
    assert known[key] == "stage xm1, input pair"
    assert plots.noise_label("n.xcore.x4.nsg13_lv_pmos", {"x4": "stage xm1, input pair"}) == "stage xm1, input pair"
    assert plots.noise_label("n.xcore.x99.nsg13_lv_nmos", {}) == "core x99"


# trim search logs

def test_trim_known():
    steps, result = plots.read_trim(RUN / "spec" / "trim" / "slow_cold" / "command.log")
    assert steps == [(32, 0.0, 148.0), (48, 0.2, 548.0), (36, 0.3, 248.0)]
    assert result == (36, 248.0)


def test_trim_garbled_fails():
    with pytest.raises(plots.PlotError, match="unread"):
        plots.read_trim(CASES / "plots_trim_garbled.log")


def test_trim_without_result_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("trim step: code 32 from 0.000 us reads 348.71 MHz\n")
    with pytest.raises(plots.PlotError, match="no trim result"):
        plots.read_trim(path)


# model conversions

def model_run(tmp_path, first, second):
    return run_with(tmp_path, {
        "spec/model/slow_cold/command.log": f"resolution_c = {first}\n",
        "spec/model/slow_cold/conversions.txt": "40.1\n40.3\n40.2\n",
        "spec/model/fast_hot/command.log": f"resolution_c = {second}\n",
        "spec/model/fast_hot/conversions.txt": "50.1\n50.3\n"})


def test_conversions_worst_both_orders(tmp_path):
    folder, resolution, degrees = plots.read_conversions(model_run(tmp_path / "a", 0.45, 0.52))
    assert (folder, resolution, degrees) == ("fast_hot", 0.52, [50.1, 50.3])
    folder, resolution, degrees = plots.read_conversions(model_run(tmp_path / "b", 0.52, 0.45))
    assert (folder, resolution, degrees) == ("slow_cold", 0.52, [40.1, 40.3, 40.2])


def test_conversions_known():
    folder, resolution, degrees = plots.read_conversions(RUN)
    assert (folder, resolution, len(degrees)) == ("slow_hot", 0.52, 32)
    assert degrees[0] == pytest.approx(45.02)


def test_conversions_missing_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no model bench"):
        plots.read_conversions(tmp_path)
    run = run_with(tmp_path, {"spec/model/typical/command.log": "resolution_c = 0.4\n"})
    with pytest.raises(plots.PlotError, match="conversions.txt is missing"):
        plots.read_conversions(run)


def test_conversions_garbled_fail(tmp_path):
    run = run_with(tmp_path, {"spec/model/typical/command.log": "resolution_c = 0.4\n",
                              "spec/model/typical/conversions.txt": CASES / "plots_conversions_garbled.txt"})
    with pytest.raises(plots.PlotError, match="not a conversion"):
        plots.read_conversions(run)


# whole script

def test_script_draws_every_plot(tmp_path):
    pytest.importorskip("matplotlib")
    assert plots.main([str(RUN), "--commit", "abc1234", "--out", str(tmp_path)]) == 0
    for name in plots.PLOTS:
        path = tmp_path / f"{name}.png"
        chunks = text_chunks(path)
        print(f"{name}: {path.stat().st_size} bytes, {chunks['Comment']}")
        assert path.stat().st_size < 60_000
        assert chunks["Software"] == "doc/plots.py"
        assert f"from {RUN}, commit abc1234" in chunks["Comment"]


def test_script_fails_without_values(tmp_path):
    pytest.importorskip("matplotlib")
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "values.csv").unlink()
    out = tmp_path / "plots"
    assert plots.main([str(run), "--out", str(out)]) == 1
    assert not (out / "phase.png").exists()
    assert not (out / "headroom.png").exists()
    assert (out / "trim.png").exists()
