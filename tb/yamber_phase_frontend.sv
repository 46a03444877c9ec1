// Behavioural analog front end

`timescale 1ns / 1fs

module yamber_phase_frontend (
  input  logic drive,
  input  logic cal_p,
  output logic clk_cco
);

  localparam real PI          = 3.14159265358979;
  localparam real DRIVE_GHZ   = 0.075 / 64.0;
  localparam real OMEGA       = 2.0 * PI * DRIVE_GHZ;
  localparam real SLOW_HIGH_NS = 100.0;

  // front-end settings, changed by the bench between cases
  real free_running_mhz = 250.0;
  real filter_phase_deg = 45.0;
  real readout_delay_deg = 2.5;
  real filter_gain = 0.93;
  real cal_gain = 1.1;
  real noise_deg = 0.0;
  int  noise_seed = 11;
  bit  stopped = 1'b0;

  // latest reference edges
  real drive_rise_ns = 0.0;
  real drive_fall_ns = 0.0;
  real drive_high_ns = 0.0;
  real cal_rise_ns = -1.0e9;

  always @(posedge drive) begin
    drive_rise_ns = $realtime;
  end

  always @(negedge drive) begin
    drive_fall_ns = $realtime;
    drive_high_ns = drive_fall_ns - drive_rise_ns;
  end

  always @(posedge cal_p) begin
    cal_rise_ns = $realtime;
  end

  // peak deviation in GHz for a gain in counts per degree: G = deviation T / 90
  function automatic real deviation_ghz(input real gain);
    return 90.0 * gain * DRIVE_GHZ;
  endfunction

  function automatic real filter_deviation();
    // the filter passes no 1.17 MHz signal while the drive pin runs at 37.5 MHz
    if (drive_high_ns < SLOW_HIGH_NS)
      return 0.0;
    return deviation_ghz(filter_gain);
  endfunction

  function automatic real cal_deviation(input real t);
    if (t - cal_rise_ns > 1000.0)
      return 0.0;
    return deviation_ghz(cal_gain);
  endfunction

  function automatic real wrap(input real x);
    real y;
    y = x - 2.0 * PI * $floor(x / (2.0 * PI));
    return y;
  endfunction

  // oscillator phase in cycles: sine from the filter, square from the calibration source
  function automatic real cycles(input real t);
    real filter_arg;
    real cal_arg;
    real triangle;
    filter_arg = OMEGA * (t - drive_rise_ns) - (filter_phase_deg + readout_delay_deg) * PI / 180.0;
    cal_arg = wrap(OMEGA * (t - cal_rise_ns) - readout_delay_deg * PI / 180.0);
    triangle = (cal_arg <= PI) ? cal_arg : 2.0 * PI - cal_arg;
    return free_running_mhz * 1.0e-3 * t
         - filter_deviation() * $cos(filter_arg) / OMEGA
         + cal_deviation(t) * triangle / OMEGA;
  endfunction

  function automatic real frequency(input real t);
    real filter_arg;
    real cal_arg;
    filter_arg = OMEGA * (t - drive_rise_ns) - (filter_phase_deg + readout_delay_deg) * PI / 180.0;
    cal_arg = wrap(OMEGA * (t - cal_rise_ns) - readout_delay_deg * PI / 180.0);
    return free_running_mhz * 1.0e-3
         + filter_deviation() * $sin(filter_arg)
         + cal_deviation(t) * ((cal_arg <= PI) ? 1.0 : -1.0);
  endfunction

  // white frequency noise, noise_deg rms a drive period in phase at the filter gain
  function automatic real half_cycle();
    real per_period;
    real half_cycles;
    real step;
    if (noise_deg <= 0.0)
      return 0.5;
    per_period = filter_gain * noise_deg;
    half_cycles = 2.0 * free_running_mhz * 1.0e-3 * 64.0 / 0.075;
    step = 0.5 + per_period / $sqrt(half_cycles) * $itor($dist_normal(noise_seed, 0, 1000000)) * 1.0e-6;
    // a rare deep draw must not stop or reverse the oscillator
    return (step < 0.1) ? 0.1 : step;
  endfunction

  // next half-cycle edge by safeguarded Newton iteration
  function automatic real next_edge(input real t_last);
    real target;
    real low;
    real high;
    real t;
    real error;
    real f_min;
    real step;
    int  i;
    step = half_cycle();
    target = cycles(t_last) + step;
    f_min = free_running_mhz * 1.0e-3 - filter_deviation() - deviation_ghz(cal_gain);
    if (f_min < 0.01)
      f_min = 0.01;
    low = t_last;
    high = t_last + step / f_min;
    t = t_last + step / frequency(t_last);
    for (i = 0; i < 60; i++) begin
      if (t <= low || t >= high)
        t = 0.5 * (low + high);
      error = cycles(t) - target;
      if (error > 1.0e-9)
        high = t;
      else if (error < -1.0e-9)
        low = t;
      else
        break;
      t = t - error / frequency(t);
    end
    return t;
  endfunction

  initial begin
    real t_last;
    real t_next;
    clk_cco = 1'b0;
    t_last = 0.0;
    forever begin
      if (stopped || free_running_mhz <= 0.0) begin
        clk_cco = 1'b0;
        wait (!stopped && free_running_mhz > 0.0);
        t_last = $realtime;
      end
      t_next = next_edge(t_last);
      if (t_next <= $realtime)
        $fatal(1, "front end: no forward edge at %.3f ns", $realtime);
      #(t_next - $realtime);
      clk_cco = !clk_cco;
      t_last = t_next;
    end
  end

endmodule
