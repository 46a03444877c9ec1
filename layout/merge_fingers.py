"""Finger merge of the extracted core.

Generates build/layout/core_extracted.spice from Magic's extracted core netlist
(build/extracted/core.spice, written by `signoff extract signoff/yamber_phase_core.toml core`):

    python3 layout/merge_fingers.py [IN] [OUT]

Magic writes one MOS device a finger. Parallel devices with the same model, w, l, other
parameters and nets (drain and source either way round) become one instance with m = their
count; its ad, as, pd and ps are the fingers' means, so the sums stay. A device whose four
terminals share one net (the layout's dummies, each tied to a rail) carries no current
and adds no capacitance between two nets, so it is left out of the simulated netlist and
named in a comment in its place. Every other line (capacitors, resistors, the port order
and net names) passes through unchanged.
"""

from collections import namedtuple
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build/extracted/core.spice"
TARGET = ROOT / "build/layout/core_extracted.spice"

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
# first letters of the elements Magic writes, and comments, commands, continuations
LEADS = set("*.+CRXDLMQ")

Device = namedtuple("Device", "name drain gate source body model params")


class MergeError(ValueError):
    pass


def number(text, where):
    found = NUMBER.match(text)
    if not found:
        raise MergeError(f"{where}: not a number: {text!r}")
    value = float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MergeError(f"{where}: not finite: {text!r}")
    return value


def joined(text):
    """Logical lines: line number, continuations joined, and the lines as written."""
    lines = []
    for index, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise MergeError(f"line {index}: continuation with nothing to continue")
            start, whole, raw = lines[-1]
            lines[-1] = (start, whole + " " + line[1:].strip(), raw + "\n" + line)
        else:
            lines.append((index, line.rstrip(), line))
    return lines


def device(index, line):
    """A kit MOS instance, or None for any other line; a garbled line raises."""
    words = line.split()
    if not words:
        return None
    if words[0][0].upper() not in LEADS:
        raise MergeError(f"line {index}: not a netlist line: {line!r}")
    if words[0][0] in "*." or words[0][0].upper() != "X":
        return None
    nets = [word for word in words[1:] if "=" not in word]
    if any("=" not in word for word in words[len(nets) + 1:]):
        raise MergeError(f"line {index}: a net after the parameters: {line!r}")
    if not nets:
        raise MergeError(f"line {index}: an instance with no subcircuit: {line!r}")
    if nets[-1] not in MOS:
        return None
    if len(nets) != 5:
        raise MergeError(f"line {index}: {nets[-1]} needs 4 nets: {line!r}")
    params = {}
    for word in words[len(nets) + 1:]:
        key, _, value = word.partition("=")
        if not key or not value or key.lower() in params:
            raise MergeError(f"line {index}: garbled parameter {word!r}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"line {index}: no {key}: {line!r}")
        if number(params[key], f"line {index}") <= 0:
            raise MergeError(f"line {index}: {key} not positive: {line!r}")
    for key in JUNCTION + ("m",):
        if key in params:
            number(params[key], f"line {index}")
    return Device(words[0], *nets[:4], nets[4], params)


def key(item):
    """What parallel fingers share: model, gate, body, the drain-source pair and the rest."""
    others = tuple(sorted((name, value) for name, value in item.params.items() if name not in JUNCTION + ("m",)))
    return (item.model, item.gate, item.body, tuple(sorted((item.drain, item.source))), others)


def merged(group):
    """One instance for a group of parallel fingers, oriented as the first."""
    first = group[0]
    count = 0
    sums = {name: 0.0 for name in JUNCTION}
    for item in group:
        m = number(item.params.get("m", "1"), item.name)
        if m != int(m) or m < 1:
            raise MergeError(f"{item.name}: m={item.params['m']} is no whole count")
        count += int(m)
        swapped = item.drain != first.drain
        for name in JUNCTION:
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if swapped else name
            sums[name] += m * number(item.params.get(other, "0"), item.name)
    params = []
    for name, value in first.params.items():
        if name == "m":
            continue
        if name in JUNCTION:
            value = f"{sums[name] / count:.6g}"
        params.append(f"{name}={value}")
    params.append(f"m={count}")
    return " ".join([first.name, first.drain, first.gate, first.source, first.body, first.model] + params)


def shorted(item):
    """A device whose drain, gate, source and body are one net."""
    return item.drain == item.gate == item.source == item.body


def merge(text):
    """The netlist with parallel fingers merged and shorted devices left out.

    Returns it, the device count before, the instances after and the devices left out.
    """
    if "extracted by Magic" not in text.split("\n", 1)[0]:
        raise MergeError("the first line does not name Magic's extraction")
    lines = joined(text)
    found = [(raw, device(index, line)) for index, line, raw in lines]
    if not any(raw.split()[:1] and raw.split()[0].lower() == ".subckt" for raw, _ in found):
        raise MergeError("no .subckt in the netlist")
    groups = {}
    for _, item in found:
        if item is not None and not shorted(item):
            groups.setdefault(key(item), []).append(item)
    out = []
    left_out = 0
    for raw, item in found:
        if item is None:
            out.append(raw)
            continue
        if shorted(item):
            out.append(f"* left out, all four terminals on {item.drain}: {item.name} {item.model}")
            left_out += 1
            continue
        group = groups[key(item)]
        if item is group[0]:
            out.append(merged(group))
    before = sum(1 for _, item in found if item is not None)
    return "\n".join(out) + "\n", before, len(groups), left_out


def main(arguments):
    source = Path(arguments[0]) if arguments else SOURCE
    target = Path(arguments[1]) if len(arguments) > 1 else TARGET
    print(f"reading {source}", flush=True)
    try:
        text, before, after, left_out = merge(source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    try:
        named = source.resolve().relative_to(ROOT)
    except ValueError:
        named = source
    header = (f"* Generated by layout/merge_fingers.py from {named}, Magic's extraction of the core:\n"
              f"* parallel fingers merged into instances with m, devices with all four terminals\n"
              f"* on one net left out.\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    print(f"wrote {target}: {before} MOS devices merged into {after}, {left_out} shorted ones left out",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
