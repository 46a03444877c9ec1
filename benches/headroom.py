"""Headroom of the gm stage at the trimmed code."""

import readout
from measure import edges

# Read whole drive periods once the ring runs and the filter model is periodic; its
# sections settle within 0.25 us of the drive's first edge.
START = 0.25e-6
PERIODS = 1

# margin, device, drain and source of an NMOS (source and drain of a PMOS)
DEVICES = [
    ("pair", "xm1", "sg13_lv_pmos", "xcore.xgm.tail", "xcore.xgm.nd"),
    ("pair", "xm2", "sg13_lv_pmos", "xcore.xgm.tail", "itrim"),
    ("tail", "xmtail", "sg13_lv_pmos", "vdd", "xcore.xgm.tail"),
    ("stage2", "xm5", "sg13_lv_nmos", "xcore.xgm.n2", "0"),
    ("cascode", "xm6", "sg13_lv_nmos", "xcore.ccol", "xcore.xgm.n2"),
]


def saturation(device, model):
    return f"@n.xcore.xgm.{device}.n{model}[vdss]"


def node(name):
    return "0" if name == "0" else f"v({name})"


def bench():
    vdd = readout.supply()
    code = readout.trim_search(35, 1.3e-3, vdd).code

    # readout at the trimmed code, ring running
    stop = START + PERIODS * readout.PERIOD
    nodes = sorted({name for *_, high, low in DEVICES for name in (high, low) if name != "0"})
    vectors = [f"v({name})" for name in nodes] + [saturation(device, model) for _, device, model, *_ in DEVICES]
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
    for margin, device, model, high, low in DEVICES:
        across = averages[node(high)] - averages[node(low)]
        vdss = abs(averages[saturation(device, model)])
        print(f"{device}: {across:.4f} V across, saturation at {vdss:.4f} V", flush=True)
        margins[margin] = min(margins.get(margin, across - vdss), across - vdss)
    for margin, value in margins.items():
        print(f"{margin}_margin = {value:.5f}")


readout.main(bench)
