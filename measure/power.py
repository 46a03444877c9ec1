"""Logic power by group from OpenSTA."""

import re
from dataclasses import dataclass, field

from .errors import MeasureError

# what benches/logic_power.tcl prints
COUNT = re.compile(r"^([a-z_]+)\s+(\d+)$")
UNANNOTATED_HEAD = "Unannotated pins:"
DRIVERS = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
CELL = re.compile(r"^cell (\S+) (\S+) (register|clock_gate|tree|load|logic) (\S+) (port|clock_gate|register|logic|-) "
                  r"(\S+)$")
TOTAL = re.compile(r"^design_power_w = (\S+)$", re.M)
WARNING = re.compile(r"^(Warning|Error)\b.*$", re.M)

# the instances' powers add up to the design's within this share
SUM_TOLERANCE = 1e-3


@dataclass
class Cell:
    name: str
    ref: str
    kind: str
    root: str
    driver: str
    watts: float


@dataclass
class Report:
    total_w: float
    cells: list = field(default_factory=list)
    origins: dict = field(default_factory=dict)
    unannotated: list = field(default_factory=list)
    unwired: list = field(default_factory=list)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: '{text}' is no number") from None
    if value != value or value in (float("inf"), float("-inf")) or value < 0:
        raise MeasureError(f"{what}: {text} is no power")
    return value


def listed(lines, start):
    """The pins listed one a line, indented by a space, after lines[start]."""
    pins = []
    for line in lines[start + 1:]:
        if not (line.startswith(" ") and len(line.split()) == 1):
            break
        pins.append(line.strip())
    return pins


def parasitics(lines):
    """Driver pins that the SPEF leaves out, from report_parasitic_annotation -report_unannotated."""
    heads = [(index, DRIVERS.match(line)) for index, line in enumerate(lines) if DRIVERS.match(line)]
    partial = [PARTIAL.match(line) for line in lines if PARTIAL.match(line)]
    if len(heads) != 1 or len(partial) != 1:
        raise MeasureError("no single parasitic annotation report")
    index, found = heads[0]
    pins = listed(lines, index)
    if int(found.group(1)) != len(pins):
        raise MeasureError(f"the SPEF leaves out {found.group(1)} drivers and {len(pins)} are listed")
    if int(partial[0].group(1)) != 0:
        raise MeasureError(f"the SPEF leaves out part of {partial[0].group(1)} drivers' nets")
    return pins


def annotation(lines):
    """{origin: pin count} and the unannotated pins of report_activity_annotation -report_unannotated."""
    heads = [index for index, line in enumerate(lines) if line.strip() == UNANNOTATED_HEAD]
    if len(heads) != 1:
        raise MeasureError("no single activity annotation report with its unannotated pins")
    origins = {}
    for line in reversed(lines[:heads[0]]):
        found = COUNT.match(line.strip())
        if not found:
            break
        origins[found.group(1)] = int(found.group(2))
    pins = listed(lines, heads[0])
    if "unannotated" not in origins:
        raise MeasureError("the activity annotation has no count of unannotated pins")
    if origins["unannotated"] != len(pins):
        raise MeasureError(f"the annotation counts {origins['unannotated']} unannotated pins and lists {len(pins)}")
    return origins, pins


def read(text):
    """The report of benches/logic_power.tcl: every cell's power, the design's, and what was annotated."""
    if warning := WARNING.search(text):
        raise MeasureError(f"OpenSTA: {warning.group(0)}")
    lines = text.splitlines()
    totals = TOTAL.findall(text)
    if len(totals) != 1:
        raise MeasureError(f"{len(totals)} lines 'design_power_w = ' where one was expected")
    report = Report(number(totals[0], "design power"))
    report.unwired = parasitics(lines)
    report.origins, report.unannotated = annotation(lines)
    names = set()
    for line in lines:
        if not line.startswith("cell "):
            continue
        found = CELL.match(line)
        if not found:
            raise MeasureError(f"unparsed cell line: {line}")
        name, ref, kind, root, driver, watts = found.groups()
        if (kind in ("tree", "load")) != (root != "-") or (root == "-") != (driver == "-"):
            raise MeasureError(f"a tree cell or load names its root, and only those: {line}")
        if name in names:
            raise MeasureError(f"cell {name} listed twice")
        names.add(name)
        report.cells.append(Cell(name, ref, kind, root, driver, number(watts, name)))
    if not report.cells:
        raise MeasureError("no cell's power in the report")
    total = sum(cell.watts for cell in report.cells)
    if abs(total - report.total_w) > SUM_TOLERANCE * report.total_w:
        raise MeasureError(f"the cells add up to {total:.6e} W against the design's {report.total_w:.6e} W")
    return report


def load(path):
    """read() of a report file."""
    if not path.is_file():
        raise MeasureError(f"missing report {path}")
    return read(path.read_text(errors="replace"))


def unwired_loads(report):
    """The SPEF's missing drivers split into dummy loads' outputs, which drive no wire, and the others."""
    loads = {cell.name for cell in report.cells if cell.kind == "load"}
    inside = [pin for pin in report.unwired if pin.rsplit("/", 1)[0] in loads]
    return inside, [pin for pin in report.unwired if pin not in inside]


@dataclass
class Group:
    name: str
    cells: int = 0
    loads: int = 0
    mw: float = 0.0
    refs: dict = field(default_factory=dict)


def groups(report):
    """[Group]: registers, each clock tree by the net at its root (largest first), clock gates, other cells."""
    found = {}
    for cell in report.cells:
        if cell.kind == "register":
            name = "registers"
        elif cell.kind == "clock_gate":
            name = "clock gates"
        elif cell.kind in ("tree", "load"):
            name = f"clock tree of {cell.root} (from a {cell.driver.replace('_', ' ')})"
        else:
            name = "other cells"
        group = found.setdefault(name, Group(name))
        group.cells += 1
        group.loads += cell.kind == "load"
        group.mw += cell.watts * 1e3
        group.refs[cell.ref] = group.refs.get(cell.ref, 0) + 1
    trees = sorted((group for group in found.values() if group.name.startswith("clock tree")), key=lambda g: -g.mw)
    return ([found[name] for name in ["registers"] if name in found] + trees
            + [found[name] for name in ["clock gates", "other cells"] if name in found])
