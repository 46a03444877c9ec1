"""Probe names inside a cell, on its schematic or its extracted netlist.

A schematic keeps its hierarchy: the net n2 of xgm in the core instance xcore is
v(xcore.xgm.n2), and its device xm5 is @n.xcore.xgm.xm5.nsg13_lv_nmos[...]. An
extracted netlist is flat, with inner nets named xgm_n2 and devices renumbered, and may
hold a device as several fingers. Nets are given here as schematic paths (xgm/n2),
devices by model and terminal nets.
"""

from collections import namedtuple
import re

from .errors import MeasureError
from .offset import STEMS, spice_number

Cell = namedtuple("Cell", "ports lines")
Leaf = namedtuple("Leaf", "path model drain gate source body w l ng m")
Match = namedtuple("Match", "model instances width length fingers")


def _lines(text):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r";|\s\$\s", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise MeasureError(f"continuation with nothing to continue: {line!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def cells(text):
    """{name: Cell} of every .subckt in a netlist."""
    found = {}
    current = None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"unnamed subcircuit: {line!r}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            found[current] = Cell(ports, [])
        elif head == ".ends":
            if current is None:
                raise MeasureError(".ends with no .subckt")
            current = None
        elif current is not None:
            found[current].lines.append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return found


def _instance(line):
    """Name, nets, subcircuit and parameters of an X line."""
    words = line.split()
    nets = [word.lower() for word in words[1:] if "=" not in word]
    if not nets:
        raise MeasureError(f"instance with no subcircuit: {line!r}")
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
    return words[0].lower(), nets[:-1], nets[-1], params


def _flat(found, cell, path, nets, multiplier, leaves):
    """MOS devices of cell, with flat net names and dotted instance paths."""
    ports = found[cell].ports
    if len(nets) != len(ports):
        raise MeasureError(f"{'.'.join(path) or cell}: {len(nets)} nets for {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))
    prefix = "".join(f"{part}_" for part in path)

    def flat(net):
        return mapping.get(net, net if net == "0" else prefix + net)

    for line in found[cell].lines:
        if not line[0] in "xX":
            continue
        name, terminals, model, params = _instance(line)
        m = multiplier * spice_number(params.get("m", "1"))
        if model in found:
            _flat(found, model, path + [name], [flat(net) for net in terminals], m, leaves)
        elif model in STEMS:
            if len(terminals) != 4:
                raise MeasureError(f"{name}: {model} needs 4 nets: {line!r}")
            if "w" not in params or "l" not in params:
                raise MeasureError(f"{name}: no w or l: {line!r}")
            w, l = spice_number(params["w"]), spice_number(params["l"])
            ng = spice_number(params.get("ng", "1"))
            if not (w > 0 and l > 0 and ng >= 1 and m > 0):
                raise MeasureError(f"{name}: no usable size: {line!r}")
            leaves.append(Leaf(".".join(path + [name]), model, *(flat(net) for net in terminals), w, l, ng, m))


def _top(found, top):
    if top.lower() not in found:
        raise MeasureError(f"subcircuit {top} not in the netlist")
    return top.lower()


def devices_of(text, top):
    """Every kit MOS device under subcircuit top, flattened."""
    found = cells(text)
    cell = _top(found, top)
    leaves = []
    _flat(found, cell, [], found[cell].ports, 1.0, leaves)
    return leaves


def _flat_name(path):
    return "_".join(part.lower() for part in path.split("/"))


def net(text, top, instance, path):
    """Probe name of net path (xgm/n2) inside instance of top: xcore.xgm.n2 or xcore.xgm_n2."""
    found = cells(text)
    cell = _top(found, top)
    parts = [part.lower() for part in path.split("/")]
    if not all(parts):
        raise MeasureError(f"not a net path: {path!r}")

    # the schematic: descend through the instances
    names = []
    for part in parts[:-1]:
        lines = [line for line in found[cell].lines if line.split()[0].lower() == part]
        if not lines or _instance(lines[0])[2] not in found:
            break
        names.append(part)
        cell = _instance(lines[0])[2]
    if len(names) == len(parts) - 1:
        leaf = parts[-1]
        if leaf in found[cell].ports:
            raise MeasureError(f"{path} is a port of {cell}: name it at the level above")
        if not _holds(found[cell], leaf):
            raise MeasureError(f"net {path} not found in {cell}")
        return ".".join([instance] + parts)

    # an extracted netlist: one flat name
    if names:
        raise MeasureError(f"{path}: {'/'.join(names)} is a subcircuit but {parts[len(names)]} is not in it")
    flat = _flat_name(path)
    if not _holds(found[cell], flat):
        raise MeasureError(f"net {path} ({flat}) not found in {top}")
    return f"{instance}.{flat}"


def _holds(cell, name):
    """Whether a net of that name is a port of cell or a terminal of one of its elements."""
    if name in cell.ports:
        return True
    for line in cell.lines:
        words = line.split()
        if words[0][0] in ".":
            continue
        terminals = [word.lower() for word in words[1:] if "=" not in word]
        # the last word of an X line is its subcircuit; R and C end with a value
        if name in terminals[:-1]:
            return True
    return False


def device(text, top, instance, model, drain, gate, source):
    """Instances of one device under instance of top, found by model and terminal nets.

    Nets are schematic paths (xgm/n2); drain and source may be either way round. The
    device may be several instances (fingers) in parallel, all of one finger size; a
    device that is missing, or matches fingers of two sizes, raises.
    """
    found = devices(text, top, instance, model, drain, gate, source)
    if len(found) > 1:
        sizes = ", ".join(f"{item.width / item.fingers * 1e6:.3g}/{item.length * 1e6:.3g} um "
                          f"({', '.join(item.instances)})" for item in found)
        raise MeasureError(f"{model} {drain} {gate} {source} is ambiguous: {sizes}")
    return found[0]


def devices(text, top, instance, model, drain, gate, source):
    """Devices of one model and terminal nets, one for each finger size, largest first."""
    model = model.lower()
    want = (_flat_name(drain), _flat_name(gate), _flat_name(source))
    leaves = [leaf for leaf in devices_of(text, top)
              if leaf.model == model and leaf.gate == want[1]
              and {leaf.drain, leaf.source} == {want[0], want[2]}]
    if not leaves:
        raise MeasureError(f"no {model} with drain {drain}, gate {gate} and source {source} in {top}")
    groups = {}
    for leaf in leaves:
        size = (round(leaf.w / leaf.ng * 1e9), round(leaf.l * 1e9))
        groups.setdefault(size, []).append(leaf)
    found = [Match(model, tuple(f"{instance}.{leaf.path}" for leaf in group),
                   sum(leaf.w * leaf.m for leaf in group), group[0].l,
                   sum(leaf.ng * leaf.m for leaf in group))
             for group in groups.values()]
    return sorted(found, key=lambda item: -item.width)


def operating(path, model, quantity):
    """ngspice's name of a kit device's operating-point quantity."""
    return f"@n.{path}.n{model}[{quantity}]"
