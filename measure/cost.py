"""Transistor-microseconds of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

from .errors import MeasureError

# CPU time of the conversion through d_cosim against a plain transient of the same netlist
# at typical, whose PWL sources replay the logic's drive, cal_p, cal_n and cal_dump pins, both
# 15.04 us and run side by side with nothing else on an 8-core machine: 1306 s against 780 s
# (the readout of 100 MOS devices, after the analog blocks' gates moved into the logic).
# ngspice takes about 1.55 times the timepoints once any event-driven instance is in the
# circuit, even a digital source with four events, so the factor does not fall with fewer events.
COSIM_FACTOR = 1.67

# the kit's MOS devices, and its subcircuits that hold none
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVE = {"rsil", "rhigh", "rppd", "cap_cmim", "cap_rfcmim", "cparasitic", "rparasitic",
           "bondpad", "dantenna", "dpantenna", "ntap1", "ptap1"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)
REACHED = re.compile(r"^\s*reached\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def number(text):
    """A SPICE number with its scale suffix, such as 100p or 1.5e-05."""
    found = NUMBER.match(text.strip())
    if not found:
        raise MeasureError(f"'{text}' is no number")
    value = float(found.group(1))
    if found.group(2):
        value *= SCALE[found.group(2).lower()]
    return value


def lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise MeasureError(f"continuation '{line.strip()}' with nothing to continue")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def moved(target, root):
    """An absolute include that is gone, found again under root by the end of its path.

    The sign-off runs each bench in a temporary copy of the project and deletes the copy
    afterwards, so a deck's include of a project file (ROOT/benches/etf_model.spice, say)
    names a folder that no longer exists. The longest end of the path, of a folder and a
    file at least, that is a file under root stands in for it; with none, the include is
    missing.
    """
    parts = target.parts[1:]
    for start in range(len(parts) - 1):
        candidate = Path(root, *parts[start:])
        if candidate.is_file():
            return candidate
    return target


def read_netlist(path, root, seen=None):
    """Lines of a deck in lower case, with its .include files in place.

    The first line of the deck, its title, is dropped; .lib model sections are not read.
    An absolute include that no longer exists is read from the project (moved()).
    """
    top = seen is None
    seen = set() if seen is None else seen
    if not path.is_file():
        raise MeasureError(f"missing netlist file {path}")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    text = path.read_text(errors="replace").replace("$ROOT", str(root))
    if top:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    result = []
    for line in lines(text):
        if line.lower().startswith((".include", ".inc ")):
            fields = line.split(None, 1)
            if len(fields) != 2:
                raise MeasureError(f"{path}: '{line}' names no file")
            name = fields[1].strip().strip("\"'")
            target = Path(name)
            if not target.is_absolute():
                target = path.parent / target
            elif not target.is_file():
                target = moved(target, root)
            result += read_netlist(target, root, seen)
        else:
            result.append(line.lower())
    return result


def subcircuits(netlist):
    """Top-level lines and the body of each subcircuit, by name."""
    top, bodies, current = [], {}, None
    control = False
    for line in netlist:
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith(".subckt"):
            if current is not None:
                raise MeasureError(f"subcircuit inside {current}: '{line}'")
            fields = line.split()
            if len(fields) < 2:
                raise MeasureError(f"'{line}' names no subcircuit")
            current = fields[1]
            bodies[current] = []
        elif line.startswith(".ends"):
            if current is None:
                raise MeasureError(f"'{line}' closes no subcircuit")
            current = None
        elif current is not None:
            bodies[current].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current} is never closed")
    return top, bodies


def instance_of(line):
    """The subcircuit that an X line instantiates: the last field before the parameters."""
    fields = []
    for field in line.split():
        if "=" in field:
            break
        fields.append(field)
    if len(fields) < 2:
        raise MeasureError(f"'{line}' instantiates nothing")
    return fields[-1]


def mos_count(netlist):
    """MOS devices of a deck, subcircuits expanded."""
    top, bodies = subcircuits(netlist)
    counted = {}

    def count(body, within):
        total = 0
        for line in body:
            if line.startswith("m"):
                total += 1
            elif line.startswith("x"):
                name = instance_of(line)
                if name in MOS:
                    total += 1
                elif name in bodies:
                    if name in within:
                        raise MeasureError(f"subcircuit {name} instantiates itself")
                    if name not in counted:
                        counted[name] = count(bodies[name], within | {name})
                    total += counted[name]
                elif name not in PASSIVE:
                    raise MeasureError(f"subcircuit {name} is not defined")
        return total

    return count(top, frozenset())


def transient_commands(deck_lines, log_text):
    """Stop times of every tran in a deck's .control or as a card, and those a session logged."""
    stops = []
    control = False
    commands = []
    for line in deck_lines:
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif line.startswith(".tran") or (control and line.split()[0] == "tran"):
            commands.append(line)
    commands += [line[1:].strip().lower() for line in log_text.splitlines()
                 if line.startswith("> tran ")]
    for command in commands:
        fields = [field for field in command.split()[1:] if field != "uic"]
        if len(fields) < 2:
            raise MeasureError(f"'{command}' gives no stop time")
        stops.append(number(fields[1]))
    return stops


def run_cost(deck, root, factor=COSIM_FACTOR):
    """(simulated microseconds, MOS devices, d_cosim, transistor-microseconds) of one run.

    The simulated time is the latest 'reached = ' that the run printed, for a run that
    stops early or resumes, and otherwise the sum of its tran stop times. A run that has
    no transient costs nothing.
    """
    log = deck.with_name("run.log")
    if not log.is_file():
        raise MeasureError(f"{deck} has no run.log beside it")
    log_text = log.read_text(errors="replace")
    netlist = read_netlist(deck, root)
    stops = transient_commands(netlist, log_text)
    if not stops:
        return 0.0, 0, False, 0.0
    reached = [float(value) for value in REACHED.findall(log_text)]
    simulated = (max(reached) if reached else sum(stops)) * 1e6
    if simulated <= 0:
        raise MeasureError(f"{deck} simulates no time")
    devices = mos_count(netlist)
    if devices == 0:
        raise MeasureError(f"{deck} has no MOS device")
    cosim = any("d_cosim" in line for line in netlist)
    return simulated, devices, cosim, simulated * devices * (factor if cosim else 1.0)


def bench_of(deck, folder):
    """The bench a run belongs to: the folder after spec/, else the first folder."""
    parts = deck.relative_to(folder).parts
    if "spec" in parts[:-1]:
        return parts[parts.index("spec") + 1]
    return parts[0]


def count(folder, root, factor=COSIM_FACTOR, report=print):
    """Transistor-microseconds by bench, over every run.sp under folder."""
    folder = Path(folder)
    decks = sorted(folder.rglob("run.sp")) if folder.is_dir() else []
    if not decks:
        raise MeasureError(f"no run.sp under {folder}")
    totals = {}
    for deck in decks:
        simulated, devices, cosim, cost = run_cost(deck, root, factor)
        bench = bench_of(deck, folder)
        totals[bench] = totals.get(bench, 0.0) + cost
        if simulated:
            report(f"{deck.parent.relative_to(folder)}: {simulated:.3f} us x {devices} MOS"
                   f"{f' x {factor:g} (d_cosim)' if cosim else ''} = {cost:.0f}")
    return totals


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff/yamber_phase")
    parser.add_argument("--root", default=str(Path(__file__).resolve().parents[1]))
    parser.add_argument("--cosim-factor", type=float, default=COSIM_FACTOR)
    options = parser.parse_args(arguments)
    print(f"counting transistor-microseconds under {options.folder}", flush=True)
    try:
        totals = count(options.folder, options.root, options.cosim_factor,
                       report=lambda text: print(text, flush=True))
    except (MeasureError, OSError) as error:
        print(f"cost failed: {error}", file=sys.stderr)
        return 1
    for bench, cost in sorted(totals.items()):
        print(f"{bench}: {cost:.0f}")
    print(f"total = {sum(totals.values()):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
