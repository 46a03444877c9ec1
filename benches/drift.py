"""Readout phase error over temperature after one calibration at 25 C.

One die at the corner's process and supply: at -40, 25 and 125 C the trim search runs
afresh (the trim rule of the datasheet) and the readout reads the filter at the
temperature law's phase over core_response's periods; at 25 C the calibration source is
read too. After that one calibration a conversion at T reads the filter's phase plus the
filter's delay at T less the calibration's delay at 25 C, so the error at T is that
difference; the drift is how far it moves from its value at 25 C.
"""

import core_response
import readout
from measure import etf

TEMPERATURES = (-40.0, 25.0, 125.0)
CALIBRATED_AT = 25.0


def bench():
    vdd = readout.supply()
    delays = {}
    calibration = None
    for temperature in TEMPERATURES:
        extra = f".temp {temperature:g}\n"
        law = etf.law_phase(temperature)
        tag = f"{temperature:+.0f}c"
        code = readout.trim_search(law, 1.3e-3, vdd, name=f"trim_{tag}", extra=extra).code
        reading = core_response.response(f"filter_{tag}", code, "normal", None, law, vdd, extra=extra)
        delays[temperature] = reading - etf.ideal_reading(law)
        if temperature == CALIBRATED_AT:
            calibration = core_response.response(f"calibration_{tag}", code, "fast", 22.5, law, vdd, extra=extra)
    if calibration is None:
        raise readout.BenchError("no calibration temperature among the runs")
    calibration_delay = calibration - 22.5
    errors = {}
    for temperature, delay in delays.items():
        errors[temperature] = delay - calibration_delay
        print(f"at {temperature:g} C: filter delay {delay:.4f} deg, error after the 25 C calibration "
              f"{errors[temperature]:.4f} deg", flush=True)
    print(f"calibration_delay_deg = {calibration_delay:.4f}")
    print(f"drift_deg = {max(abs(error - errors[CALIBRATED_AT]) for error in errors.values()):.4f}")
    print(f"worst_error_deg = {max(abs(error) for error in errors.values()):.4f}")


readout.main(bench)
