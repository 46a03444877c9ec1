* Conversion control through d_cosim, smoke test

* Verilator model from make -C rtl cosim; run ngspice in that build folder
.model control d_cosim simulation="./yamber_phase_cosim.so"

* bridges with explicit thresholds, delays and edges
.model to_digital adc_bridge in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f
+ t_rise=100p t_fall=100p

* 75 MHz clock and a 250 MHz ring, 50 ps edges
vclk clk 0 pulse(0 1.2 0 50p 50p 6.6167n 13.3333n)
vcco cco 0 pulse(0 1.2 1.1n 50p 50p 1.95n 4n)

* reset, TRIM with one start, then a short conversion with log2_periods = 2
vrst rst_n 0 pwl(0 0 50n 0 50.05n 1.2)
vtrim trim 0 pwl(0 1.2 3.3u 1.2 3.30005u 0)
vstart start 0 pwl(0 0 200n 0 200.05n 1.2 226n 1.2 226.05n 0
+ 3.5u 0 3.50005u 1.2 3.526u 1.2 3.52605u 0)
vcal cal 0 0
vp3 p3 0 0
vp2 p2 0 0
vp1 p1 0 1.2
vp0 p0 0 0

* input vector, most significant first: clk clk_cco rst_n start cal_mode trim_mode log2_periods[3:0]
ain [clk cco rst_n start cal trim p3 p2 p1 p0]
+ [d_clk d_cco d_rst_n d_start d_cal d_trim d_p3 d_p2 d_p1 d_p0] to_digital

* output vector, most significant first: drive cal_p cal_n cal_dump busy done over no_signal
* bad_setting phase[15:0] freq_count[7:0]
alogic [d_clk d_cco d_rst_n d_start d_cal d_trim d_p3 d_p2 d_p1 d_p0]
+ [d_drive d_cal_p d_cal_n d_cal_dump d_busy d_done d_over d_no_signal d_bad_setting
+ d_ph15 d_ph14 d_ph13 d_ph12 d_ph11 d_ph10 d_ph9 d_ph8 d_ph7 d_ph6 d_ph5 d_ph4 d_ph3 d_ph2 d_ph1 d_ph0
+ d_fc7 d_fc6 d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0] control

aout [d_drive d_cal_p d_cal_n d_cal_dump d_busy d_done d_no_signal
+ d_fc7 d_fc6 d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0]
+ [drive cal_p cal_n cal_dump busy done no_signal fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0] to_analog

* the pins' loads
cdrive drive 0 10f
ccalp cal_p 0 10f
ccaln cal_n 0 10f
ccaldump cal_dump 0 10f

.control
set num_threads=1
save drive cal_p cal_n cal_dump busy done no_signal fc7 fc6 fc5 fc4 fc3 fc2 fc1 fc0
tran 0.2n 8u

* TRIM result after its done
meas tran trim_done find v(done) at=3.2u
meas tran b7 find v(fc7) at=3.2u
meas tran b6 find v(fc6) at=3.2u
meas tran b5 find v(fc5) at=3.2u
meas tran b4 find v(fc4) at=3.2u
meas tran b3 find v(fc3) at=3.2u
meas tran b2 find v(fc2) at=3.2u
meas tran b1 find v(fc1) at=3.2u
meas tran b0 find v(fc0) at=3.2u
let freq_count = 128 * (b7 gt 0.6) + 64 * (b6 gt 0.6) + 32 * (b5 gt 0.6) + 16 * (b4 gt 0.6) + 8 * (b3 gt 0.6) + 4 * (b2 gt 0.6) + 2 * (b1 gt 0.6) + (b0 gt 0.6)
echo "freq_count = $&freq_count"

* drive pin: 37.5 MHz in TRIM, 1.17 MHz afterwards, calibration source dumped throughout
meas tran trim_drive_period trig v(drive) val=0.6 rise=10 targ v(drive) val=0.6 rise=11
meas tran drive_period trig v(drive) val=0.6 rise=1 td=3.4u targ v(drive) val=0.6 rise=2 td=3.4u
meas tran drive_rise trig v(drive) val=0.12 rise=1 td=3.4u targ v(drive) val=1.08 rise=1 td=3.4u
meas tran cal_p_max max v(cal_p)
meas tran cal_n_max max v(cal_n)
meas tran cal_dump_min min v(cal_dump) from=10n

* the conversion sees a ring without signal, so it must end with no_signal
meas tran end_done find v(done) at=7.9u
meas tran end_no_signal find v(no_signal) at=7.9u
meas tran end_busy find v(busy) at=7.9u

let ok_freq = (freq_count ge 53) and (freq_count le 54)
let ok_drive = (abs(trim_drive_period - 26.667e-9) lt 0.1e-9) and (abs(drive_period - 853.33e-9) lt 0.5e-9)
let ok_source = (cal_p_max lt 0.1) and (cal_n_max lt 0.1) and (cal_dump_min gt 1.1)
let ok_end = (trim_done gt 0.6) and (end_done gt 0.6) and (end_no_signal gt 0.6) and (end_busy lt 0.6)
let cosim_check = ok_freq and ok_drive and ok_source and ok_end
let drive_period_ns = drive_period * 1e9
echo "drive_period_ns = $&drive_period_ns"
echo "cosim_check = $&cosim_check"
.endc

.end
