"""Core response to the filter model and to the calibration source."""

import readout
from measure import edges, etf, phase

SETTLE_PERIODS = 1
PERIODS = 3


def response(name, code, drive, cal, filter_phase, vdd):
    """Reading of the ring's clk_cco over three drive periods after settling.

    The drive's rising edges fall on whole periods from 0, so the reading starts at one.
    The record runs 200 ns past the last period, so a ring slowed near a stall still has
    an edge after it.
    """
    reference = SETTLE_PERIODS * readout.PERIOD
    stop = reference + PERIODS * readout.PERIOD + 200e-9
    body = readout.readout(code, drive, cal, filter_phase, 1.3e-3, vdd) + readout.kick() + ".save v(clk_cco)\n"
    control = f"tran 100p {stop:.4e}\nwrdata clk.txt v(clk_cco)"
    _, where = readout.run(name, readout.deck(name, body, control))
    found = edges.edge_times(where / "clk.txt", vdd)
    reading = phase.demodulated_phase(found, readout.PERIOD, reference, PERIODS)
    print(f"{name}: reads {reading:.3f} deg", flush=True)
    return reading


def bench():
    vdd = readout.supply()
    filter_phase = float(readout.setting("phase", "35"))
    code = readout.trim_search(filter_phase, 1.3e-3, vdd).code

    # filter model in normal mode, then the calibration source
    reading = response("filter", code, "normal", None, filter_phase, vdd)
    calibration = response("calibration", code, "fast", 22.5, filter_phase, vdd)

    delays = phase.readout_delays(reading, etf.ideal_reading(filter_phase), calibration)
    print(f"calibration_delay_deg = {delays.calibration_delay:.4f}")
    print(f"phase_delay_deg = {delays.delay:.4f}")
    print(f"residual_deg = {abs(delays.residual):.4f}")


readout.main(bench)
