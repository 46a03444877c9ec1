// Reset test with the oscillator held still

`timescale 1ns / 1ps

module yamber_phase_reset_tb;

  localparam real CLK_HALF_NS = 1000.0 / 75.0 / 2.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        clk_cco = 1'b0;
  logic        start = 1'b0;
  logic        cal_mode = 1'b0;
  logic        trim_mode = 1'b0;
  logic [3:0]  log2_periods = 4'd4;
  logic [5:0]  trim = 6'b010110;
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
  logic [44:0] outputs;
  logic [44:0] unknown;

  always #(CLK_HALF_NS) clk = !clk;

  // every port to the signal of its name
  yamber_phase_ctrl dut (.*);

  assign outputs = {drive, cal_p, cal_n, cal_dump, busy, done, over, no_signal, bad_setting, phase, freq_count,
                    code, code_n};

  // mark every output bit that reads X or Z at a check point
  task automatic sample(input string when);
    int count;
    count = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown[i] = 1'b1;
        count++;
      end
    $display("check %s: %0d unknown bits, outputs %b", when, count, outputs);
  endtask

  initial begin
    unknown = '0;

    // reset with clk running and clk_cco still
    repeat (4) @(posedge clk);
    #1;
    sample("in reset");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    sample("3 clocks after reset");
    repeat (200) @(posedge clk);
    #1;
    sample("200 clocks after reset");

    // modes and a conversion with the oscillator still stopped
    @(negedge clk);
    trim_mode = 1'b1;
    repeat (300) @(posedge clk);
    #1;
    sample("TRIM, clk_cco still");
    @(negedge clk);
    trim_mode = 1'b0;
    cal_mode = 1'b1;
    repeat (100) @(posedge clk);
    #1;
    sample("CAL_MODE, clk_cco still");
    @(negedge clk);
    cal_mode = 1'b0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (600) @(posedge clk);
    #1;
    sample("conversion, clk_cco still");

    $display("checked_output_bits = %0d", $bits(outputs));
    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown != '0)
      $fatal(1, "reset test failed");
    $finish;
  end

endmodule
