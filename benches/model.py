"""Real-number model of the readout: parameters from the transistors, then resolution and delay.

At the corner, one transient of the three cells runs the trim search, then steps the
filter's input through its thermopile resistance in trim mode (the filter's own signal
is then near DC), then drives the filter at 1.17 MHz for three periods. The steps give
the model's free-running frequency, Kvco and delay; .noise at the trimmed code gives its
input noise, to which the thermopiles' own noise at the corner's temperature is added.
The model, run with the logic, then reads the same filter for its own phase delay, and
converts 256 times at 1 kSa/s for the resolution, taken over the conversions that give a
result; those that end with a flag are counted. It then runs 300 noiseless pairs of a
4-period calibration and a 4-period conversion at 35 and at 60 degrees, each pair from its
own starting point, for the largest error of a 4-period conversion. The three periods of
the transistors are the delay the model is held to.
"""

import math
import subprocess

import numpy as np

import readout
from measure import edges, etf, model_output, phase, step

MODEL = readout.ROOT / "build/model/yamber_phase_model"

# steps of the filter's input, in series with its tpp thermopile
# The ring settles to 0.5 % of a step 5 time constants after it (about 50 ns with the
# 9 to 10 ns group delay of the gm stage), so each line is fitted from 50 ns after its step
# to the next, 12 cycles at 250 MHz. 0.3 mV moves the ring 20 to 40 MHz, small beside the
# filter's own 0.65 mV, so the lines give the small-signal gain at the trimmed code.
STEP_LEVELS = [0.0, 0.3e-3, -0.3e-3, 0.0]
LEVEL_TIME = 0.1e-6
FIRST_LEVEL = 0.07e-6
STEP_SETTLE = 50e-9

# filter periods on transistors, read from half a period after the drive starts
# The filter model settles from its mean to the periodic state in the drive's first period.
# At typical a quarter period of settling read the delay 0.072 deg below half a period's
# (3.615 against 3.688 deg), half the agreement's limit, so the reading waits half a period,
# as core_response does. The model's record, settled over eight periods, is read over the
# same stretch of the period. The record ends 20 ns past the last period, which a ring
# above 50 MHz crosses with an edge.
PERIODS = 3
SETTLE_PERIODS = 0.5
TAIL = 20e-9

# thermopiles: two of 8 kOhm in the differential input
THERMOPILE_OHMS = 2 * 8e3
BOLTZMANN = 1.380649e-23

# model conversions: N = 2^10 periods a conversion, 256 conversions, a fixed seed
LOG2_PERIODS = 10
CONVERSIONS = 256
SEED = 20261221
CAL_CURRENT = 80e-9
MODEL_MINUTES = 20

# 4-period pairs, noiseless: a calibration conversion and a conversion, each started after
# 0 to 63 clocks drawn by the model bench, with the ring's f0 moved by up to 5 MHz each pair,
# at 35 and 60 degrees; the largest error against the filter's phase is the figure
PAIRS = 300
PAIR_LOG2_PERIODS = 2
PAIR_SPREAD_HZ = 5e6
PAIR_PHASES = (35, 60)


def stepped(spice, result, code, start, vdd):
    """Input steps, then three drive periods of the filter, in the trim search's transient.

    Returns the step bounds and the drive's first rising edge of the filter's periods.
    """
    if code != result.code:
        for line in readout.code_step(code, result.code, vdd, start):
            spice.command(line)

    # each step starts where the run stopped, with a real edge
    bounds = [start + FIRST_LEVEL]
    reached = spice.resume_to(bounds[0] + LEVEL_TIME)
    for old, new in zip(STEP_LEVELS, STEP_LEVELS[1:]):
        bounds.append(reached)
        spice.command(f"alter @voffset[pulse] = [ {old:.6e} {new:.6e} {reached:.6e} "
                      f"{readout.EDGE:.3e} {readout.EDGE:.3e} 1 2 ]")
        reached = spice.resume_to(reached + LEVEL_TIME)
    bounds.append(reached)
    print(f"input steps of {STEP_LEVELS[1] * 1e3:.2f} mV from {bounds[1] * 1e6:.3f} us", flush=True)

    # the drive leaves trim mode in a low half of its fast wave, so its pin has no glitch
    fast = readout.FAST_PERIOD
    drive_edge = (math.floor(reached / fast) + 1.6) * fast
    high = readout.PERIOD / 2 - readout.EDGE
    spice.command(f"alter @vdrive[pulse] = [ 0 {vdd} {drive_edge:.6e} {readout.EDGE:.3e} "
                  f"{readout.EDGE:.3e} {high:.6e} {readout.PERIOD:.6e} ]")
    end = drive_edge + (SETTLE_PERIODS + PERIODS) * readout.PERIOD
    spice.resume_to(end + TAIL)
    print(f"filter driven at 1.17 MHz from {drive_edge * 1e6:.3f} us", flush=True)
    return bounds, drive_edge


def transistor_run(filter_phase, vdd):
    """Trim search, steps and the filter's periods in one transient; returns the ring's edges."""
    def then(spice, result, code, start):
        bounds, drive_edge = stepped(spice, result, code, start, vdd)
        spice.command(f"wrdata {spice.where / 'clk.txt'} v(clk_cco)")
        return bounds, drive_edge, spice.where

    offset = f"pulse(0 0 1 {readout.EDGE:.3e} {readout.EDGE:.3e} 1 2)"
    longest = (FIRST_LEVEL + len(STEP_LEVELS) * LEVEL_TIME + 2 * readout.FAST_PERIOD
               + (SETTLE_PERIODS + PERIODS) * readout.PERIOD + 2 * TAIL)
    result, (bounds, drive_edge, where) = readout.trim_search(filter_phase, 1.3e-3, vdd, offset=offset,
                                                              name="transistors", then=then, then_time=longest)
    found = edges.edge_times(where / "clk.txt", vdd)
    return result, found, bounds, drive_edge


def filter_delay(found, drive_edge, filter_phase):
    """Readout phase delay against the filter over PERIODS periods from SETTLE_PERIODS after drive_edge."""
    reference = drive_edge + SETTLE_PERIODS * readout.PERIOD
    reading = phase.demodulated_phase(found, readout.PERIOD, reference, PERIODS,
                                      drive_phase=360 * SETTLE_PERIODS)
    return reading - etf.ideal_reading(filter_phase), reading


def run_model(name, arguments):
    """Run the model with the logic; return what it printed and its folder."""
    if not MODEL.is_file():
        raise readout.BenchError(f"{MODEL} is missing: run make model first")
    where = readout.folder() / name
    where.mkdir(parents=True, exist_ok=True)
    command = [str(MODEL)] + [f"+{key}={value}" for key, value in arguments.items()]
    (where / "command.txt").write_text(" ".join(command) + "\n")
    print(f"running the model: {name}", flush=True)
    try:
        done = subprocess.run(command, cwd=where, capture_output=True, text=True, timeout=MODEL_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise readout.BenchError(f"{name}: the model ran over {MODEL_MINUTES} minutes") from error
    (where / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise readout.BenchError(f"{name}: the model failed (exit {done.returncode}); see {where / 'run.log'}")
    return done.stdout, where


def bench():
    vdd = readout.supply()
    temperature = float(readout.setting("temp"))
    filter_phase = etf.law_phase(temperature)
    print(f"filter phase {filter_phase:.3f} deg at {temperature:g} C", flush=True)

    # transistors: trim, steps and three periods of the filter in one run
    result, found, bounds, drive_edge = transistor_run(filter_phase, vdd)
    steps = step.step_response(found, bounds, STEP_LEVELS, STEP_SETTLE)
    tau = float(np.mean(steps.delays))
    print("step delays: " + ", ".join(f"{delay * 1e9:.3f}" for delay in steps.delays) + " ns", flush=True)
    delay, reading = filter_delay(found, drive_edge, filter_phase)
    print(f"transistors read {reading:.4f} deg: delay {delay:.4f} deg", flush=True)

    # input noise at the trimmed code, and the thermopiles' own at the corner's temperature
    readout_noise, _ = readout.input_noise(result.code, vdd)
    thermopile_noise = math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * THERMOPILE_OHMS)
    noise = math.hypot(readout_noise, thermopile_noise)

    settings = {
        "f0_hz": f"{steps.free_running:.6e}",
        "kvco_hz_per_v": f"{steps.gain:.6e}",
        "tau_s": f"{tau:.6e}",
        "phase_deg": f"{filter_phase:.6f}",
        "cal_amplitude_v": f"{CAL_CURRENT * THERMOPILE_OHMS / 2:.6e}",
    }

    # the model's own phase delay, noiseless, read as the transistors' is
    printed, where = run_model("model_delay", {**settings, "noise_v_rthz": "0", "seed": SEED,
                                               "edges_file": "edges.txt", "edge_periods": PERIODS + 1})
    model_edges = model_output.read_times(where / "edges.txt")
    model_drive = model_output.read_times(where / "edges.txt.drive")[0]
    model_delay, model_reading = filter_delay(model_edges, model_drive, filter_phase)
    print(f"model reads {model_reading:.4f} deg: delay {model_delay:.4f} deg", flush=True)

    # 256 conversions with noise, after one calibration
    printed, where = run_model("model_conversions", {**settings, "noise_v_rthz": f"{noise:.6e}", "seed": SEED,
                                                     "conversions": CONVERSIONS, "log2_periods": LOG2_PERIODS})
    results, flagged = model_output.conversions(printed, CONVERSIONS)
    print(f"model calibration reads {model_output.calibration(printed):.4f} deg", flush=True)
    for number, over, no_signal in flagged:
        print(f"conversion {number} flagged: over {over}, no_signal {no_signal}", flush=True)
    if len(results) < CONVERSIONS // 2:
        raise readout.BenchError(f"{len(flagged)} of {CONVERSIONS} model conversions flagged: too few results")
    (readout.folder() / "conversions.txt").write_text("".join(f"{value:.6f}\n" for value in results))
    spread = float(np.std(results, ddof=1))

    # 4-period pairs from many starting points, noiseless
    pair_errors, pairs_flagged = {}, 0
    for pair_phase in PAIR_PHASES:
        printed, _ = run_model(f"model_pairs_{pair_phase}", {
            **settings, "phase_deg": f"{pair_phase:.6f}", "noise_v_rthz": "0", "seed": SEED,
            "pairs": PAIRS, "log2_periods": PAIR_LOG2_PERIODS, "f0_spread_hz": f"{PAIR_SPREAD_HZ:.6e}"})
        readings, pair_flagged = model_output.pairs(printed, PAIRS)
        if len(readings) == 0:
            raise readout.BenchError(f"every pair at {pair_phase} degrees was flagged")
        error, worst = model_output.worst_error(readings[:, 1], pair_phase)
        print(f"{len(readings)} pairs at {pair_phase} deg: calibrations {readings[:, 0].min():.3f} to "
              f"{readings[:, 0].max():.3f} deg, conversions {readings[:, 1].min():.3f} to "
              f"{readings[:, 1].max():.3f} deg, worst {worst:.3f}; {len(pair_flagged)} flagged", flush=True)
        pair_errors[pair_phase] = error
        pairs_flagged += len(pair_flagged)

    print(f"f0_mhz = {steps.free_running / 1e6:.4f}")
    print(f"kvco_mhz_per_mv = {abs(steps.gain) / 1e9:.3f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"readout_noise_nv = {readout_noise * 1e9:.4f}")
    print(f"thermopile_noise_nv = {thermopile_noise * 1e9:.4f}")
    print(f"transistor_delay_deg = {delay:.4f}")
    print(f"model_delay_deg = {model_delay:.4f}")
    print(f"delay_error_deg = {abs(model_delay - delay):.4f}")
    print(f"conversion_mean_deg = {float(np.mean(results)):.4f}")
    print(f"conversion_rms_deg = {spread:.5f}")
    print(f"flagged_conversions = {len(flagged)}")
    print(f"resolution_c = {spread / etf.law_slope(temperature):.4f}")
    for pair_phase, error in pair_errors.items():
        print(f"pair_error_{pair_phase}_deg = {error:.4f}")
    print(f"pairs_flagged = {pairs_flagged}")


readout.main(bench)
