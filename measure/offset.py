"""Input offset from drawn sizes and mismatch coefficients."""

from collections import namedtuple
import math
import re

from .errors import MeasureError

Device = namedtuple("Device", "name model w l ng m")
Coefficients = namedtuple("Coefficients", "vt beta width length")
Part = namedtuple("Part", "vt beta gm current")
Offset = namedtuple("Offset", "sigma pair mirror")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)

# kit model names and their mismatch parameter stems
STEMS = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos",
         "sg13_hv_nmos": "sg13g2_hv_nmos", "sg13_hv_pmos": "sg13g2_hv_pmos"}


def spice_number(text):
    """A SPICE number with its scale suffix: 0.25u, 80e-6, 1.2Meg."""
    found = NUMBER.match(str(text).strip())
    if not found:
        raise MeasureError(f"not a number: {text!r}")
    value = float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"not finite: {text!r}")
    return value


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r";|\s\$\s", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read_coefficients(text):
    """Mismatch coefficients of each MOS model from the kit's .param lines.

    vt in V m and beta in m (each divided by the root of the gate area), width and
    length as absolute sigmas in m.
    """
    params = {}
    for line in _lines(text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line) if line.lower().startswith(".param") else []:
            params[name.lower()] = value
    found = {}
    for model, stem in STEMS.items():
        names = [f"{stem}_{part}_mm" for part in ("delvto", "factuo", "dw", "dl")]
        if not any(name in params for name in names):
            continue
        missing = [name for name in names if name not in params]
        if missing:
            raise MeasureError(f"mismatch coefficients lack {', '.join(missing)}")
        vt, beta, width, length = (spice_number(params[name]) for name in names)
        # the kit divides by sqrt(area in um2)
        found[model] = Coefficients(vt * 1e-6, beta * 1e-6, width, length)
    if not found:
        raise MeasureError("no MOS mismatch coefficients found")
    return found


def _subcircuits(text):
    """{name: lines} of every .subckt in a netlist."""
    found = {}
    current = None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"unnamed subcircuit: {line!r}")
            current = words[1].lower()
            found[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current].append(line)
    return found


def _instance(lines, name):
    for line in lines:
        if line.split()[0].lower() == name.lower():
            return line
    return None


def read_device(text, path, top):
    """Drawn size of the MOS device at path (xgm.xm1) inside subcircuit top (core)."""
    subcircuits = _subcircuits(text)
    parts = path.split(".")
    cell = top.lower()
    for depth, part in enumerate(parts):
        if cell not in subcircuits:
            raise MeasureError(f"subcircuit {cell} not in the netlist")
        line = _instance(subcircuits[cell], part)
        if line is None:
            raise MeasureError(f"{'.'.join(parts[:depth + 1])} not found in {cell}")
        words = [word for word in line.split() if "=" not in word]
        cell = words[-1].lower()
    if cell not in STEMS:
        raise MeasureError(f"{path} is a {cell}, not a kit MOS device")

    # size parameters
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
    if "w" not in values or "l" not in values:
        raise MeasureError(f"{path} has no w or l: {line!r}")
    w, l = spice_number(values["w"]), spice_number(values["l"])
    ng, m = spice_number(values.get("ng", "1")), spice_number(values.get("m", "1"))
    if not (w > 0 and l > 0 and ng >= 1 and m >= 1):
        raise MeasureError(f"{path} has no usable size: {line!r}")
    return Device(path, cell, w, l, ng, m)


def vt_sigma(device, coefficients):
    """Threshold sigma of one device in V: A_VT over the root of m * W * L."""
    return coefficients.vt / math.sqrt(device.m * device.w * device.l)


def beta_sigma(device, coefficients):
    """Relative current-factor sigma: area term, and the absolute width and length spreads."""
    area = coefficients.beta / math.sqrt(device.m * device.w * device.l)
    return math.sqrt(area ** 2 + (coefficients.width / device.w) ** 2 + (coefficients.length / device.l) ** 2)


def part(device, coefficients, gm, current):
    """A device's sigmas with its operating point's gm (S) and drain current (A)."""
    if not (math.isfinite(gm) and gm > 0 and math.isfinite(current) and current != 0):
        raise MeasureError(f"{device.name}: gm {gm!r} or current {current!r} unusable")
    return Part(vt_sigma(device, coefficients), beta_sigma(device, coefficients), gm, abs(current))


def _current_error(item):
    return math.hypot(item.gm * item.vt, item.current * item.beta)


def input_offset(pair, diode, output, ratio):
    """Sigma of the input offset of a pair on a mirror load, in V.

    pair holds the input device on the mirror's diode side and the one on its output
    side; diode the devices of the diode side (mirror input and its shunt); output those
    at the output (mirror output and its shunt). Each device's current error at fixed bias,
    gm * sigma_VT and I * sigma_beta, reaches the output through the mirror's small-signal
    ratio on the diode side, and directly on the output side. The sum is referred to the
    input by the pair's differential transconductance, (ratio * gm_near + gm_far) / 2.
    Returns the total and the parts of the pair and of the load.
    """
    if len(pair) != 2 or not diode or not output:
        raise MeasureError("input_offset needs two pair devices and devices on both load sides")
    if not (math.isfinite(ratio) and ratio > 0):
        raise MeasureError(f"mirror ratio {ratio!r} unusable")
    near, far = pair
    gain = (ratio * near.gm + far.gm) / 2
    pair_part = math.hypot(ratio * _current_error(near), _current_error(far)) / gain
    load = math.sqrt(sum((ratio * _current_error(item)) ** 2 for item in diode)
                     + sum(_current_error(item) ** 2 for item in output)) / gain
    return Offset(math.hypot(pair_part, load), pair_part, load)
