"""Core response to the filter model and to the calibration source."""

import headroom
import readout
from measure import edges, etf, phase

# Read from the drive's first falling edge: at typical, half a period of settling moves
# the residual by 0.003 deg from a whole period's, and a quarter period by 0.022 deg.
# Two periods read the delay within 0.023 deg and the residual within 0.027 deg of three,
# over 22 earlier records of filter and calibration runs at the five corners and both phases.
SETTLE_PERIODS = 0.5
PERIODS = 2
TAIL = 20e-9


def response(name, code, drive, cal, filter_phase, vdd, devices=None, extra=""):
    """Reading of the ring's clk_cco over PERIODS drive periods after settling.

    The drive's rising edges fall on whole periods from 0; a reading that starts
    SETTLE_PERIODS after one is told the drive's phase there.
    The record runs 20 ns past the last period, so a ring slowed to 50 MHz still has an
    edge after it; the ring's least frequency through the filter's signal is held above
    55 MHz by the offset bench's row. With devices, the gm stage's headroom is recorded and averaged over the
    same periods, and its margins printed. extra holds more deck lines, such as a .temp
    card.
    """
    reference = SETTLE_PERIODS * readout.PERIOD
    end = reference + PERIODS * readout.PERIOD
    stop = end + TAIL
    body = readout.readout(code, drive, cal, filter_phase, 1.3e-3, vdd) + readout.kick() + ".save v(clk_cco)\n" + extra
    control = f"tran {readout.STEP:.3e} {stop:.4e}\nwrdata clk.txt v(clk_cco)"
    if devices:
        vectors = headroom.saved(devices)
        body += "".join(f".save {vector}\n" for vector in vectors)
        control += f"\nwrdata headroom.txt {' '.join(vectors)}"
    _, where = readout.run(name, readout.deck(name, body, control))
    if devices:
        margins = headroom.margins(where / "headroom.txt", devices, reference, end)
        for margin, value in margins.items():
            print(f"{margin}_margin = {value:.5f}")
    found = edges.edge_times(where / "clk.txt", vdd)
    reading = phase.demodulated_phase(found, readout.PERIOD, reference, PERIODS, drive_phase=360 * SETTLE_PERIODS)
    print(f"{name}: reads {reading:.3f} deg", flush=True)
    return reading


def bench():
    vdd = readout.supply()
    filter_phase = float(readout.setting("phase", "35"))
    devices = headroom.probes()
    code = readout.trim_search(filter_phase, 1.3e-3, vdd).code

    # filter model in normal mode, with the gm stage's headroom, then the calibration source
    reading = response("filter", code, "normal", None, filter_phase, vdd, devices)
    calibration = response("calibration", code, "fast", 22.5, filter_phase, vdd)

    delays = phase.readout_delays(reading, etf.ideal_reading(filter_phase), calibration)
    print(f"calibration_delay_deg = {delays.calibration_delay:.4f}")
    print(f"phase_delay_deg = {delays.delay:.4f}")
    print(f"residual_deg = {abs(delays.residual):.4f}")


if __name__ == "__main__":
    readout.main(bench)
