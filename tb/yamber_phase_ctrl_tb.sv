// Conversion control testbench

`timescale 1ns / 1fs

module yamber_phase_ctrl_tb;

  localparam real PI          = 3.14159265358979323846;
  localparam real CLK_HALF_NS = 1000.0 / 75.0 / 2.0;
  localparam real CLK_NS      = 2.0 * CLK_HALF_NS;
  localparam real PERIOD_NS   = 64.0 * CLK_NS;
  localparam real DRIVE_HZ    = 75.0e6 / 64.0;
  localparam real DELAY_DEG   = 2.5;
  localparam real CAL_RATIO   = 1.2;
  localparam real F0_HZ       = 250.0e6;

  // the filter's fundamental, 1.3 mVpp: A = 0.65 mV peak at the input
  localparam real FILTER_VPP  = 1.3e-3;
  localparam real AMPLITUDE_V = FILTER_VPP / 2.0;

  // loop gain per unit of Kvco: G = Kvco A (2/pi) T pi/180 counts per degree
  localparam real GAIN_PER_KVCO = AMPLITUDE_V * (2.0 / PI) / DRIVE_HZ * PI / 180.0;

  // tolerance: 3 sigma of the quantization budget, 0.33/(G sqrt(N)) a conversion, plus
  // 0.3 deg. Each of the count's four window edges a period is resolved to half a ring
  // cycle, 0.5/sqrt(12) count rms, so a period carries 0.29 count rms, against a slope of
  // G cos(28.125 deg) counts a degree for the filter's fundamental.
  localparam real QUANT_DEG = 0.33;
  localparam real RESIDUAL_DEG = 0.3;

  // the count holds 5 clocks on either side of each F_DEM edge
  localparam real HOLD_DEG = 5.0 * 5.625;

  // input noise at 125 C, 0.075 deg over 572 Hz, is 2.4 deg rms a drive period. White
  // noise of one-sided density S, demodulated by a +-1 square over a period T, gives
  // Kvco^2 S T / 2 counts^2, so 2.4 deg takes sqrt(S) = 2.4 A (2/pi) pi/180 sqrt(2 T),
  // 22.6 nV/rtHz, whatever the gain. The three-level count, counting 44 clocks of 64 at
  // cos(28.125 deg) of the slope, reads that density as 0.94 times the 2.4 deg.
  localparam real NOISE_DEG = 2.4;
  localparam real NOISE_V_RTHZ = NOISE_DEG * AMPLITUDE_V * (2.0 / PI) * PI / 180.0 * $sqrt(2.0 / DRIVE_HZ);

  // odd harmonics in the expected reading; the 1/n^2 weights leave 0.0001 deg past 50
  localparam int HARMONICS = 50;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        cal_mode = 1'b0;
  logic        trim_mode = 1'b0;
  logic [3:0]  log2_periods = 4'd2;
  logic [5:0]  trim_code = 6'd0;
  logic        clk_cco;
  logic        drive;
  logic        cal_p;
  logic        cal_n;
  logic        cal_dump;
  logic        busy;
  logic        done;
  logic        over;
  logic        no_signal;
  logic        bad_setting;
  logic [15:0] phase;
  logic [7:0]  freq_count;
  logic [5:0]  code;
  logic [5:0]  code_n;

  int passed = 0;
  int failed = 0;

  always #(CLK_HALF_NS) clk = !clk;

  // every other port to the signal of its name
  yamber_phase_ctrl dut (.trim(trim_code), .*);

  yamber_phase_readout_model model (
    .drive   (drive),
    .cal_p   (cal_p),
    .cal_n   (cal_n),
    .clk_cco (clk_cco)
  );

  // reference decimation from the per-period data inside the design
  int  reference_count = 0;
  real reference_worst = 0.0;
  int  reference_code_sum;
  int  reference_residue;
  int  reference_probe_a;
  int  reference_probe_b;

  always @(posedge clk) begin
    real theta;
    real error;
    if (dut.accept) begin
      reference_code_sum = 0;
      reference_residue = 0;
    end
    if (dut.at_sample && dut.fresh) begin
      if (dut.period == 2)
        reference_probe_a = $signed(dut.delta_halves);
      if (dut.period == 3)
        reference_probe_b = $signed(dut.delta_halves);
      if (dut.period >= 4) begin
        reference_code_sum += dut.previous_code;
        reference_residue += $signed(dut.delta_halves);
      end
    end
    if (dut.state == dut.FINISH) begin
      theta = 11.25 + (11.25 * reference_code_sum
                       + 22.5 * reference_residue / (reference_probe_a - reference_probe_b))
                      / (2.0 ** dut.periods_log2);
      error = $abs(theta - $itor(dut.theta_wide) / 256.0);
      if (error > reference_worst)
        reference_worst = error;
      reference_count++;
    end
  end

  // calibration source switches at every clock: exactly one of cal_p, cal_n and
  // cal_dump is high, and cal_dump is low only in CAL_MODE outside TRIM, from the
  // edge that samples the mode (checked 1 ns after it); in reset cal_dump is high
  typedef enum int {SWITCH_RESET, SWITCH_NORMAL, SWITCH_CAL, SWITCH_TRIM} switch_mode_t;
  int switch_clocks[4] = '{0, 0, 0, 0};
  int switch_errors[4] = '{0, 0, 0, 0};

  always @(posedge clk) begin
    switch_mode_t mode;
    bit expected_dump;
    if (!rst_n)
      mode = SWITCH_RESET;
    else if (trim_mode)
      mode = SWITCH_TRIM;
    else if (cal_mode)
      mode = SWITCH_CAL;
    else
      mode = SWITCH_NORMAL;
    expected_dump = mode != SWITCH_CAL;
    #1;
    switch_clocks[mode]++;
    if (cal_dump !== expected_dump || cal_dump !== !(cal_p | cal_n) || (cal_p & cal_n) !== 1'b0)
      switch_errors[mode]++;
  end

  task automatic check_switches(input string name, input switch_mode_t mode);
    check(name, switch_clocks[mode] > 0 && switch_errors[mode] == 0,
          $sformatf("%0d clocks, %0d with cal_dump other than expected or not the only switch on",
                    switch_clocks[mode], switch_errors[mode]));
  endtask

  // trim DAC steering outputs against the trim code
  task automatic check_trim_code(input logic [5:0] value);
    @(negedge clk);
    trim_code = value;
    #1;
    check($sformatf("trim code %06b", value), code === value && code_n === ~value,
          $sformatf("code %06b code_n %06b", code, code_n));
  endtask

  // result bookkeeping
  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic real phase_deg();
    return $itor($signed(phase)) / 256.0;
  endfunction

  function automatic real tolerance(input real gain, input int periods, input int conversions);
    return RESIDUAL_DEG + 3.0 * QUANT_DEG * $sqrt(conversions) / (gain * $sqrt(periods));
  endfunction

  function automatic real noisy_tolerance(input real gain, input int periods, input int conversions);
    real quantization;
    real noise;
    quantization = QUANT_DEG / (gain * $sqrt(periods));
    noise = NOISE_DEG / $sqrt(periods);
    return RESIDUAL_DEG + 3.0 * $sqrt(conversions * (quantization ** 2 + noise ** 2));
  endfunction

  function automatic string flags();
    return $sformatf("busy %0b done %0b over %0b no_signal %0b bad_setting %0b",
                     busy, done, over, no_signal, bad_setting);
  endfunction

  // apply inputs away from the clock edge
  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // Kvco for a loop gain in counts per degree
  function automatic real kvco_for(input real gain);
    return gain / GAIN_PER_KVCO;
  endfunction

  // lag that delays the fundamental by the given phase
  function automatic real tau_for(input real delay_deg);
    return $tan(delay_deg * PI / 180.0) / (2.0 * PI * DRIVE_HZ);
  endfunction

  // Reading of an ideal decimation of the model's input: where the count difference
  // falls through zero, less 90 degrees. A square wave's odd harmonics, 1/n, pass the
  // three filter sections (none for the calibration source, which starts 22.5 degrees
  // after the drive) and the lag, and the three-level count weighs harmonic n by
  // cos(n HOLD_DEG)/n. The filter's harmonics move the reading from phase + delay, by
  // 0.44 deg at 45 deg (the filter model's ideal reading with the logic's hold, and the lag).
  real reading_weight[HARMONICS];
  real reading_shift[HARMONICS];

  function automatic real ideal_reading(input real phase_in, input real delay_deg, input bit calibration);
    real section;
    real lag;
    real start_deg;
    real low;
    real high;
    real middle;
    real value;
    real previous;
    int  n;
    section = $tan(phase_in * PI / 540.0);
    lag = $tan(delay_deg * PI / 180.0);
    start_deg = calibration ? 22.5 : 0.0;
    for (int k = 0; k < HARMONICS; k++) begin
      n = 2 * k + 1;
      reading_weight[k] = $cos(n * HOLD_DEG * PI / 180.0) / ($sqrt(1.0 + (n * lag) ** 2) * n * n);
      reading_shift[k] = -$atan(n * lag) - n * start_deg * PI / 180.0;
      if (!calibration) begin
        reading_weight[k] = reading_weight[k] / (1.0 + (n * section) ** 2) ** 1.5;
        reading_shift[k] = reading_shift[k] - 3.0 * $atan(n * section);
      end
    end
    // the falling zero within 45 degrees of the fundamental's, by a 0.5 degree grid
    low = (calibration ? 22.5 : phase_in) + delay_deg + 45.0;
    previous = count_difference(low);
    for (high = low + 0.5; high <= low + 90.0; high += 0.5) begin
      value = count_difference(high);
      if (previous > 0.0 && value <= 0.0)
        break;
      previous = value;
    end
    if (high > low + 90.0)
      $fatal(1, "no falling zero near %.2f deg", low + 45.0);
    low = high - 0.5;
    for (int i = 0; i < 40; i++) begin
      middle = 0.5 * (low + high);
      if (count_difference(middle) > 0.0)
        low = middle;
      else
        high = middle;
    end
    return 0.5 * (low + high) - 90.0;
  endfunction

  function automatic real count_difference(input real theta_deg);
    real sum;
    sum = 0.0;
    for (int k = 0; k < HARMONICS; k++)
      sum += reading_weight[k] * $cos((2 * k + 1) * theta_deg * PI / 180.0 + reading_shift[k]);
    return sum;
  endfunction

  // expected readings with the bench's readout delay: a normal conversion without and
  // with calibration, and the calibration itself
  function automatic real expected_raw(input real phase_in);
    return ideal_reading(phase_in, DELAY_DEG, 1'b0);
  endfunction

  function automatic real expected_calibration();
    return ideal_reading(0.0, DELAY_DEG, 1'b1);
  endfunction

  function automatic real expected_calibrated(input real phase_in);
    return expected_raw(phase_in) - expected_calibration() + 22.5;
  endfunction

  // readout model for a filter phase and a loop gain in counts per degree; the
  // calibration source's square wave is CAL_RATIO times the filter's peak
  task automatic set_model(input real phase_in, input real gain);
    model.filter_phase_deg = phase_in;
    model.filter_amplitude_vpp = FILTER_VPP;
    model.kvco_hz_per_v = kvco_for(gain);
    model.cal_amplitude_v = CAL_RATIO * AMPLITUDE_V;
    model.tau_s = tau_for(DELAY_DEG);
    model.f0_hz = F0_HZ;
    model.noise_v_rthz = 0.0;
  endtask

  // ring forced to a frequency with no input: no Kvco
  task automatic force_ring(input real hz);
    model.f0_hz = hz;
    model.kvco_hz_per_v = 0.0;
    model.noise_v_rthz = 0.0;
  endtask

  // run one conversion and wait for done, or for busy to fall
  task automatic convert(input bit calibrate, input int log2_n, output bit finished);
    real limit_ns;
    @(negedge clk);
    trim_mode = 1'b0;
    cal_mode = calibrate;
    log2_periods = log2_n[3:0];
    // let the filter settle on the new drive before starting
    #(2.0 * PERIOD_NS);
    pulse_start();
    limit_ns = (2.0 ** log2_n + 8.0) * PERIOD_NS;
    fork
      begin
        wait (!busy);
      end
      begin
        #(limit_ns);
      end
    join_any
    disable fork;
    finished = done && !busy;
    @(negedge clk);
  endtask

  task automatic measure(input string name, input bit calibrate, input int log2_n,
                         input real expected, input real tol);
    bit finished;
    convert(calibrate, log2_n, finished);
    check(name, finished && !over && !no_signal && $abs(phase_deg() - expected) <= tol,
          $sformatf("phase %.3f deg, expected %.3f +- %.3f, %s", phase_deg(), expected, tol, flags()));
  endtask

  // TRIM measurement through start and done
  task automatic trim(input string name, input real mhz, input int low, input int high);
    real limit_ns;
    @(negedge clk);
    force_ring(mhz * 1.0e6);
    trim_mode = 1'b1;
    cal_mode = 1'b0;
    #(PERIOD_NS);
    pulse_start();
    limit_ns = 5.0 * PERIOD_NS;
    fork
      wait (!busy);
      #(limit_ns);
    join_any
    disable fork;
    check(name, done && !busy && freq_count >= low && freq_count <= high,
          $sformatf("freq_count %0d, expected %0d..%0d, %s", freq_count, low, high, flags()));
    // the count is refreshed every period without a start
    #(2.0 * PERIOD_NS);
    check({name, " continuous"}, freq_count >= low && freq_count <= high,
          $sformatf("freq_count %0d two periods later", freq_count));
  endtask

  // Steady ring, codes forced in turn through every pair that the loop allows (a
  // code falls by 3 at most): with no signal each period's increment is 0 within
  // one half count, whatever code came before. The probes run on the model's signal,
  // then the ring is held at a fixed frequency from the closed loop on; the reads
  // from period 6 on cover whole intervals of the held ring.
  bit pairs_active = 1'b0;
  int pairs_checked;
  int pairs_worst;

  always @(posedge clk)
    if (pairs_active && dut.at_sample && dut.period >= 11'd6) begin
      pairs_checked++;
      if ($signed(dut.delta_halves) > pairs_worst || -$signed(dut.delta_halves) > pairs_worst)
        pairs_worst = $signed(dut.delta_halves) < 0 ? -$signed(dut.delta_halves) : $signed(dut.delta_halves);
    end

  // hold the code for the next period, set between its load and the period's end;
  // the force follows forced_code
  logic [2:0] forced_code;

  task automatic next_code_forced(input int code);
    wait (dut.tick == 6'd63);
    @(negedge clk);
    forced_code = code[2:0];
    wait (dut.tick == 6'd0);
  endtask

  task automatic code_pairs(input string name, input real hz);
    int current;
    int steps;
    set_model(45.0, 0.93);
    @(negedge clk);
    trim_mode = 1'b0;
    cal_mode = 1'b0;
    log2_periods = 4'd8;
    #(2.0 * PERIOD_NS);
    pulse_start();
    wait (dut.period == 11'd4);
    force_ring(hz);
    current = dut.phase_code;
    forced_code = dut.phase_code;
    force dut.phase_code = forced_code;
    pairs_active = 1'b1;
    steps = 0;
    pairs_checked = 0;
    pairs_worst = 0;
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++)
        if (to >= from - 3) begin
          // walk down to the pair's first code 3 at a time, then take the pair
          while (current - from > 3) begin
            current -= 3;
            next_code_forced(current);
            steps++;
          end
          current = from;
          next_code_forced(current);
          current = to;
          next_code_forced(current);
          steps += 2;
        end
    repeat (2) next_code_forced(current);
    pairs_active = 1'b0;
    check(name, busy && !done && pairs_checked >= steps && pairs_worst <= 1,
          $sformatf("%0d codes forced, %0d increments read, worst %0d half counts, %s",
                    steps, pairs_checked, pairs_worst, flags()));
    release dut.phase_code;
    // end the conversion by a change of mode
    @(negedge clk);
    cal_mode = 1'b1;
    #(4.0 * CLK_NS);
    @(negedge clk);
    cal_mode = 1'b0;
    #(2.0 * PERIOD_NS);
  endtask

  // pin timing of each mode
  task automatic pins();
    real rise;
    real fall;
    real next_rise;
    real cal_rise;
    int  toggles;
    @(negedge clk);
    trim_mode = 1'b0;
    cal_mode = 1'b0;
    #(2.0 * PERIOD_NS);
    @(posedge drive) rise = $realtime;
    @(negedge drive) fall = $realtime;
    @(posedge drive) next_rise = $realtime;
    check("pins normal drive", $abs(next_rise - rise - PERIOD_NS) < 0.01 && $abs(fall - rise - PERIOD_NS / 2.0) < 0.01
          && !cal_p && !cal_n,
          $sformatf("period %.3f ns, high %.3f ns, cal_p %0b cal_n %0b", next_rise - rise, fall - rise, cal_p, cal_n));

    // calibration source 4 clocks after the internal drive edge
    @(negedge clk);
    cal_mode = 1'b1;
    @(posedge cal_p) cal_rise = $realtime;
    // count between clock edges, so no toggle sits on a window boundary
    #(CLK_HALF_NS);
    toggles = 0;
    fork
      forever @(drive) toggles++;
      #(10.0 * CLK_NS);
    join_any
    disable fork;
    check("pins cal timing",
          $abs((cal_rise - next_rise) - PERIOD_NS * $floor((cal_rise - next_rise) / PERIOD_NS) - 4.0 * CLK_NS) < 0.01
          && cal_n == !cal_p && toggles == 10,
          $sformatf("cal_p rise %.3f clocks after a drive edge, %0d drive toggles in 10 clocks",
                    ((cal_rise - next_rise) - PERIOD_NS * $floor((cal_rise - next_rise) / PERIOD_NS)) / CLK_NS, toggles));
    #(PERIOD_NS / 2.0);
    check("pins cal complement", cal_n == !cal_p, $sformatf("cal_p %0b cal_n %0b", cal_p, cal_n));

    // TRIM keeps the fast drive and dumps the source
    @(negedge clk);
    trim_mode = 1'b1;
    #(2.0 * CLK_NS);
    toggles = 0;
    fork
      forever @(drive) toggles++;
      #(PERIOD_NS);
    join_any
    disable fork;
    check("pins trim", toggles == 64 && !cal_p && !cal_n,
          $sformatf("%0d drive toggles a period, cal_p %0b cal_n %0b", toggles, cal_p, cal_n));
    @(negedge clk);
    trim_mode = 1'b0;
    cal_mode = 1'b0;
  endtask

  initial begin
    bit   finished;
    real  tol;
    real  previous_phase;
    real  start_ns;
    static int  phases[5] = '{20, 35, 50, 65, 80};
    static real gains[5] = '{0.5, 0.75, 1.0, 1.25, 1.5};
    static real noisy_gains[2] = '{0.75, 0.93};

    if ($test$plusargs("vcd")) begin
      $dumpfile("yamber_phase_ctrl_tb.vcd");
      $dumpvars(0, yamber_phase_ctrl_tb);
    end

    set_model(45.0, 0.93);
    #(10.0 * CLK_NS);
    rst_n = 1'b1;
    #(4.0 * PERIOD_NS);

    $display("case group: pins");
    pins();

    $display("case group: trim code");
    check_trim_code(6'b000001);
    check_trim_code(6'b100000);
    check_trim_code(6'b101010);
    check_trim_code(6'b010101);
    check_trim_code(6'b000000);
    check_trim_code(6'b111111);

    $display("case group: normal conversions without calibration, G 0.93");
    foreach (phases[i]) begin
      set_model(phases[i], 0.93);
      measure($sformatf("normal %0d deg N 4", phases[i]), 1'b0, 2, expected_raw(phases[i]), tolerance(0.93, 4, 1));
      measure($sformatf("normal %0d deg N 16", phases[i]), 1'b0, 4, expected_raw(phases[i]), tolerance(0.93, 16, 1));
    end

    $display("case group: calibration, then conversion");
    set_model(35.0, 0.93);
    measure("calibration N 4", 1'b1, 2, expected_calibration(), tolerance(CAL_RATIO * 0.93, 4, 1));
    measure("calibrated 35 deg N 4", 1'b0, 2, expected_calibrated(35.0), tolerance(0.93, 4, 2));
    set_model(60.0, 0.93);
    measure("calibrated 60 deg N 4", 1'b0, 2, expected_calibrated(60.0), tolerance(0.93, 4, 2));
    measure("calibration N 16", 1'b1, 4, expected_calibration(), tolerance(CAL_RATIO * 0.93, 16, 1));
    set_model(35.0, 0.93);
    measure("calibrated 35 deg N 16", 1'b0, 4, expected_calibrated(35.0), tolerance(0.93, 16, 2));
    set_model(60.0, 0.93);
    measure("calibrated 60 deg N 16", 1'b0, 4, expected_calibrated(60.0), tolerance(0.93, 16, 2));
    set_model(47.5, 0.93);
    measure("calibrated 47.5 deg N 1024", 1'b0, 10, expected_calibrated(47.5), tolerance(0.93, 1024, 2));

    $display("case group: gain from 0.5 to 1.5 count/deg");
    foreach (gains[i]) begin
      set_model(45.0, gains[i]);
      measure($sformatf("gain %.2f calibration", gains[i]), 1'b1, 4, expected_calibration(),
              tolerance(CAL_RATIO * gains[i], 16, 1));
      measure($sformatf("gain %.2f 45 deg N 16", gains[i]), 1'b0, 4, expected_calibrated(45.0),
              tolerance(gains[i], 16, 2));
    end

    $display("case group: input noise, seeded");
    foreach (noisy_gains[i]) begin
      set_model(45.0, noisy_gains[i]);
      model.noise_v_rthz = NOISE_V_RTHZ;
      model.seed = 11 + i;
      measure($sformatf("noisy gain %.2f calibration N 64", noisy_gains[i]), 1'b1, 6, expected_calibration(),
              noisy_tolerance(CAL_RATIO * noisy_gains[i], 64, 1));
      measure($sformatf("noisy gain %.2f 45 deg N 64", noisy_gains[i]), 1'b0, 6, expected_calibrated(45.0),
              noisy_tolerance(noisy_gains[i], 64, 2));
    end

    $display("case group: code pairs on a steady ring");
    code_pairs("code pairs at 250 MHz", 250.0e6);
    code_pairs("code pairs at 55 MHz", 55.0e6);

    $display("case group: TRIM");
    trim("trim 0 Hz", 0.0, 0, 0);
    trim("trim 250 MHz", 250.0, 53, 54);
    trim("trim 1 GHz", 1000.0, 213, 214);
    trim("trim 1.2 GHz", 1200.0, 255, 255);
    @(negedge clk);
    trim_mode = 1'b0;

    $display("case group: misuse");
    set_model(45.0, 0.0);
    previous_phase = phase_deg();
    convert(1'b0, 2, finished);
    check("zero amplitude", finished && no_signal && !over && phase_deg() == previous_phase, flags());

    set_model(45.0, 0.93);
    force_ring(0.0);
    convert(1'b0, 2, finished);
    check("clk_cco stopped", finished && no_signal && !over && phase_deg() == previous_phase, flags());

    set_model(45.0, 0.93);
    @(negedge clk);
    log2_periods = 4'd4;
    #(2.0 * PERIOD_NS);
    pulse_start();
    #(8.0 * PERIOD_NS);
    force_ring(0.0);
    #(2.0 * PERIOD_NS);
    check("clk_cco stops in the closed loop", done && !busy && no_signal && !over, flags());

    set_model(105.0, 0.93);
    convert(1'b0, 2, finished);
    check("105 deg N 4", finished && over && !no_signal, flags());

    set_model(150.0, 0.93);
    convert(1'b0, 2, finished);
    check("150 deg N 4", finished && over && !no_signal, flags());

    set_model(5.0, 0.93);
    convert(1'b0, 2, finished);
    check("5 deg N 4", finished && over && !no_signal, flags());

    set_model(45.0, 0.93);
    @(negedge clk);
    log2_periods = 4'd1;
    pulse_start();
    #(4.0 * CLK_NS);
    check("log2_periods 1", bad_setting && !busy && !done, flags());
    #(PERIOD_NS);
    check("log2_periods 1 stays idle", bad_setting && !busy && !done, flags());
    @(negedge clk);
    log2_periods = 4'd11;
    pulse_start();
    #(4.0 * CLK_NS);
    check("log2_periods 11", bad_setting && !busy && !done, flags());
    #(PERIOD_NS);
    check("log2_periods 11 stays idle", bad_setting && !busy && !done, flags());

    // a second start with N 1024 must not change the running N 4 conversion
    set_model(50.0, 0.93);
    @(negedge clk);
    log2_periods = 4'd2;
    pulse_start();
    start_ns = $realtime;
    #(3.0 * PERIOD_NS);
    @(negedge clk);
    log2_periods = 4'd10;
    pulse_start();
    @(negedge clk);
    log2_periods = 4'd2;
    fork
      wait (!busy);
      #(20.0 * PERIOD_NS);
    join_any
    disable fork;
    tol = tolerance(0.93, 4, 2);
    check("start while busy", done && !busy && !over && !no_signal && $realtime - start_ns < 10.0 * PERIOD_NS
          && $abs(phase_deg() - expected_calibrated(50.0)) <= tol,
          $sformatf("phase %.3f deg after %.2f periods, expected %.3f +- %.3f, %s", phase_deg(),
                    ($realtime - start_ns) / PERIOD_NS, expected_calibrated(50.0), tol, flags()));

    // a calibration aborted by cal_mode must leave the stored calibration alone
    set_model(45.0, 0.93);
    model.tau_s = tau_for(12.0);
    @(negedge clk);
    cal_mode = 1'b1;
    log2_periods = 4'd2;
    #(2.0 * PERIOD_NS);
    pulse_start();
    #(5.0 * PERIOD_NS);
    @(negedge clk);
    cal_mode = 1'b0;
    #(4.0 * CLK_NS);
    check("cal_mode change aborts", !busy && !done && !over && !no_signal, flags());
    #(8.0 * PERIOD_NS);
    check("aborted calibration gives no done", !busy && !done, flags());
    set_model(45.0, 0.93);
    measure("old calibration kept", 1'b0, 4, expected_calibrated(45.0), tolerance(0.93, 16, 2));

    // a conversion aborted by cal_mode or trim_mode
    @(negedge clk);
    log2_periods = 4'd4;
    pulse_start();
    #(6.0 * PERIOD_NS);
    @(negedge clk);
    cal_mode = 1'b1;
    #(4.0 * CLK_NS);
    check("cal_mode raised mid-conversion aborts", !busy && !done, flags());
    @(negedge clk);
    cal_mode = 1'b0;
    #(2.0 * PERIOD_NS);
    pulse_start();
    #(6.0 * PERIOD_NS);
    @(negedge clk);
    trim_mode = 1'b1;
    #(4.0 * CLK_NS);
    check("trim_mode raised mid-conversion aborts", !busy && !done, flags());
    @(negedge clk);
    trim_mode = 1'b0;
    measure("conversion after aborts", 1'b0, 4, expected_calibrated(45.0), tolerance(0.93, 16, 2));

    // two LSBs of truncation, in the residue division and in the shift by N
    check("decimation arithmetic", reference_count >= 20 && reference_worst <= 2.0 / 256.0,
          $sformatf("%0d conversions against the formula, worst difference %.4f deg",
                    reference_count, reference_worst));

    $display("case group: calibration source switches at every clock");
    check_switches("switches in reset", SWITCH_RESET);
    check_switches("switches in normal mode", SWITCH_NORMAL);
    check_switches("switches in CAL_MODE", SWITCH_CAL);
    check_switches("switches in TRIM", SWITCH_TRIM);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "logic bench failed");
    $finish;
  end

endmodule
