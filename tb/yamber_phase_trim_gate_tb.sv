// TRIM count of the routed netlist at a fixed ring frequency
//
// Runs the flow's final netlist on the cells' functional models (no SDF: Icarus
// cannot read the cells' specify blocks), with clk_cco at CCO_MHZ in TRIM, and
// prints the freq_count of the third window after the start as "trim_count = N".
// The count is of clk_cco / 4 over one drive period (853.3 ns), saturating at 255.

`timescale 1ns / 1fs

module yamber_phase_trim_gate_tb;

  parameter real CCO_MHZ = 1200.0;

  localparam real CLK_HALF_NS = 1000.0 / 75.0 / 2.0;
  localparam real CCO_HALF_NS = 1000.0 / CCO_MHZ / 2.0;

  logic        clk = 1'b0;
  logic        clk_cco = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        cal_mode = 1'b0;
  logic        trim_mode = 1'b0;
  logic [3:0]  log2_periods = 4'd4;
  logic [5:0]  trim = 6'b100000;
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

  always #(CLK_HALF_NS) clk = !clk;
  // the ring starts a quarter of its period after clk, so its edges do not meet clk's
  initial begin
    #(CCO_HALF_NS / 2.0);
    forever #(CCO_HALF_NS) clk_cco = !clk_cco;
  end

  // every port to the signal of its name
  yamber_phase_ctrl dut (.*);

  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(posedge clk);
    @(negedge clk);
    trim_mode = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    // done rises with the first full window; two more windows follow
    fork
      begin
        wait (done === 1'b1);
        repeat (2 * 64) @(posedge clk);
      end
      begin
        repeat (8 * 64) @(posedge clk);
        $display("no done in TRIM");
        $fatal(1, "TRIM measurement did not end");
      end
    join_any
    disable fork;
    #1;
    if ($isunknown(freq_count))
      $fatal(1, "freq_count unknown: %b", freq_count);
    $display("cco_mhz = %0.1f", CCO_MHZ);
    $display("trim_count = %0d", freq_count);
    $finish;
  end

endmodule
