// Model bench: the readout model with the conversion control logic

`timescale 1ns / 1fs

module yamber_phase_model_tb;

  localparam real CLK_HALF_NS = 1000.0 / 75.0 / 2.0;
  localparam real CLK_NS      = 2.0 * CLK_HALF_NS;
  localparam real PERIOD_NS   = 64.0 * CLK_NS;

  // drive periods in normal mode before the edge record: the chain settles within one
  // from its mean, the lag within a few tau
  localparam int  SETTLE_PERIODS = 8;
  // the record runs this long past the last drive edge, so a ring slowed to 20 MHz
  // still has an edge after it
  localparam real MARGIN_NS = 100.0;
  // periods after a change of mode before a start, for the filter to settle
  localparam int  MODE_PERIODS = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        cal_mode = 1'b0;
  logic        trim_mode = 1'b0;
  logic [3:0]  log2_periods = 4'd10;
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

  // edge record
  bit     recording = 1'b0;
  integer edges_fd = 0;
  int     edge_count = 0;

  always #(CLK_HALF_NS) clk = !clk;

  // every other port to the signal of its name
  yamber_phase_ctrl dut (.trim(6'd0), .*);

  yamber_phase_readout_model model (
    .drive   (drive),
    .cal_p   (cal_p),
    .cal_n   (cal_n),
    .clk_cco (clk_cco)
  );

  // time in seconds, taken into a variable first: Verilator prints $realtime inside a
  // format call in whole time units
  function automatic real now_s();
    real t;
    t = $realtime;
    return t * 1.0e-9;
  endfunction

  always @(posedge clk_cco) begin
    if (recording) begin
      $fwrite(edges_fd, "%.15e\n", now_s());
      edge_count++;
    end
  end

  // a plusarg's value must be a whole decimal number: [+-]digits[.digits][e[+-]digits]
  function automatic bit is_number(input string text);
    int  i;
    int  digits;
    int  exponent_digits;
    i = 0;
    digits = 0;
    exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0)
        return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic real number(input string name, input string text);
    if (!is_number(text))
      $fatal(1, "plusarg +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  // the run's settings: each is read as text and must parse whole
  real   f0_hz;
  real   kvco_hz_per_v;
  real   tau_s;
  real   noise_v_rthz = 0.0;
  real   phase_deg;
  real   cal_amplitude_v = 0.64e-3;
  real   filter_amplitude_vpp = 1.3e-3;
  int    seed = 1;
  int    conversions = 0;
  int    periods_log2 = 10;
  int    edge_periods = 3;
  string edges_file = "";
  int    pairs = 0;
  real   f0_spread_hz = 0.0;

  task automatic read_settings();
    string text;
    bit    have_conversions;
    if ($value$plusargs("f0_hz=%s", text)) f0_hz = number("f0_hz", text);
    else $fatal(1, "missing plusarg +f0_hz");
    if ($value$plusargs("kvco_hz_per_v=%s", text)) kvco_hz_per_v = number("kvco_hz_per_v", text);
    else $fatal(1, "missing plusarg +kvco_hz_per_v");
    if ($value$plusargs("tau_s=%s", text)) tau_s = number("tau_s", text);
    else $fatal(1, "missing plusarg +tau_s");
    if ($value$plusargs("phase_deg=%s", text)) phase_deg = number("phase_deg", text);
    else $fatal(1, "missing plusarg +phase_deg");
    if ($value$plusargs("noise_v_rthz=%s", text)) noise_v_rthz = number("noise_v_rthz", text);
    if ($value$plusargs("cal_amplitude_v=%s", text)) cal_amplitude_v = number("cal_amplitude_v", text);
    if ($value$plusargs("filter_amplitude_vpp=%s", text))
      filter_amplitude_vpp = number("filter_amplitude_vpp", text);
    if ($value$plusargs("seed=%s", text)) seed = $rtoi(number("seed", text));
    have_conversions = $value$plusargs("conversions=%s", text);
    if (have_conversions) conversions = $rtoi(number("conversions", text));
    if ($value$plusargs("log2_periods=%s", text)) periods_log2 = $rtoi(number("log2_periods", text));
    if ($value$plusargs("edge_periods=%s", text)) edge_periods = $rtoi(number("edge_periods", text));
    if ($value$plusargs("edges_file=%s", text)) edges_file = text;
    if ($value$plusargs("pairs=%s", text)) pairs = $rtoi(number("pairs", text));
    if ($value$plusargs("f0_spread_hz=%s", text)) f0_spread_hz = number("f0_spread_hz", text);

    if (!(f0_hz > 0.0 && kvco_hz_per_v >= 0.0 && tau_s >= 0.0 && noise_v_rthz >= 0.0
          && phase_deg > 0.0 && phase_deg < 270.0 && cal_amplitude_v >= 0.0
          && filter_amplitude_vpp >= 0.0 && seed >= 0))
      $fatal(1, "a setting is out of range: f0_hz %g kvco_hz_per_v %g tau_s %g noise_v_rthz %g phase_deg %g cal_amplitude_v %g filter_amplitude_vpp %g seed %0d",
             f0_hz, kvco_hz_per_v, tau_s, noise_v_rthz, phase_deg, cal_amplitude_v, filter_amplitude_vpp, seed);
    if (periods_log2 < 2 || periods_log2 > 10)
      $fatal(1, "log2_periods %0d outside 2 to 10", periods_log2);
    if (edge_periods < 1)
      $fatal(1, "edge_periods %0d below 1", edge_periods);
    if (conversions < 0 || (have_conversions && conversions == 0))
      $fatal(1, "conversions %0d: give at least 1", conversions);
    if (pairs < 0 || f0_spread_hz < 0.0 || f0_spread_hz >= f0_hz)
      $fatal(1, "pairs %0d or f0_spread_hz %g out of range", pairs, f0_spread_hz);
    if (edges_file == "" && conversions == 0 && pairs == 0)
      $fatal(1, "nothing to do: give +edges_file=path, +conversions=K, +pairs=K or a mix");

    model.f0_hz = f0_hz;
    model.kvco_hz_per_v = kvco_hz_per_v;
    model.tau_s = tau_s;
    model.noise_v_rthz = noise_v_rthz;
    model.seed = seed;
    model.filter_phase_deg = phase_deg;
    model.filter_amplitude_vpp = filter_amplitude_vpp;
    model.cal_amplitude_v = cal_amplitude_v;
    $display("setting f0_hz = %.6e", f0_hz);
    $display("setting kvco_hz_per_v = %.6e", kvco_hz_per_v);
    $display("setting tau_s = %.6e", tau_s);
    $display("setting noise_v_rthz = %.6e", noise_v_rthz);
    $display("setting seed = %0d", seed);
    $display("setting phase_deg = %.6f", phase_deg);
    $display("setting filter_amplitude_vpp = %.6e", filter_amplitude_vpp);
    $display("setting cal_amplitude_v = %.6e", cal_amplitude_v);
  endtask

  // edges: clk_cco rising edges from drive rising edge r0 to 100 ns past r(P+1) into
  // edges_file, and the drive rising edges r1 to r(P+1) into edges_file.drive; r1 is
  // the reading's reference and P = edge_periods. No noise.
  task automatic write_edges();
    integer drive_fd;
    real    first;
    real    last;
    model.noise_v_rthz = 0.0;
    edges_fd = $fopen(edges_file, "w");
    drive_fd = $fopen({edges_file, ".drive"}, "w");
    if (edges_fd == 0 || drive_fd == 0)
      $fatal(1, "cannot write %s or %s.drive", edges_file, edges_file);
    @(negedge clk);
    cal_mode = 1'b0;
    trim_mode = 1'b0;
    repeat (SETTLE_PERIODS) @(posedge drive);
    @(posedge drive);
    recording = 1'b1;
    for (int i = 0; i <= edge_periods; i++) begin
      @(posedge drive);
      if (i == 0)
        first = $realtime;
      last = $realtime;
      $fwrite(drive_fd, "%.15e\n", now_s());
    end
    #(MARGIN_NS);
    recording = 1'b0;
    $fclose(edges_fd);
    $fclose(drive_fd);
    $display("edges_file = %s", edges_file);
    $display("edges_reference_s = %.15e", first * 1.0e-9);
    $display("edges_period_s = %.15e", (last - first) * 1.0e-9 / edge_periods);
    $display("edges_count = %0d", edge_count);
    model.noise_v_rthz = noise_v_rthz;
  endtask

  // a conversion that does not end within N + 8 periods of its start stops the run;
  // checked once a period, so that the bench waits on done alone
  int periods_busy = 0;

  // one conversion from start to done
  task automatic convert(output bit flagged);
    @(negedge clk);
    start = 1'b1;
    periods_busy = 0;
    @(negedge clk);
    start = 1'b0;
    @(posedge done);
    flagged = over || no_signal;
  endtask

  initial forever begin
    #(PERIOD_NS);
    if (busy)
      periods_busy++;
    if (periods_busy > (1 << periods_log2) + 8)
      $fatal(1, "conversion did not end: busy %0b done %0b", busy, done);
  end

  // conversions: one calibration, then K normal conversions back to back
  int failed_conversions = 0;

  task automatic run_conversions();
    bit flagged;
    @(negedge clk);
    log2_periods = periods_log2[3:0];
    trim_mode = 1'b0;
    cal_mode = 1'b1;
    repeat (MODE_PERIODS) @(posedge drive);
    convert(flagged);
    if (flagged) begin
      $display("calibration failed: over %0b no_signal %0b", over, no_signal);
      failed_conversions++;
    end else begin
      $display("calibration = %.8f", $itor($signed(phase)) / 256.0);
    end
    @(negedge clk);
    cal_mode = 1'b0;
    repeat (MODE_PERIODS) @(posedge drive);
    for (int i = 1; i <= conversions; i++) begin
      convert(flagged);
      if (flagged) begin
        $display("conversion %0d failed: over %0b no_signal %0b", i, over, no_signal);
        failed_conversions++;
      end else begin
        $display("conversion %0d = %.8f", i, $itor($signed(phase)) / 256.0);
      end
    end
    $display("conversions_run = %0d", conversions);
    $display("failed_conversions = %0d", failed_conversions);
  endtask

  // pairs: a calibration and a conversion, each started after a wait of 0 to 63 clocks
  // drawn here, with the ring's f0 moved by up to f0_spread_hz each pair; the draws
  // are xorshift32 from the seed, the same in every simulator
  bit [31:0] wait_rng = 32'd0;

  function automatic int unsigned draw();
    wait_rng = wait_rng ^ (wait_rng << 13);
    wait_rng = wait_rng ^ (wait_rng >> 17);
    wait_rng = wait_rng ^ (wait_rng << 5);
    return wait_rng;
  endfunction

  task automatic run_pairs();
    bit  cal_flagged;
    bit  flagged;
    bit  cal_over;
    bit  cal_no_signal;
    real cal_reading;
    real offset_hz;
    wait_rng = 32'h2545F491 ^ seed;
    if (wait_rng == 32'd0)
      wait_rng = 32'd1;
    @(negedge clk);
    log2_periods = periods_log2[3:0];
    for (int i = 1; i <= pairs; i++) begin
      offset_hz = f0_spread_hz * (2.0 * $itor(draw() % 1001) / 1000.0 - 1.0);
      model.f0_hz = f0_hz + offset_hz;
      trim_mode = 1'b0;
      cal_mode = 1'b1;
      repeat (MODE_PERIODS) @(posedge drive);
      repeat (draw() % 64) @(negedge clk);
      convert(cal_flagged);
      cal_reading = $itor($signed(phase)) / 256.0;
      cal_over = over;
      cal_no_signal = no_signal;
      @(negedge clk);
      cal_mode = 1'b0;
      repeat (MODE_PERIODS) @(posedge drive);
      repeat (draw() % 64) @(negedge clk);
      convert(flagged);
      if (cal_flagged || flagged)
        $display("pair %0d failed: f0 offset %.0f Hz calibration over %0b no_signal %0b conversion over %0b no_signal %0b",
                 i, offset_hz, cal_over, cal_no_signal, over, no_signal);
      else
        $display("pair %0d = %.8f %.8f f0 offset %.0f Hz", i, cal_reading,
                 $itor($signed(phase)) / 256.0, offset_hz);
      @(negedge clk);
    end
    model.f0_hz = f0_hz;
    $display("pairs_run = %0d", pairs);
  endtask

  initial begin
    read_settings();
    #(10.0 * CLK_NS);
    rst_n = 1'b1;
    if (edges_file != "")
      write_edges();
    if (conversions > 0)
      run_conversions();
    if (pairs > 0)
      run_pairs();
    // a flagged conversion is a result of the readout, not a failure of the run: it is
    // printed in its place, and the model bench counts it
    $finish;
  end

endmodule
