"""Trim held over a 5 K change of the die temperature.

The trim search runs at the corner's temperature; the code it picks is then held while
the die is 5 K colder and 5 K warmer, and the ring's frequency in trim mode is read at
each, as a die trimmed once would run until the next trim (design review case 14: the
trim search and a calibration conversion run after every 5 K change).
"""

import readout
from measure import edges

CHANGE_K = 5.0
# read from 0.3 us after the ring's kick, when its start has settled to well under 1 %
# at slow_cold; a run at the search's own temperature shows what is left of the start
START = 0.3e-6
STOP = 0.4e-6


def held(code, vdd, temperature, name):
    """Ring frequency in trim mode at a code, the die at temperature."""
    body = readout.readout(code, "fast", None, 35, 1.3e-3, vdd) + readout.kick() + ".save v(clk_cco)\n"
    control = f"option temp={temperature:g}\ntran {readout.STEP:.3e} {STOP + 10 * readout.STEP:.4e}\nwrdata clk.txt v(clk_cco)"
    _, where = readout.run(name, readout.deck(f"trim code {code} held at {temperature:g} C", body, control))
    found = edges.edge_times(where / "clk.txt", vdd)
    return edges.frequency(found, START, STOP)


def bench():
    vdd = readout.supply()
    temperature = float(readout.setting("temp"))
    result = readout.trim_search(35, 1.3e-3, vdd)
    same = held(result.code, vdd, temperature, "same")
    colder = held(result.code, vdd, temperature - CHANGE_K, "colder")
    warmer = held(result.code, vdd, temperature + CHANGE_K, "warmer")
    print(f"code {result.code}: search {result.frequency / 1e6:.2f} MHz, held {same / 1e6:.2f} MHz at "
          f"{temperature:g} C, {colder / 1e6:.2f} MHz {CHANGE_K:g} K colder, "
          f"{warmer / 1e6:.2f} MHz {CHANGE_K:g} K warmer", flush=True)
    print(f"held_same_mhz = {same / 1e6:.3f}")
    print(f"trimmed_mhz = {result.frequency / 1e6:.3f}")
    print(f"held_low_mhz = {min(colder, warmer) / 1e6:.3f}")
    print(f"held_high_mhz = {max(colder, warmer) / 1e6:.3f}")


readout.main(bench)
