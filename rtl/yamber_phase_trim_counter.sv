// Oscillator frequency counter for TRIM

`timescale 1ns / 1ps

module yamber_phase_trim_counter (
  input  logic       clk_cco,
  input  logic       reset_n,
  input  logic       reference,
  output logic [7:0] result,
  output logic       result_toggle
);

  logic       local_reset_n;
  logic       half;
  logic       quarter;
  logic       reference_sync;
  logic       reference_last;
  logic [7:0] count;

  yamber_phase_reset_sync reset_sync (
    .clk          (clk_cco),
    .reset_n      (reset_n),
    .sync_reset_n (local_reset_n)
  );

  // divide by 4 with two toggle flops, the only logic at up to 1.2 GHz
  // The quarter-rate flops share this reset: their clock starts only on the
  // clk_cco edge after its release, so the release is synchronous for them too.
  always_ff @(posedge clk_cco or negedge local_reset_n)
    if (!local_reset_n)
      half <= 1'b0;
    else
      half <= !half;

  always_ff @(posedge half or negedge local_reset_n)
    if (!local_reset_n)
      quarter <= 1'b0;
    else
      quarter <= !quarter;

  yamber_phase_sync reference_sync_stage (
    .clk     (quarter),
    .reset_n (local_reset_n),
    .d       (reference),
    .q       (reference_sync),
    .settled ()
  );

  always_ff @(posedge quarter or negedge local_reset_n)
    if (!local_reset_n)
      reference_last <= 1'b0;
    else
      reference_last <= reference_sync;

  // count quarter-rate edges over one drive period, saturating
  always_ff @(posedge quarter or negedge local_reset_n)
    if (!local_reset_n)
      count <= 8'd0;
    else if (reference_sync && !reference_last)
      count <= 8'd1;
    else if (count != 8'hff)
      count <= count + 8'd1;

  always_ff @(posedge quarter or negedge local_reset_n)
    if (!local_reset_n) begin
      result        <= 8'd0;
      result_toggle <= 1'b0;
    end else if (reference_sync && !reference_last) begin
      result        <= count;
      result_toggle <= !result_toggle;
    end

endmodule
