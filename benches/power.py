"""Readout power: transistors, plus the logic's Liberty estimate."""

import re
import subprocess

import readout

# one whole drive period once the ring runs: from 0.15 us on, the average moves by
# less than 0.01 % with the window's start
START = 0.25e-6
PERIODS = 1
ESTIMATE = re.compile(r"^logic_power_mw = ([0-9.eE+-]+)$", re.M)


def logic_power():
    """The logic's power from OpenSTA on the synthesised netlist."""
    build = readout.folder() / "rtl"
    result = subprocess.run(["make", "-s", "-C", str(readout.ROOT / "rtl"), "power", f"BUILD={build}"],
                            capture_output=True, text=True, timeout=600)
    (readout.folder() / "power.log").write_text(result.stdout + result.stderr)
    found = ESTIMATE.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1:
        raise readout.BenchError(f"the logic's power estimate failed; see {readout.folder() / 'power.log'}")
    print("logic power is a Liberty estimate from OpenSTA, not a transistor simulation", flush=True)
    return float(found[0])


def bench():
    vdd = readout.supply()
    code = readout.trim_search(35, 1.3e-3, vdd).code

    # supply current over whole drive periods in normal mode
    stop = START + PERIODS * readout.PERIOD
    body = readout.readout(code, "normal", None, 35, 1.3e-3, vdd) + readout.kick() + ".save i(vdd)\n"
    control = (f"tran {readout.STEP:.3e} {stop + 5e-9:.4e}\n"
               f"meas tran supply_current avg i(vdd) from={START:.4e} to={stop:.4e}")
    figures, _ = readout.run("power", readout.deck("power", body, control))
    if "supply_current" not in figures:
        raise readout.BenchError("supply current was not measured")
    analog = -figures["supply_current"] * vdd * 1e3
    logic = logic_power()
    print(f"analog_power_mw = {analog:.4f}")
    print(f"logic_power_mw = {logic:.4f}")
    print(f"readout_power_mw = {analog + logic:.4f}")


readout.main(bench)
