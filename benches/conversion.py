"""Conversion of the filter model less a calibration conversion, on transistors with the logic."""

import readout
from measure import etf, logic

LOGIC = readout.ROOT / "rtl/build/cosim/yamber_phase_cosim.so"
RESET = 50e-9
CAL_START = 200e-9
CAL_END = 7.6e-6
START = 7.8e-6
STOP = 16.0e-6
LOG2_PERIODS = 2
EDGE = 50e-12
BITS = 16

COSIM = """
* logic through d_cosim
.model control d_cosim simulation="{logic}"
.model to_digital adc_bridge in_low={low} in_high={high} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={half} input_load=1f t_rise=100p t_fall=100p

* bench clock and control inputs on the logic supply
vclk clk_source 0 pulse(0 {vddd} 0 {edge} {edge} 6.6167n 13.3333n)
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 {reset} 0 {reset_end} {vddd})
vstart start 0 pwl(0 0 {cal_start} 0 {cal_start_end} {vddd} {cal_stop} {vddd} {cal_stop_end} 0
+ {start} 0 {start_end} {vddd} {stop_start} {vddd} {stop_start_end} 0)
vcal cal_mode 0 pwl(0 {vddd} {cal_end} {vddd} {cal_end_end} 0)
vtrim trim_mode 0 0
vp3 p3 0 {p3}
vp2 p2 0 {p2}
vp1 p1 0 {p1}
vp0 p0 0 {p0}

ain [clk clk_cco rst_n start cal_mode trim_mode p3 p2 p1 p0]
+ [d_clk d_cco d_rst_n d_start d_cal d_trim d_p3 d_p2 d_p1 d_p0] to_digital
alogic [d_clk d_cco d_rst_n d_start d_cal d_trim d_p3 d_p2 d_p1 d_p0]
+ [d_drive d_cal_p d_cal_n d_busy d_done d_over d_no_signal d_bad_setting
+ {phase_bits} d_fc7 d_fc6 d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0] control
aout [d_drive d_cal_p d_cal_n d_busy d_done d_over d_no_signal {phase_bits}]
+ [drive_logic cal_p_logic cal_n_logic busy done over no_signal {phase_nodes}] to_analog

* logic pins into the readout through their wiring
rdrive drive_logic drive 200
rcalp cal_p_logic cal_p 200
rcaln cal_n_logic cal_n 200
"""


def logic_body(vdd):
    vddd = float(readout.setting("vddd", str(vdd)))
    bits = [f"d_ph{bit}" for bit in reversed(range(BITS))]
    nodes = [f"ph{bit}" for bit in reversed(range(BITS))]
    width = 26e-9
    return COSIM.format(
        logic=LOGIC, vddd=vddd, half=vddd / 2, low=0.4 * vddd, high=0.6 * vddd, edge=EDGE,
        reset=RESET, reset_end=RESET + EDGE,
        cal_start=CAL_START, cal_start_end=CAL_START + EDGE, cal_stop=CAL_START + width,
        cal_stop_end=CAL_START + width + EDGE, cal_end=CAL_END, cal_end_end=CAL_END + EDGE,
        start=START, start_end=START + EDGE, stop_start=START + width, stop_start_end=START + width + EDGE,
        p3=vddd * (LOG2_PERIODS >> 3 & 1), p2=vddd * (LOG2_PERIODS >> 2 & 1),
        p1=vddd * (LOG2_PERIODS >> 1 & 1), p0=vddd * (LOG2_PERIODS & 1),
        phase_bits=" ".join(bits), phase_nodes=" ".join(nodes)), vddd


def readout_with_logic(code, phase, amplitude, vdd):
    """The readout with its logic pins taken from the logic, not from sources."""
    body = readout.readout(code, "normal", None, phase, amplitude, vdd)
    kept = [line for line in body.splitlines()
            if not line.startswith(("vdrive", "rdrive", "vcalp", "rcalp", "vcaln", "rcaln"))]
    logic, vddd = logic_body(vdd)
    return "\n".join(kept) + "\n" + logic, vddd


def bench():
    if not LOGIC.is_file():
        raise readout.BenchError(f"{LOGIC} is missing: run make cosim first")
    vdd = readout.supply()
    filter_phase = float(readout.setting("phase", "35"))
    amplitude = float(readout.setting("amplitude", "1.3e-3"))
    code = readout.trim_search(filter_phase, amplitude, vdd).code

    # calibration conversion, then the filter's conversion
    body, vddd = readout_with_logic(code, filter_phase, amplitude, vdd)
    body += readout.kick()
    probes = " ".join(f"ph{bit}" for bit in range(BITS))
    body += f".save clk_cco drive cal_p cal_n busy done over no_signal {probes}\n"
    control = [f"tran 100p {STOP:.4e}"]
    for name, at in (("cal", CAL_END - 50e-9), ("end", STOP - 10e-9)):
        for node in ("busy", "done", "over", "no_signal"):
            control.append(f"meas tran {name}_{node} find v({node}) at={at:.4e}")
    for bit in range(BITS):
        control.append(f"meas tran bit{bit} find v(ph{bit}) at={STOP - 10e-9:.4e}")
    figures, _ = readout.run("conversion", readout.deck("conversion", body, "\n".join(control)), minutes=55)

    # read the logic's outputs
    def high(name):
        if name not in figures:
            raise readout.BenchError(f"{name} was not measured")
        return logic.bit(figures[name], vddd) == 1

    reading = logic.phase_degrees([figures.get(f"bit{index}") for index in range(BITS)], vddd)
    print(f"calibration: done {int(high('cal_done'))}, busy {int(high('cal_busy'))}, "
          f"no_signal {int(high('cal_no_signal'))}, over {int(high('cal_over'))}", flush=True)
    print(f"conversion: done {int(high('end_done'))}, busy {int(high('end_busy'))}, "
          f"phase {reading:.3f} deg against the model's {filter_phase} deg", flush=True)
    if not high("cal_done") or not high("end_done") or high("end_busy"):
        raise readout.BenchError("a conversion did not finish")
    print(f"no_signal = {int(high('end_no_signal'))}")
    print(f"over = {int(high('end_over'))}")
    if amplitude > 0:
        print(f"reading_deg = {reading:.4f}")
        print(f"error_deg = {abs(reading - filter_phase):.4f}")

        # a delay-free readout reads the model's harmonics too, so this much is the model's own
        print(f"ideal_reading_deg = {etf.ideal_reading(filter_phase):.4f}")


readout.main(bench)
