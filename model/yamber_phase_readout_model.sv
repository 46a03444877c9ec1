// Real-number model of the analog phase readout: filter, calibration source, gm stage, ring

// Femtosecond units: every delay is a whole number of femtoseconds that this model
// rounds itself, so Icarus and Verilator put each edge at the same time.
`timescale 1fs / 1fs

module yamber_phase_readout_model (
  input  logic drive,
  input  logic cal_p,
  input  logic cal_n,
  output logic clk_cco
);

  localparam real PI       = 3.14159265358979323846;
  localparam real DRIVE_HZ = 75.0e6 / 64.0;
  localparam real FS       = 1.0e-15;
  localparam real PER_FS   = 1.0e15;

  // a ring whose frequency is at or below this is stopped; 12 MHz still runs
  localparam real FLOOR_HZ = 1.0e6;
  // a stopped ring looks at its input again this often
  localparam longint STOPPED_POLL_FS = 64'd1000000;

  // settings, written by the bench
  real f0_hz = 250.0e6;              // free-running frequency at the trimmed code
  real kvco_hz_per_v = 150.0e9;      // differential input to frequency
  real tau_s = 9.5e-9;               // gm stage and input network, one first-order lag
  real noise_v_rthz = 0.0;           // one-sided input-referred white noise, readout and thermopiles
  int unsigned seed = 1;             // noise generator; a new value restarts the sequence
  real filter_phase_deg = 45.0;      // filter phase at the drive frequency, 0 to 270
  real filter_amplitude_vpp = 1.3e-3; // differential emf at the fundamental, peak to peak
  real cal_amplitude_v = 0.64e-3;    // calibration source at the input, +A on cal_p, -A on cal_n

  // filter: three equal thermal sections after the heater, x' = (x_prev - x) / tau_th,
  // held as its state at the last drive edge
  real heat = 0.5;                   // heater since that edge, (drive/vdd)^2; its mean before the first edge
  real edge_s = 0.0;                 // time of that edge
  real dev1 = 0.0;                   // x_i - heat at that edge
  real dev2 = 0.0;
  real dev3 = 0.0;
  real tau_th_s = 0.0;               // section time constant since that edge
  real rate_th_hz = 0.0;             // 1 / tau_th, 0 for no lag
  real scale_v = 0.0;                // volts a unit of x3 about its mean, since that edge
  bit  drive_started = 1'b0;

  // readout state at state_s
  real state_s = 0.0;
  real lag_v = 0.0;                  // y, the lag's output, y' = (u - y) / tau
  real cal_v = 0.0;                  // calibration square wave at the input
  real noise_v = 0.0;                // noise sample held over this half cycle
  real cycles = 0.0;                 // ring phase in cycles since the last half-cycle edge
  bit  running = 1'b0;

  // noise generator: xorshift64 and the polar Box-Muller, the same sequence in every simulator
  bit [63:0]   rng = 64'd0;
  int unsigned rng_seed = 0;
  bit          rng_loaded = 1'b0;

  function automatic void reseed();
    bit [63:0] z;
    // splitmix64 of the seed, so near seeds give unrelated sequences
    z = {32'd0, seed} + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    rng = (z == 64'd0) ? 64'd1 : z;
    rng_seed = seed;
    rng_loaded = 1'b1;
  endfunction

  // uniform in (0, 1], 53 bits
  function automatic real uniform();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 7);
    rng = rng ^ (rng << 17);
    return (real'(rng >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  // Gaussian samples by Marsaglia's polar form of Box-Muller: a point drawn inside the
  // unit circle gives two independent samples, with no sine or cosine
  real gauss_spare = 0.0;
  bit  gauss_held = 1'b0;

  function automatic real gauss();
    real v1;
    real v2;
    real r2;
    real factor;
    if (!rng_loaded || seed != rng_seed) begin
      reseed();
      gauss_held = 1'b0;
    end
    if (gauss_held) begin
      gauss_held = 1'b0;
      return gauss_spare;
    end
    do begin
      v1 = 2.0 * uniform() - 1.0;
      v2 = 2.0 * uniform() - 1.0;
      r2 = v1 * v1 + v2 * v2;
    end while (r2 >= 1.0 || r2 == 0.0);
    factor = $sqrt(-2.0 * $ln(r2) / r2);
    gauss_spare = v2 * factor;
    gauss_held = 1'b1;
    return v1 * factor;
  endfunction

  // differential emf at time t: amplitude pi / (4 cos^3(phase/3)) (x3 - mean), the
  // mean being the heater's duty, 0.5; between drive edges, with s = (t - edge) / tau_th,
  // d3 = (d3(0) + d2(0) s + d1(0) s^2/2) e^-s
  function automatic real filter_v(input real t);
    real s;
    if (rate_th_hz <= 0.0)
      return scale_v * (heat - 0.5);
    s = (t - edge_s) * rate_th_hz;
    return scale_v * (heat - 0.5 + (dev3 + dev2 * s + 0.5 * dev1 * s * s) * $exp(-s));
  endfunction

  // drive edge: the chain's exact state now, then the new heater and the present settings
  function automatic void drive_edge(input real t, input real heat_new);
    real s;
    real e;
    real d1;
    real d2;
    real d3;
    real lag;
    d1 = 0.0;
    d2 = 0.0;
    d3 = 0.0;
    if (rate_th_hz > 0.0) begin
      s = (t - edge_s) * rate_th_hz;
      e = $exp(-s);
      d1 = dev1 * e;
      d2 = (dev2 + dev1 * s) * e;
      d3 = (dev3 + dev2 * s + 0.5 * dev1 * s * s) * e;
    end
    dev1 = heat + d1 - heat_new;
    dev2 = heat + d2 - heat_new;
    dev3 = heat + d3 - heat_new;
    heat = heat_new;
    edge_s = t;
    // each section lags phase/3 at the drive frequency
    if (!(filter_phase_deg >= 0.0 && filter_phase_deg < 270.0))
      $fatal(1, "readout model: filter_phase_deg %g outside 0 to 270", filter_phase_deg);
    lag = filter_phase_deg * PI / 540.0;
    tau_th_s = $tan(lag) / (2.0 * PI * DRIVE_HZ);
    rate_th_hz = (tau_th_s > 0.0) ? 1.0 / tau_th_s : 0.0;
    // a 0/1 heater's fundamental is 4/pi peak to peak, and the chain passes cos^3(lag) of it
    scale_v = filter_amplitude_vpp * PI / (4.0 * $cos(lag) ** 3);
  endfunction

  // input over a step of h from the state, the filter taken at the step's midpoint
  function automatic real input_v(input real h);
    return filter_v(state_s + 0.5 * h) + cal_v + noise_v;
  endfunction

  // the lag's decay over h, e^(-h/tau); no lag when tau is 0
  function automatic real decay(input real h);
    return (tau_s > 0.0) ? $exp(-h / tau_s) : 0.0;
  endfunction

  // ring cycles over h from the state with u held: the integral of f0 + kvco y, where
  // y = u + (y0 - u) e^(-t/tau), e being the decay over h
  function automatic real cycles_over(input real h, input real u, input real e);
    return f0_hz * h + kvco_hz_per_v * (u * h + (lag_v - u) * tau_s * (1.0 - e));
  endfunction

  // move the state to t over a step with input u and decay e; a stopped ring keeps its phase
  function automatic void step_to(input real t, input real u, input real e);
    if (running)
      cycles = cycles + cycles_over(t - state_s, u, e);
    lag_v = u + (lag_v - u) * e;
    state_s = t;
  endfunction

  function automatic void advance(input real t);
    real h;
    h = t - state_s;
    if (h > 0.0)
      step_to(t, input_v(h), decay(h));
  endfunction

  // the heater follows the drive pin from its first rising edge
  always @(drive) begin
    if (drive === 1'b1)
      drive_started = 1'b1;
    if (drive_started) begin
      advance($realtime * FS);
      drive_edge($realtime * FS, (drive === 1'b1) ? 1.0 : 0.0);
    end
  end

  // calibration square wave, 0 when both switches are off
  always @(cal_p or cal_n) begin
    advance($realtime * FS);
    cal_v = ((cal_p === 1'b1) ? cal_amplitude_v : 0.0) - ((cal_n === 1'b1) ? cal_amplitude_v : 0.0);
  end

  // ring: the next half-cycle edge is where the phase has grown to 0.5 cycles. One
  // secant step through the mean frequency of a first guess places it; the phase the
  // ring really made by the edge, with every drive and calibration edge inside the
  // step, is kept, so the small miss carries into the next half cycle.
  initial begin : ring
    real    need;
    real    f_start;
    real    h0;
    real    h;
    real    u;
    real    e;
    real    grown;
    real    t_from;
    real    t_edge;
    real    x;
    longint delay_fs;
    bit     moving;
    clk_cco = 1'b0;
    // start 1 fs in, after the bench's settings at time 0, in any simulator's order
    #(1);
    drive_edge(0.0, 0.5);
    state_s = $realtime * FS;
    forever begin
      need = 0.5 - cycles;
      if (need < 0.01)
        need = 0.01;
      f_start = f0_hz + kvco_hz_per_v * lag_v;
      moving = 1'b0;
      if (f_start > FLOOR_HZ) begin
        h0 = need / f_start;
        // held white noise: a sample of variance S / (2 dt) has the one-sided density S
        noise_v = (noise_v_rthz > 0.0) ? noise_v_rthz / $sqrt(2.0 * h0) * gauss() : 0.0;
        u = input_v(h0);
        e = decay(h0);
        grown = cycles_over(h0, u, e);
        // the mean frequency over the guess, grown / h0, must stay above the floor
        if (grown > FLOOR_HZ * h0) begin
          h = need * h0 / grown;
          moving = 1'b1;
        end
      end
      if (moving) begin
        running = 1'b1;
        t_from = state_s;
        t_edge = state_s + h;
        delay_fs = longint'($floor(t_edge * PER_FS + 0.5)) - longint'($time);
        if (delay_fs < 1)
          delay_fs = 1;
        #(delay_fs);
        if (state_s == t_from) begin
          // no drive or calibration edge inside the step: the guess's input holds (its
          // midpoint is a few ps off), and its decay moves to h, by a short series
          // when h is within 1% of tau of the guess
          if (tau_s > 0.0) begin
            x = (h - h0) / tau_s;
            e = (x * x < 1.0e-4) ? e * (1.0 - x + 0.5 * x * x - x * x * x / 6.0) : decay(h);
          end
          step_to(t_edge, u, e);
        end else begin
          advance(t_edge);
        end
        cycles = cycles - 0.5;
        clk_cco = !clk_cco;
      end else begin
        // stopped: clk_cco holds until the frequency rises above the floor
        running = 1'b0;
        noise_v = 0.0;
        #(STOPPED_POLL_FS);
        advance($realtime * FS);
      end
    end
  end

endmodule
