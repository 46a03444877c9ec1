"""Readout benches on transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, trim  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

CLOCK_HZ = 75e6
DRIVE_HZ = CLOCK_HZ / 64
PERIOD = 1 / DRIVE_HZ
FAST_PERIOD = 2 / CLOCK_HZ
TARGET_HZ = 250e6
TRIM_STOP = 0.3e-6
TRIM_WINDOW = (0.1e-6, 0.3e-6)

# ngspice lines that void a run
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"unable to open|no such command|undefined parameter|"
                     r"could not find a valid modelname", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?=\s|$)", re.M)


class BenchError(RuntimeError):
    pass


def setting(name, default=None):
    """A SIGNOFF_ variable, or the default when the bench runs on its own."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value in (None, "", "none"):
        if default is None:
            raise BenchError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return value


def folder():
    path = Path(setting("dir"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def supply():
    return float(setting("vdd"))


def pulse(name, node, period, delay, high, vdd, edge=100e-12, impedance=200):
    """A logic pin: a square wave with real edges through a source impedance."""
    if period is None:
        level = vdd if high else 0
        return f"v{name} {node}_source 0 {level}\nr{name} {node}_source {node} {impedance}\n"
    width = period / 2 - edge
    return (f"v{name} {node}_source 0 pulse(0 {vdd} {delay:.6e} {edge:.3e} {edge:.3e} "
            f"{width:.6e} {period:.6e})\nr{name} {node}_source {node} {impedance}\n")


def code_pins(code, vdd):
    return "".join(f"vcode{bit} code{bit} 0 {vdd if (code >> bit) & 1 else 0}\n" for bit in range(6))


def readout(code, drive, cal, phase, amplitude, vdd, enable="dc"):
    """The readout around the three cells, the filter model and the logic pins.

    drive is "normal" (1.17 MHz) or "fast" (37.5 MHz, trim and calibration modes);
    cal is None (normal mode: current dumped) or the calibration phase in degrees.
    """
    lines = [f'.include "{ROOT}/benches/etf_model.spice"',
             f'.include "{stdcells()}"',
             f"vdd vdd 0 {vdd}"]
    if enable == "dc":
        lines.append(f"ven en 0 {vdd}")
    else:
        lines.append(enable)

    # logic pins
    if drive == "normal":
        lines.append(pulse("drive", "drive", PERIOD, 0, True, vdd))
    else:
        lines.append(pulse("drive", "drive", FAST_PERIOD, 0, True, vdd))
    if cal is None:
        lines.append(pulse("calp", "cal_p", None, 0, False, vdd))
        lines.append(pulse("caln", "cal_n", None, 0, False, vdd))
    else:
        delay = cal / 360 * PERIOD
        lines.append(pulse("calp", "cal_p", PERIOD, delay, True, vdd))
        lines.append(pulse("caln", "cal_n", PERIOD, delay + PERIOD / 2, True, vdd))
    lines.append(code_pins(code, vdd))

    # blocks
    lines += ["xcore vdd 0 en tpp tpn itrim ibias_dac ibias_cal clk_cco core",
              "xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5 itrim trim_dac",
              "xcal vdd 0 ibias_cal en cal_p cal_n tpp tpn tpcm cal_source",
              f"xetf drive tpp tpn tpcm etf phase={phase} amplitude={amplitude}"]

    # counter clock load: one buffer and its wire, the buffer on the logic's own supply
    lines += [f"vload vload 0 {vdd}",
              "xload clk_cco clk_load vload 0 sg13g2_buf_1",
              "xwire clk_cco 0 cparasitic c=10f"]
    return "\n".join(lines) + "\n"


def stdcells():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"standard cells not found: {path}")
    return path


def kick():
    """Start the ring from an unbalanced state, as noise would."""
    return ".ic v(xcore.ring1)=0.9 v(xcore.ring2)=0.7\n"


def deck(title, body, control):
    return (f"* {title}\n.include \"{setting('header')}\"\n.include \"{setting('netlist')}\"\n"
            f"{body}\n.control\n{control}\nquit\n.endc\n.end\n")


def run(name, text, minutes=30):
    """Run one deck in its own folder; return its printed figures and folder."""
    where = folder() / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(text)
    print(f"running {name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran over {minutes} minutes") from error
    log = result.stdout + result.stderr
    (where / "run.log").write_text(log)
    failure = FAILURE.search(log)
    if result.returncode != 0 or failure:
        found = failure.group(0) if failure else f"exit {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({found}); see {where / 'run.log'}")
    return {key: float(value) for key, value in VALUE.findall(log)}, where


def ring_frequency(code, phase, amplitude, vdd, name=None):
    """Free-running frequency at a trim code, in trim mode (fast drive, source off)."""
    body = readout(code, "fast", None, phase, amplitude, vdd) + kick() + ".save v(clk_cco)\n"
    control = f"tran 100p {TRIM_STOP:.3e}\nwrdata clk.txt v(clk_cco)"
    _, where = run(name or f"trim_{code:02d}", deck(f"trim code {code}", body, control))
    found = edges.edge_times(where / "clk.txt", vdd)
    return edges.frequency(found, *TRIM_WINDOW)


def trim_search(phase, amplitude, vdd):
    """The 7-step trim search; prints each step."""
    def measure(code):
        frequency = ring_frequency(code, phase, amplitude, vdd)
        print(f"trim step: code {code} reads {frequency / 1e6:.2f} MHz", flush=True)
        return frequency
    result = trim.search(measure, target_hz=TARGET_HZ)
    print(f"trim result: code {result.code} at {result.frequency / 1e6:.2f} MHz", flush=True)
    return result


def main(body):
    """Run a bench body; any failure exits non-zero with its reason."""
    try:
        body()
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
