"""Trim and clock range with a 3-sigma input offset."""

import os
from pathlib import Path

import readout
from measure import edges, netlist, offset

SIGMAS = 3
AMPLITUDE = 1.3e-3
PHASE = 35

# pair, diode side of the mirror, output side: model, drain, gate and source in the
# core; the diode side is the mirror's input and its shunt, told apart by size
PAIR = [("xm1", "sg13_lv_pmos", "xgm/nd", "inp", "xgm/tail"),
        ("xm2", "sg13_lv_pmos", "itrim", "inn", "xgm/tail")]
DIODE = (("xm3", "xm3s"), "sg13_lv_nmos", "xgm/nd", "xgm/nd", "vss")
OUTPUT = [("xm4", "sg13_lv_nmos", "itrim", "xgm/nd", "vss"),
          ("xm4s", "sg13_lv_nmos", "itrim", "itrim", "vss")]
MIRROR_OUTPUT = "xm4"

# clk_cco over one drive period, once the filter model is periodic
CLOCK_START = 0.25e-6


def coefficients():
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise readout.BenchError(f"the kit's mismatch coefficients are missing: {path}")
    return offset.read_coefficients(path.read_text())


def mos_devices():
    """{schematic name: instances} of the pair and mirror, on the schematic or extraction."""
    found = {name: readout.core_device(*nets) for name, *nets in PAIR + OUTPUT}
    names, *nets = DIODE
    diode = readout.core_devices(*nets)
    if len(diode) != len(names):
        raise readout.BenchError(f"{len(diode)} sizes on the mirror's diode side, not {len(names)}")
    found.update(zip(names, diode))
    return found


def input_sigma(vdd):
    """Sigma of the input offset from drawn sizes, the kit's coefficients and an operating point."""
    kit = coefficients()
    matches = mos_devices()

    # gm and current of each device at code 32
    with readout.Session("operating_point") as spice:
        spice.load(readout.deck("operating point", readout.readout(32, "fast", None, PHASE, AMPLITUDE, vdd), None))
        spice.command("op")
        parts = {}
        for name, match in matches.items():
            # parallel instances add their gm and current
            for quantity in ("gm", "ids"):
                spice.command(f"let {quantity} = 0")
                for path in match.instances:
                    spice.command(f"let {quantity} = {quantity} + {netlist.operating(path, match.model, quantity)}")
            found = spice.values("print gm ids")
            gm, current = found.get("gm"), found.get("ids")
            if gm is None or current is None:
                raise readout.BenchError(f"{name}: gm or ids not printed")
            if match.model not in kit:
                raise readout.BenchError(f"{name}: no mismatch coefficients for {match.model}")
            device = offset.Device(name, match.model, match.width, match.length, match.fingers, 1)
            parts[name] = offset.part(device, kit[match.model], gm, current)
            print(f"{name}: {len(match.instances)} instances, w {device.w * 1e6:.3g} um, l {device.l * 1e6:.3g} um, "
                  f"ng {device.ng:g}, sigma_vt {parts[name].vt * 1e3:.3f} mV, gm {gm * 1e6:.1f} uS, "
                  f"id {abs(current) * 1e6:.2f} uA", flush=True)

    ratio = parts[MIRROR_OUTPUT].gm / sum(parts[name].gm for name in DIODE[0])
    return offset.input_offset([parts[name] for name, *_ in PAIR], [parts[name] for name in DIODE[0]],
                               [parts[name] for name, *_ in OUTPUT], ratio)


def clock_range(name, code, shift, vdd):
    """clk_cco's least and greatest cycle frequency over one drive period in normal mode."""
    stop = CLOCK_START + readout.PERIOD
    body = (readout.readout(code, "normal", None, PHASE, AMPLITUDE, vdd, offset=shift) + readout.kick()
            + ".save v(clk_cco)\n")
    control = f"tran {readout.STEP:.3e} {stop + 5e-9:.4e}\nwrdata clk.txt v(clk_cco)"
    _, where = readout.run(name, readout.deck(name, body, control))
    found = edges.edge_times(where / "clk.txt", vdd)
    least, greatest = edges.frequency_range(found, CLOCK_START, stop)
    print(f"{name}: clk_cco from {least / 1e6:.2f} to {greatest / 1e6:.2f} MHz", flush=True)
    return least, greatest


def bench():
    vdd = readout.supply()
    sigma = input_sigma(vdd)
    print(f"offset sigma: pair {sigma.pair * 1e3:.3f} mV, load {sigma.mirror * 1e3:.3f} mV", flush=True)
    print(f"offset_sigma_mv = {sigma.sigma * 1e3:.4f}")

    # trim and clock range at each sign
    trimmed, ranges = [], []
    for sign, label in ((1, "plus"), (-1, "minus")):
        shift = sign * SIGMAS * sigma.sigma
        print(f"input offset {shift * 1e3:+.3f} mV", flush=True)
        result = readout.trim_search(PHASE, AMPLITUDE, vdd, offset=shift, name=f"trim_{label}")
        trimmed.append(result.frequency)
        ranges.append(clock_range(f"clock_{label}", result.code, shift, vdd))
        print(f"offset_{label}_code = {result.code}")

    print(f"offset_trimmed_low_mhz = {min(trimmed) / 1e6:.3f}")
    print(f"offset_trimmed_high_mhz = {max(trimmed) / 1e6:.3f}")
    print(f"clk_least_mhz = {min(least for least, _ in ranges) / 1e6:.3f}")
    print(f"clk_greatest_mhz = {max(greatest for _, greatest in ranges) / 1e6:.3f}")


readout.main(bench)
