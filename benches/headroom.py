"""Headroom of the gm stage at the trimmed code."""

import readout
from measure import edges, netlist

# Read whole drive periods once the ring runs and the filter model is periodic; its
# sections settle within 0.25 us of the drive's first edge.
START = 0.25e-6
PERIODS = 1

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


def bench():
    vdd = readout.supply()
    devices = probes()
    code = readout.trim_search(35, 1.3e-3, vdd).code

    # readout at the trimmed code, ring running
    stop = START + PERIODS * readout.PERIOD
    nodes = sorted({name for _, _, high, low, _ in devices for name in (high, low) if name != "0"})
    vectors = nodes + [vdss for *_, vdss in devices]
    body = (readout.readout(code, "normal", None, 35, 1.3e-3, vdd) + readout.kick()
            + "".join(f".save {vector}\n" for vector in vectors))
    control = f"tran {readout.STEP:.3e} {stop + 5e-9:.4e}\nwrdata headroom.txt {' '.join(vectors)}"
    _, where = readout.run("headroom", readout.deck("headroom", body, control))

    # averages over whole drive periods
    data = edges.read_wrdata(where / "headroom.txt")
    averages = {vector: edges.window_average(*edges.trace(data, index), START, stop)
                for index, vector in enumerate(vectors)}
    averages["0"] = 0.0
    margins = {}
    for margin, name, high, low, saturation in devices:
        across = averages[high] - averages[low]
        vdss = abs(averages[saturation])
        print(f"{name}: {across:.4f} V across, saturation at {vdss:.4f} V", flush=True)
        margins[margin] = min(margins.get(margin, across - vdss), across - vdss)
    for margin, value in margins.items():
        print(f"{margin}_margin = {value:.5f}")


readout.main(bench)
