"""Conversion of the filter model less a calibration conversion, on transistors with the logic."""

import readout
from measure import etf, logic

LOGIC = readout.ROOT / "rtl/build/cosim/yamber_phase_cosim.so"
CLOCK_HZ = 75e6
RESET = 50e-9
CAL_START = 200e-9
START_WIDTH = 2 / CLOCK_HZ
LOG2_PERIODS = 2
BITS = 16

# A calibration started at CAL_START runs from the drive edge at 0.92 us and raises done at
# 7.63 us (two clocks later for each code above 1 in its last period), so the filter's
# conversion, started at CONVERSION_START with CAL_MODE left two clocks before, begins at the
# drive edge at 8.60 us and raises done at 15.33 to 15.41 us. The run stops once done rises
# again, and a run that reaches its limit has failed.
CONVERSION_START = 7.75e-6
CONVERSION_LIMIT = 15.7e-6

# With no signal the probes end the filter's conversion, started at CAL_START, at 3.93 us.
FLAGGED_LIMIT = 4.5e-6

# logic inputs, in the order of the wrapper's input vector
INPUTS = ["d_clk", "d_rst_n", "d_start", "d_cal", "d_trim", "d_p3", "d_p2", "d_p1", "d_p0"]
STATUS = ["d_busy", "d_done", "d_over", "d_no_signal", "d_bad_setting"]
PHASE = [f"d_ph{bit}" for bit in range(BITS)]

COSIM = """
* logic through d_cosim
* Only the pins that drive analog nodes are bridged to analog, and only clk_cco into the
* logic; the bench's inputs come from a digital source and the status stays digital.
.model control d_cosim simulation="{logic}"
.model to_digital adc_bridge in_low={low} in_high={high} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={half} input_load=1f t_rise=100p t_fall=100p
.model bench_inputs d_source input_file="{inputs}"

ainputs [{inputs_nodes}] bench_inputs
acco [clk_cco] [d_cco] to_digital
alogic [d_clk d_cco d_rst_n d_start d_cal d_trim d_p3 d_p2 d_p1 d_p0]
+ [d_drive d_cal_p d_cal_n d_cal_dump {status_nodes}
+ {phase_nodes} d_fc7 d_fc6 d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0] control
aout [d_drive d_cal_p d_cal_n d_cal_dump] [drive_logic cal_p_logic cal_n_logic cal_dump_logic] to_analog

* logic pins into the readout through their wiring
rdrive drive_logic drive 200
rcalp cal_p_logic cal_p 200
rcaln cal_n_logic cal_n 200
rcaldump cal_dump_logic cal_dump 200
"""


def input_vectors(calibrate, stop, delay=0.0):
    """d_source lines for the logic's inputs: the 75 MHz clock, reset, mode and start.

    With calibrate, a calibration conversion starts at CAL_START and the filter's
    conversion at CONVERSION_START; without, the filter's conversion starts at CAL_START.
    delay moves reset, starts and modes later by that time: the logic's drive edges then
    fall at another phase of the ring, which starts at time 0.
    """
    changes = {}

    # move every input a quarter clock past a rising edge, so none races the clock
    def level(time, column, value):
        if column > 0:
            time = (int(time * CLOCK_HZ) + 0.25) / CLOCK_HZ
        changes.setdefault(round(time * 1e15), {})[column] = value

    half = 0.5 / CLOCK_HZ
    edge = 0
    while edge * half <= stop:
        level(edge * half, 0, 1 - edge % 2)
        edge += 1
    level(0, 1, 0)
    level(RESET + delay, 1, 1)
    for column in range(2, len(INPUTS)):
        level(0, column, 0)
    starts = [CAL_START, CONVERSION_START] if calibrate else [CAL_START]
    for time in starts:
        level(time + delay, 2, 1)
        level(time + delay + START_WIDTH, 2, 0)
    if calibrate:
        level(0, 3, 1)
        level(CONVERSION_START + delay - 2 / CLOCK_HZ, 3, 0)
    for bit in range(4):
        level(0, 5 + bit, LOG2_PERIODS >> (3 - bit) & 1)

    state = [0] * len(INPUTS)
    lines = []
    for key in sorted(changes):
        for column, value in changes[key].items():
            state[column] = value
        lines.append(f"{key * 1e-15:.9e} " + " ".join(f"{value}s" for value in state))
    return "\n".join(lines) + "\n"


def logic_body(vdd, inputs):
    vddd = float(readout.setting("vddd", str(vdd)))
    return COSIM.format(
        logic=LOGIC, vddd=vddd, half=vddd / 2, low=0.4 * vddd, high=0.6 * vddd, inputs=inputs,
        inputs_nodes=" ".join(INPUTS), status_nodes=" ".join(STATUS),
        phase_nodes=" ".join(reversed(PHASE)))


def readout_with_logic(code, phase, amplitude, vdd, inputs):
    """The readout with its logic pins taken from the logic, not from sources."""
    body = readout.readout(code, "normal", None, phase, amplitude, vdd)
    kept = [line for line in body.splitlines()
            if not line.startswith(("vdrive", "rdrive", "vcalp", "rcalp", "vcaln", "rcaln", "vcaldump", "rcaldump"))]
    return "\n".join(kept) + "\n" + logic_body(vdd, inputs)


def bench():
    if not LOGIC.is_file():
        raise readout.BenchError(f"{LOGIC} is missing: run make cosim first")
    vdd = readout.supply()
    filter_phase = float(readout.setting("phase", "35"))
    amplitude = float(readout.setting("amplitude", "1.3e-3"))
    delay = int(readout.setting("start_clocks", "0")) / CLOCK_HZ
    print(f"trim search on the filter model at {filter_phase:g} degrees", flush=True)
    code = readout.trim_search(filter_phase, amplitude, vdd).code

    # a calibration conversion, then the filter's; with no signal the filter's alone
    calibrate = amplitude > 0
    start = (CONVERSION_START if calibrate else CAL_START) + delay
    limit = (CONVERSION_LIMIT if calibrate else FLAGGED_LIMIT) + delay
    where = readout.folder() / "conversion"
    where.mkdir(parents=True, exist_ok=True)
    inputs = where / "inputs.txt"
    inputs.write_text(input_vectors(calibrate, limit, delay))

    body = readout_with_logic(code, filter_phase, amplitude, vdd, inputs) + readout.kick()
    body += ".save clk_cco drive cal_p cal_n cal_dump\n"
    control = [f"stop when time > {start + 50e-9:.4e} when d_done > 0.5",
               f"tran 100p {limit:.4e}",
               "let reached = time[length(time) - 1]",
               "print reached",
               "eprint " + " ".join(STATUS + PHASE)]
    if calibrate:
        print(f"calibration conversion (CAL_MODE, 22.5 deg) from {(CAL_START + delay) * 1e6:.3f} us, then the "
              f"{2 ** LOG2_PERIODS}-period conversion from {start * 1e6:.3f} us, "
              f"in one transient through the logic up to {limit * 1e6:.2f} us", flush=True)
    else:
        print(f"{2 ** LOG2_PERIODS}-period conversion from {start * 1e6:.3f} us, "
              f"in one transient through the logic up to {limit * 1e6:.2f} us", flush=True)
    figures, where = readout.run("conversion", readout.deck("conversion", body, "\n".join(control)),
                                 minutes=70)

    # read the logic's outputs at each done
    if "reached" not in figures:
        raise readout.BenchError("the run printed no end time")
    table = logic.event_table((where / "run.log").read_text())
    finished = [time for time in logic.rises(table, "d_done") if time > CAL_START + delay]
    expected = 2 if calibrate else 1
    if len(finished) != expected:
        raise readout.BenchError(f"{len(finished)} conversions finished, not {expected}, "
                                 f"by {figures.get('reached', 0) * 1e6:.3f} us")
    if calibrate and finished[0] > start:
        raise readout.BenchError(f"the calibration ended at {finished[0] * 1e6:.3f} us, "
                                 f"after the conversion's start")
    results = []
    for time in finished:
        states = logic.states_at(table, time)
        if any(states[name] not in (0, 1) for name in STATUS):
            raise readout.BenchError(f"a status output is unknown at {time * 1e6:.3f} us: {states}")
        reading = logic.phase_degrees([states[name] for name in PHASE])
        results.append((time, states, reading))
        print(f"done at {time * 1e6:.3f} us: phase {reading:.4f} deg, busy {states['d_busy']}, "
              f"over {states['d_over']}, no_signal {states['d_no_signal']}, "
              f"bad_setting {states['d_bad_setting']}", flush=True)
    print(f"run stopped at {figures['reached'] * 1e6:.3f} us", flush=True)

    time, states, reading = results[-1]
    if calibrate:
        print(f"reading: calibration {results[0][2]:.4f} deg, conversion {reading:.4f} deg "
              f"against the filter model's {filter_phase:g} deg", flush=True)
    print(f"no_signal = {states['d_no_signal']}")
    print(f"over = {states['d_over']}")
    if calibrate:
        print(f"calibration_deg = {results[0][2]:.4f}")
        print(f"reading_deg = {reading:.4f}")
        print(f"error_deg = {abs(reading - filter_phase):.4f}")

        # a delay-free readout reads the model's harmonics too, so this much is the model's own
        print(f"ideal_reading_deg = {etf.ideal_reading(filter_phase):.4f}")


readout.main(bench)
