// Reset synchronizer

`timescale 1ns / 1ps

module yamber_phase_reset_sync (
  input  logic clk,
  input  logic reset_n,
  output logic sync_reset_n
);

  logic meta;

  // assert at once, release on the second clock edge
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      meta         <= 1'b0;
      sync_reset_n <= 1'b0;
    end else begin
      meta         <= 1'b1;
      sync_reset_n <= meta;
    end

endmodule
