// Two-flop synchronizer

`timescale 1ns / 1ps

module yamber_phase_sync #(
  // sample on the clock's falling edges
  parameter bit FALLING = 1'b0
) (
  input  logic clk,
  input  logic reset_n,
  input  logic d,
  output logic q,
  output logic settled
);

  logic meta;
  logic stage_clk;

  assign stage_clk = FALLING ? !clk : clk;

  always_ff @(posedge stage_clk or negedge reset_n)
    if (!reset_n) begin
      meta <= 1'b0;
      q    <= 1'b0;
    end else begin
      meta <= d;
      q    <= meta;
    end

  // both stages hold the same value
  assign settled = meta == q;

endmodule
