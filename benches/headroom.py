"""Headroom of the gm stage: the devices, their probes and margins above saturation.

The core response bench records them in its filter run, at the trimmed code with the ring
running, and averages them over the same whole drive periods that it reads the phase from.
"""

import readout
from measure import edges, netlist

# margin, schematic name, model, drain, gate and source in the core; a PMOS's
# drop is source to drain
DEVICES = [
    ("pair", "xm1", "sg13_lv_pmos", "xgm/nd", "inp", "xgm/tail"),
    ("pair", "xm2", "sg13_lv_pmos", "itrim", "inn", "xgm/tail"),
    ("tail", "xmtail", "sg13_lv_pmos", "xgm/tail", "xgm/pbias", "vdd"),
    ("stage2", "xm5", "sg13_lv_nmos", "xgm/n2", "itrim", "vss"),
    ("cascode", "xm6", "sg13_lv_nmos", "ccol", "xgm/ncas", "xgm/n2"),
]
# core pins and the nets they meet in the readout
PINS = {"vdd": "vdd", "vss": "0", "itrim": "itrim"}


def node(path):
    """Voltage vector of a core net."""
    if path in PINS:
        return "0" if PINS[path] == "0" else f"v({PINS[path]})"
    return f"v({readout.core_net(path)})"


def probes():
    """Drop across each device, high node then low, and its vdss vector."""
    found = []
    for margin, name, model, drain, gate, source in DEVICES:
        match = readout.core_device(model, drain, gate, source)
        # parallel instances of one finger size share vds and vdss: read the first
        vdss = netlist.operating(match.instances[0], model, "vdss")
        high, low = (source, drain) if model.endswith("pmos") else (drain, source)
        print(f"{name}: {len(match.instances)} instances, {match.fingers:g} fingers, "
              f"w {match.width * 1e6:.4g} um", flush=True)
        found.append((margin, name, node(high), node(low), vdss))
    return found


def margins(path, devices, start, stop):
    """Least margin above saturation of each group, from vectors averaged over start to stop."""
    data = edges.read_wrdata(path)
    vectors = saved(devices)
    averages = {vector: edges.window_average(*edges.trace(data, index), start, stop)
                for index, vector in enumerate(vectors)}
    averages["0"] = 0.0
    found = {}
    for margin, name, high, low, saturation in devices:
        across = averages[high] - averages[low]
        vdss = abs(averages[saturation])
        print(f"{name}: {across:.4f} V across, saturation at {vdss:.4f} V", flush=True)
        found[margin] = min(found.get(margin, across - vdss), across - vdss)
    return found


def saved(devices):
    """The vectors that margins() reads, in the order of its record's columns."""
    nodes = sorted({name for _, _, high, low, _ in devices for name in (high, low) if name != "0"})
    return nodes + [vdss for *_, vdss in devices]
