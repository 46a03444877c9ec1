"""Trim bench."""

import readout


def bench():
    vdd = readout.supply()
    result = readout.trim_search(35, 1.3e-3, vdd)
    print(f"trimmed_mhz = {result.frequency / 1e6:.3f}")
    print(f"trim_code = {result.code}")


readout.main(bench)
