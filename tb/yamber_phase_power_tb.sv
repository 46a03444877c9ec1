// Gate-level activity of one conversion

`timescale 1ns / 1fs

module yamber_phase_power_tb;

  localparam real CLK_HALF_NS = 1000.0 / 75.0 / 2.0;
  localparam real PERIOD_NS   = 128.0 * CLK_HALF_NS;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        cal_mode = 1'b0;
  logic        trim_mode = 1'b0;
  logic [3:0]  log2_periods = 4'd4;
  logic [5:0]  trim = 6'b100000;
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
  real         window_start;

  always #(CLK_HALF_NS) clk = !clk;

  // every port to the signal of its name
  yamber_phase_ctrl dut (.*);

  yamber_phase_readout_model model (
    .drive   (drive),
    .cal_p   (cal_p),
    .cal_n   (cal_n),
    .clk_cco (clk_cco)
  );

  initial begin
    // a 45 degree filter, G = 0.93 count/deg (Kvco 151 MHz/mV at 1.3 mVpp) and a lag
    // of 2.5 degrees at the drive frequency (5.93 ns)
    model.filter_phase_deg = 45.0;
    model.filter_amplitude_vpp = 1.3e-3;
    model.kvco_hz_per_v = 150.9e9;
    model.tau_s = 5.93e-9;
    model.f0_hz = 250.0e6;
    model.noise_v_rthz = 0.0;
    #(10.0 * CLK_HALF_NS);
    rst_n = 1'b1;
    #(3.0 * PERIOD_NS);

    // record from start to done of a 16-period conversion
    @(negedge clk);
    $dumpfile("power.vcd");
    $dumpvars(0, yamber_phase_power_tb.dut);
    window_start = $realtime;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    fork
      wait (done);
      #(30.0 * PERIOD_NS);
    join_any
    disable fork;
    @(negedge clk);
    $dumpoff;
    $display("window %.1f ns, done %0b, over %0b, no_signal %0b, phase %.3f deg",
             $realtime - window_start, done, over, no_signal, $itor($signed(phase)) / 256.0);
    // the netlist must convert like the RTL: 45 deg, the 2.5 deg lag and 0.44 deg from
    // the filter's harmonics in the three-level count read 47.94 deg
    if (!done || over || no_signal || $abs($itor($signed(phase)) / 256.0 - 47.94) > 1.0)
      $fatal(1, "power window did not end in a valid conversion");
    $display("power window done");
    $finish;
  end

endmodule
