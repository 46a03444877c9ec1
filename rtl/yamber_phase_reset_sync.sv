// Reset synchronizer

`timescale 1ns / 1ps

module yamber_phase_reset_sync #(
  // clock the two flops only until the release has passed them
  parameter bit GATED = 1'b0
) (
  input  logic clk,
  input  logic reset_n,
  output logic sync_reset_n
);

  logic meta;
  logic stage_clk;

  if (GATED) begin : release_gated
    // once released the flops keep 1 with no clock; a reset clears them and opens the gate
    yamber_phase_clock_gate release_gate (
      .clk       (clk),
      .enable    (!sync_reset_n),
      .gated_clk (stage_clk)
    );
  end else begin : release_free
    assign stage_clk = clk;
  end

  // assert at once, release on the second clock edge
  always_ff @(posedge stage_clk or negedge reset_n)
    if (!reset_n) begin
      meta         <= 1'b0;
      sync_reset_n <= 1'b0;
    end else begin
      meta         <= 1'b1;
      sync_reset_n <= meta;
    end

endmodule
