"""Readout benches on transistors."""

import ctypes
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import edges, netlist, trim  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

CLOCK_HZ = 75e6
DRIVE_HZ = CLOCK_HZ / 64
PERIOD = 1 / DRIVE_HZ
FAST_PERIOD = 2 / CLOCK_HZ
TARGET_HZ = 250e6
STEP = 100e-12
EDGE = 100e-12

# trim steps in one run
# After a code step of up to 26 codes the ring is within 1 % of its new frequency in
# 50 to 60 ns at slow_cold and fast_hot, so each 0.1 us step reads its last 40 ns, ten
# cycles at 250 MHz. A slow tail of about 0.1 % a code of step, with a time constant near
# 100 ns, remains at slow_cold: under 1 % after the 16-code step, a fifth of a code.
# The first step holds the ring's start from its kick, 6 % high at 80 ns and 1.3 % at
# 200 ns after it at slow_cold, and reads from 0.15 to 0.2 us, about 2 % high: a first
# reading that close to the target can move the result by one code.
TRIM_STEP = 0.1e-6
TRIM_SETTLE = 0.06e-6
TRIM_FIRST = 0.2e-6
TRIM_START = 0.15e-6

# ngspice lines that void a run
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"unable to open|no such command|undefined parameter|"
                     r"could not find a valid modelname", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?=\s|$)", re.M)


class BenchError(RuntimeError):
    pass


def setting(name, default=None, prefix="SIGNOFF_"):
    """A SIGNOFF_ variable, or the default when the bench runs on its own."""
    value = os.environ.get(f"{prefix}{name.upper()}")
    if value in (None, "", "none"):
        if default is None:
            raise BenchError(f"{prefix}{name.upper()} is not set")
        return default
    return value


def folder():
    path = Path(setting("dir"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def supply():
    return float(setting("vdd"))


def pulse(name, node, period, delay, high, vdd, edge=100e-12, impedance=200):
    """A logic pin: a square wave with real edges through a source impedance.

    With a period, high says the pin is low before delay and rises there; otherwise it is
    high before delay and falls there, the complement of the same wave.
    """
    if period is None:
        level = vdd if high else 0
        return f"v{name} {node}_source 0 {level}\nr{name} {node}_source {node} {impedance}\n"
    width = period / 2 - edge
    first, second = (0, vdd) if high else (vdd, 0)
    return (f"v{name} {node}_source 0 pulse({first} {second} {delay:.6e} {edge:.3e} {edge:.3e} "
            f"{width:.6e} {period:.6e})\nr{name} {node}_source {node} {impedance}\n")


def bit_level(code, bit, vdd):
    return vdd if (code >> bit) & 1 else 0.0


def code_levels(code, vdd):
    """{pin: level} of the trim code pins and their complements, in pin order."""
    levels = {}
    for bit in range(6):
        levels[f"code{bit}"] = bit_level(code, bit, vdd)
        levels[f"code{bit}_n"] = vdd - bit_level(code, bit, vdd)
    return levels


def code_pins(code, vdd, impedance=200):
    """Trim code pins and their complements from the logic, held, each through a source impedance.

    Each is a pulse source whose one edge lies past any run, so that a trim search can
    move its edge to the time of a code step with alter.
    """
    return "".join(f"v{name} {name}_source 0 pulse({level} {level} 1 {EDGE:.3e} {EDGE:.3e} 1 2)\n"
                   f"r{name} {name}_source {name} {impedance}\n"
                   for name, level in code_levels(code, vdd).items())


def code_step(old, new, vdd, time):
    """alter commands that step the code pins and their complements from old to new with edges at time."""
    before, after = code_levels(old, vdd), code_levels(new, vdd)
    return [f"alter @v{name}[pulse] = [ {before[name]} {after[name]} {time:.6e} {EDGE:.3e} {EDGE:.3e} 1 2 ]"
            for name in before if before[name] != after[name]]


def readout(code, drive, cal, phase, amplitude, vdd, enable="dc", offset=None):
    """The readout around the three cells, the filter model and the logic pins.

    drive is "normal" (1.17 MHz) or "fast" (37.5 MHz, trim and calibration modes);
    cal is None (normal mode: current dumped, cal_dump high) or the calibration phase in
    degrees (cal_p and cal_n switched, cal_dump low).
    offset, in volts, puts a source voffset in series with the filter's tpp end, a
    stimulus that stands for the gm stage's input offset; as text it is that source's
    value, such as a pulse that a bench steps with alter.
    """
    lines = [f'.include "{ROOT}/benches/etf_model.spice"',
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
        lines.append(pulse("caldump", "cal_dump", None, 0, True, vdd))
    else:
        delay = cal / 360 * PERIOD
        lines.append(pulse("calp", "cal_p", PERIOD, delay, True, vdd))
        lines.append(pulse("caln", "cal_n", PERIOD, delay, False, vdd))
        lines.append(pulse("caldump", "cal_dump", None, 0, False, vdd))
    lines.append(code_pins(code, vdd))

    # blocks
    lines += ["xcore vdd 0 en tpp tpn itrim ibias_dac ibias_cal clk_cco core",
              "xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5",
              "+ code0_n code1_n code2_n code3_n code4_n code5_n itrim trim_dac",
              "xcal vdd 0 ibias_cal en cal_p cal_n cal_dump tpp tpn tpcm cal_source"]
    if offset is None:
        lines.append(f"xetf drive tpp tpn tpcm etf phase={phase} amplitude={amplitude}")
    else:
        lines += [f"xetf drive tpp_filter tpn tpcm etf phase={phase} amplitude={amplitude}",
                  f"voffset tpp tpp_filter {offset}" if isinstance(offset, str) else
                  f"voffset tpp tpp_filter dc {offset:.6e}"]

    # counter clock load: one buffer's input, 2.3 fF in the kit's typical Liberty
    # (sg13g2_buf_1, pin A), and its wire
    lines += ["xload clk_cco 0 cparasitic c=2.3f",
              "xwire clk_cco 0 cparasitic c=10f"]
    return "\n".join(lines) + "\n"


def cells_text():
    path = Path(setting("netlist"))
    if not path.is_file():
        raise BenchError(f"the cells' netlist is missing: {path}")
    return path.read_text()


def core_net(path):
    """Probe name of a net inside the core (xgm/n2), on its schematic or extraction."""
    return netlist.net(cells_text(), "core", "xcore", path)


def core_device(model, drain, gate, source):
    """Instances of one core device, found by model and schematic nets."""
    return netlist.device(cells_text(), "core", "xcore", model, drain, gate, source)


def core_devices(model, drain, gate, source):
    """Core devices of one model and nets, one for each finger size, largest first."""
    return netlist.devices(cells_text(), "core", "xcore", model, drain, gate, source)


def kick():
    """Start the ring from an unbalanced state, as noise would."""
    return f".ic v({core_net('ring1')})=0.9 v({core_net('ring2')})=0.7\n"


def deck(title, body, control):
    """A deck on the corner's header and cells; control None leaves out .control, for a session."""
    text = f"* {title}\n.include \"{setting('header')}\"\n.include \"{setting('netlist')}\"\n{body}\n"
    if control is not None:
        text += f".control\n{control}\nquit\n.endc\n"
    return text + ".end\n"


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


class Session:
    """One circuit in the ngspice shared library, driven command by command.

    A run can stop at a time, have its sources altered and resume, all in one transient.
    Everything ngspice prints goes to run.log in the session's folder; a line that voids
    a run, a command that fails or an exit of ngspice raises BenchError.
    """

    library = None
    current = None

    def __init__(self, name):
        self.name = name
        self.where = folder() / name
        self.where.mkdir(parents=True, exist_ok=True)
        self.log = (self.where / "run.log").open("w")
        self.text = []
        self.broken = None
        Session.current = self
        Session._load()

    @classmethod
    def _load(cls):
        if cls.library is not None:
            return
        try:
            library = ctypes.CDLL("libngspice.so.0")
        except OSError as error:
            raise BenchError(f"the ngspice shared library is missing: {error}") from error
        printed = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leaving = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
        running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

        def output(text, ident, user):
            line = text.decode(errors="replace")
            line = re.sub(r"^(stdout|stderr) ?", "", line)
            if cls.current is not None:
                cls.current.text.append(line)
                cls.current.log.write(line + "\n")
            return 0

        def status(text, ident, user):
            return 0

        def exit_(code, unload, leave, ident, user):
            if cls.current is not None:
                cls.current.broken = f"ngspice exited with status {code}"
            return 0

        def background(is_running, ident, user):
            return 0

        # keep the callbacks alive as long as the library
        cls.callbacks = (printed(output), printed(status), leaving(exit_), running(background))
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        if library.ngSpice_Init(cls.callbacks[0], cls.callbacks[1], cls.callbacks[2], None, None,
                                cls.callbacks[3], None) != 0:
            raise BenchError("the ngspice shared library did not start")
        cls.library = library

        # run the start-up file, which the shared library does not read
        init = Path(setting("userinit_dir", prefix="SPICE_")) / ".spiceinit"
        if not init.is_file():
            raise BenchError(f"ngspice's start-up file is missing: {init}")
        for line in init.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                cls.current.command(line.strip())

    def command(self, line):
        """Run one control-language command; return what it printed."""
        self.log.write(f"> {line}\n")
        first = len(self.text)
        failed = Session.library.ngSpice_Command(line.encode())
        self.log.flush()
        printed = "\n".join(self.text[first:])
        failure = FAILURE.search(printed)
        if failed or failure or self.broken:
            found = self.broken or (failure.group(0) if failure else "command failed")
            raise BenchError(f"{self.name}: ngspice failed at '{line}' ({found}); "
                             f"see {self.where / 'run.log'}")
        return printed

    def load(self, text):
        (self.where / "run.sp").write_text(text)
        self.command(f"source {self.where / 'run.sp'}")

    def values(self, line):
        """Figures that a command prints as name = number."""
        return {key: float(value) for key, value in VALUE.findall(self.command(line))}

    def last_time(self):
        self.command("let reached = time[length(time) - 1]")
        found = self.values("print reached")
        if "reached" not in found:
            raise BenchError(f"{self.name}: no simulated time to read")
        return found["reached"]

    def reached(self, stop):
        """The time the run reached; a run that stopped short of stop raises."""
        reached = self.last_time()
        if reached < stop - STEP:
            raise BenchError(f"{self.name}: the run stopped at {reached:.4e} s, short of {stop:.4e} s")
        return reached

    def resume_to(self, stop):
        """Resume the stopped transient until just past stop; returns the time reached."""
        self.command("delete all")
        self.command(f"stop when time > {stop:.6e}")
        self.command("resume")
        return self.reached(stop)

    def close(self):
        try:
            Session.library.ngSpice_Command(b"remcirc")
        finally:
            self.log.close()
            Session.current = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
        return False


def trim_search(phase, amplitude, vdd, offset=None, name="trim", then=None, then_time=0.0, extra=""):
    """The 7-step trim search in one transient; prints each step.

    The search starts at the MSB's code; each later step moves the code pins with real
    edges at the time the last step ended, and reads the ring's frequency in trim mode
    (fast drive, calibration current dumped) after TRIM_SETTLE. Steps stop the run
    where measure.trim.search asks for the next code.

    With then, the run goes on in the same transient: then(session, result, code, time)
    gets the search's result, the code on the pins and the time the search ended, and
    the search returns (result, what then returned). The transient's end lies then_time
    past the search's longest run, since a run can't resume past its end. extra holds
    more deck lines, such as a .temp card that sets the die's temperature.
    """
    with Session(name) as spice:
        state = {"code": None, "time": 0.0}

        def measure(code):
            if state["code"] is None:
                body = readout(code, "fast", None, phase, amplitude, vdd, offset=offset) + kick() + extra
                spice.load(deck(f"trim search at {vdd} V", body + ".save v(clk_cco)\n", None))
                start, stop = 0.0, TRIM_FIRST
                spice.command(f"stop when time > {stop:.6e}")
                # run past the last step, whose stop has gathered each step's overshoot
                spice.command(f"tran {STEP:.3e} "
                              f"{TRIM_FIRST + (trim.MOST_STEPS - 1) * TRIM_STEP + 10 * STEP + then_time:.6e}")
                reached = spice.reached(stop)
            else:
                start = state["time"]
                stop = start + TRIM_STEP
                for line in code_step(state["code"], code, vdd, start):
                    spice.command(line)
                reached = spice.resume_to(stop)
            spice.command(f"wrdata {spice.where / 'clk.txt'} v(clk_cco)")
            found = edges.edge_times(spice.where / "clk.txt", vdd)
            frequency = edges.frequency(found, start + (TRIM_SETTLE if start > 0 else TRIM_START), reached)
            state["code"], state["time"] = code, reached
            print(f"trim step: code {code} from {start * 1e6:.3f} us reads {frequency / 1e6:.2f} MHz", flush=True)
            return frequency

        result = trim.search(measure, target_hz=TARGET_HZ)
        print(f"trim result: code {result.code} at {result.frequency / 1e6:.2f} MHz "
              f"after {state['time'] * 1e6:.3f} us in one run", flush=True)
        if then is not None:
            return result, then(spice, result, state["code"], state["time"])
    return result


def input_noise(code, vdd, name="noise"):
    """Input noise density at the drive frequency from .noise at a trim code, thermopiles noiseless.

    Returns the density in V/sqrt(Hz) and the run's folder, which holds contributions.txt.
    """
    text = (ROOT / "benches/noise.sp").read_text().split("\n", 1)[1]
    body = text + code_pins(code, vdd)
    control = "\n".join(["noise v(xcore.ccol) vsig lin 1 1.171875meg 1.171875meg 1",
                         "setplot noise1",
                         "let input_noise_nv = inoise_spectrum*1e9",
                         "print input_noise_nv",
                         "print all > contributions.txt"])
    figures, where = run(name, deck(f"input noise at code {code}", body, control))
    if "input_noise_nv" not in figures:
        raise BenchError(f"{name}: input noise was not printed")
    return figures["input_noise_nv"] * 1e-9, where


def main(body):
    """Run a bench body; any failure exits non-zero with its reason."""
    try:
        body()
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
