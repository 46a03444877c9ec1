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
  wire  [3:0] pair_clk;
  logic [3:0] pair_end;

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
  // Each pair steps by one on every edge of its own clock. The lowest pair runs
  // on clk_cco; pair i's clock gate sits on pair i-1's clock and opens when pair
  // i-1 is at its end in the count's direction (3 up, 0 down), so pair i steps
  // exactly when every pair below it is at its end: the count of a plain 8-bit
  // up/down counter. Chained this way, each gate's clock pin sits at the depth
  // of the pair whose end it reads, so its enable, two gates from that pair's
  // flops, is timed between about equal clock arrivals at 450 MHz (a gate on the
  // domain clock saw the upper pairs' flops 0.3 to 0.4 ns after its own clock).
  // The upper gates also see fewer edges: pair i's gate clocks once in 4^(i-1).
  assign pair_clk[0] = clk_cco;

  for (genvar i = 0; i < 4; i++) begin : pairs
    logic [1:0] value;

    always_ff @(posedge pair_clk[i] or negedge local_reset_n)
      if (!local_reset_n)
        value <= 2'd0;
      else if (demodulate_sync)
        value <= value + 2'd1;
      else
        value <= value - 2'd1;

    assign pair_end[i]           = demodulate_sync ? &value : ~|value;
    assign count[2 * i + 1 -: 2] = value;
  end

  for (genvar i = 1; i < 4; i++) begin : pair_gates
    yamber_phase_clock_gate gate (
      .clk       (pair_clk[i - 1]),
      .enable    (pair_end[i - 1]),
      .gated_clk (pair_clk[i])
    );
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
