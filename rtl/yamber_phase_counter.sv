// Up/down counter in the oscillator domain

`timescale 1ns / 1ps

module yamber_phase_counter (
  input  logic       clk_cco,
  input  logic       reset_n,
  input  logic       demodulate,
  input  logic       reference,
  output logic [7:0] sample,
  output logic       sample_toggle
);

  logic       local_reset_n;
  logic       demodulate_sync;
  logic       reference_sync;
  logic       reference_last;
  wire  [7:0] count;
  logic [3:0] pair_carry;

  yamber_phase_reset_sync reset_sync (
    .clk          (clk_cco),
    .reset_n      (reset_n),
    .sync_reset_n (local_reset_n)
  );

  // identical synchronizers keep F_DEM and the drive edge aligned
  yamber_phase_sync demodulate_sync_stage (
    .clk     (clk_cco),
    .reset_n (local_reset_n),
    .d       (demodulate),
    .q       (demodulate_sync)
  );

  yamber_phase_sync reference_sync_stage (
    .clk     (clk_cco),
    .reset_n (local_reset_n),
    .d       (reference),
    .q       (reference_sync)
  );

  // count up while F_DEM is high, two bits at a time
  // A pair loads only when every pair below it carries, so each pair's logic
  // stays a few gates deep at 450 MHz and the upper pairs can be clock-gated.
  assign pair_carry[0] = 1'b1;

  for (genvar i = 1; i < 4; i++) begin : carries
    assign pair_carry[i] = pair_carry[i - 1]
                         & (demodulate_sync ? &count[2 * i - 1 -: 2] : ~|count[2 * i - 1 -: 2]);
  end

  for (genvar i = 0; i < 4; i++) begin : pairs
    logic [1:0] value;

    always_ff @(posedge clk_cco or negedge local_reset_n)
      if (!local_reset_n)
        value <= 2'd0;
      else if (pair_carry[i] && demodulate_sync)
        value <= value + 2'd1;
      else if (pair_carry[i])
        value <= value - 2'd1;

    assign count[2 * i + 1 -: 2] = value;
  end

  always_ff @(posedge clk_cco or negedge local_reset_n)
    if (!local_reset_n)
      reference_last <= 1'b0;
    else
      reference_last <= reference_sync;

  // sample on the edge after the synchronized drive edge
  always_ff @(posedge clk_cco or negedge local_reset_n)
    if (!local_reset_n) begin
      sample        <= 8'd0;
      sample_toggle <= 1'b0;
    end else if (reference_sync && !reference_last) begin
      sample        <= count;
      sample_toggle <= !sample_toggle;
    end

endmodule
