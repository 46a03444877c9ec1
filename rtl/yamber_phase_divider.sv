// Sequential restoring divider

`timescale 1ns / 1ps

module yamber_phase_divider (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        load,
  input  logic [4:0]  steps,
  input  logic [7:0]  remainder_start,
  input  logic [23:0] dividend,
  input  logic [7:0]  divisor,
  output logic [23:0] quotient,
  output logic [7:0]  remainder,
  output logic        busy
);

  logic [4:0] remaining;
  logic [8:0] shifted;
  logic       fits;
  logic [7:0] reduced;

  // remainder_start must be below divisor, so the remainder fits 8 bits
  assign shifted    = {remainder, quotient[23]};
  assign fits    = shifted >= {1'b0, divisor};
  assign reduced = shifted[7:0] - divisor;
  assign busy       = remaining != 5'd0;

  // take one quotient bit a clock, dividend bits from the top
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      remaining <= 5'd0;
      remainder <= 8'd0;
      quotient  <= 24'd0;
    end else if (load) begin
      remaining <= steps;
      remainder <= remainder_start;
      quotient  <= dividend;
    end else if (busy) begin
      remaining <= remaining - 5'd1;
      if (fits) begin
        remainder <= reduced;
        quotient  <= {quotient[22:0], 1'b1};
      end else begin
        remainder <= shifted[7:0];
        quotient  <= {quotient[22:0], 1'b0};
      end
    end

endmodule
