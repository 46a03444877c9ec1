// Up/hold/down counter in the oscillator domain

`timescale 1ns / 1ps

module yamber_phase_counter (
  input  logic        clk_cco,
  input  logic        reset_n,
  input  logic        count_enable,
  input  logic        count_up,
  input  logic        sync_window,
  output logic [11:0] sample,
  output logic        sample_toggle
);

  logic       local_reset_n;
  logic       sync_clk;
  logic       settling;
  logic       enable_sync;
  logic       enable_settled;
  logic       up_sync;
  logic       up_settled;
  logic       enable_fall_sync;
  logic       enable_late;
  logic       settled_last;
  logic       settled;
  logic       take_sample;
  logic       half_step;
  logic [3:0] half;
  wire  [7:0] count;
  wire  [3:0] pair_clk;
  logic [3:0] pair_end;

  yamber_phase_reset_sync #(.GATED(1'b1)) reset_sync (
    .clk          (clk_cco),
    .reset_n      (reset_n),
    .sync_reset_n (local_reset_n)
  );

  // clock the synchronizers only around the lines' changes
  // sync_window comes straight from a clk register, unsynchronized: it opens one clk
  // period before each change of count_enable or count_up and stays open for three
  // after it, at least two ring cycles at 55 MHz, so the first flops take the new
  // value inside it. settling, from the rising-edge flops, keeps the clock on until
  // every stage and the half-count and sample logic hold the new value. While the
  // window opens or closes every gated flop already holds its input, so a clipped
  // clock pulse from the gate cannot change one.
  assign settling = !enable_settled || !up_settled
                 || enable_late != enable_sync || settled != settled_last;

  yamber_phase_clock_gate sync_gate (
    .clk       (clk_cco),
    .enable    (sync_window | settling),
    .gated_clk (sync_clk)
  );

  // identical synchronizers keep the window and the direction aligned
  yamber_phase_sync enable_sync_stage (
    .clk     (sync_clk),
    .reset_n (local_reset_n),
    .d       (count_enable),
    .q       (enable_sync),
    .settled (enable_settled)
  );

  yamber_phase_sync up_sync_stage (
    .clk     (sync_clk),
    .reset_n (local_reset_n),
    .d       (count_up),
    .q       (up_sync),
    .settled (up_settled)
  );

  // the window again on the falling edges, then back onto the rising edge
  // enable_late is the window as sampled half a ring cycle before the sample that
  // enable_sync carries, so the two differ for one edge only when a window edge fell
  // in that half cycle.
  yamber_phase_sync #(.FALLING(1'b1)) enable_fall_stage (
    .clk     (sync_clk),
    .reset_n (local_reset_n),
    .d       (count_enable),
    .q       (enable_fall_sync),
    .settled ()
  );

  always_ff @(posedge sync_clk or negedge local_reset_n)
    if (!local_reset_n)
      enable_late <= 1'b0;
    else
      enable_late <= enable_fall_sync;

  // count up, hold or down, two bits at a time
  // Each pair steps by one on every edge of its own clock. The lowest pair's clock
  // is clk_cco gated by the window; pair i's clock gate sits on pair i-1's clock and
  // opens when pair i-1 is at its end in the count's direction (3 up, 0 down), so
  // pair i steps exactly when every pair below it is at its end: the count of a
  // plain 8-bit up/down counter that holds outside the window. Chained this way,
  // each gate's clock pin sits at the depth of the pair whose end it reads, so its
  // enable, two gates from that pair's flops, is timed between about equal clock
  // arrivals. The upper gates also see fewer edges: pair i's gate clocks once in
  // 4^(i-1) counted edges.
  yamber_phase_clock_gate window_gate (
    .clk       (clk_cco),
    .enable    (enable_sync),
    .gated_clk (pair_clk[0])
  );

  for (genvar i = 0; i < 4; i++) begin : pairs
    logic [1:0] value;

    always_ff @(posedge pair_clk[i] or negedge local_reset_n)
      if (!local_reset_n)
        value <= 2'd0;
      else if (up_sync)
        value <= value + 2'd1;
      else
        value <= value - 2'd1;

    assign pair_end[i]           = up_sync ? &value : ~|value;
    assign count[2 * i + 1 -: 2] = value;
  end

  for (genvar i = 1; i < 4; i++) begin : pair_gates
    yamber_phase_clock_gate gate (
      .clk       (pair_clk[i - 1]),
      .enable    (pair_end[i - 1]),
      .gated_clk (pair_clk[i])
    );
  end

  // half counts at the window's edges, modulo 16
  // The count in half cycles is 2 count + half: at the edge where enable_sync and
  // enable_late differ, the half cycle between their two samples counted (rising
  // edge of the window, enable_late still 0) or did not count (falling edge,
  // enable_late still 1) with the direction's sign, which the whole count gave it
  // in full.
  assign half_step = enable_late != enable_sync;

  always_ff @(posedge sync_clk or negedge local_reset_n)
    if (!local_reset_n)
      half <= 4'd0;
    else if (half_step)
      half <= (enable_late ^ up_sync) ? half - 4'd1 : half + 4'd1;

  // sample once the window has closed after a down span: the gap before an up span
  assign settled = enable_sync | enable_late;
  assign take_sample = settled_last && !settled && !up_sync;

  always_ff @(posedge sync_clk or negedge local_reset_n)
    if (!local_reset_n)
      settled_last <= 1'b0;
    else
      settled_last <= settled;

  always_ff @(posedge sync_clk or negedge local_reset_n)
    if (!local_reset_n) begin
      sample        <= 12'd0;
      sample_toggle <= 1'b0;
    end else if (take_sample) begin
      sample        <= {count, half};
      sample_toggle <= !sample_toggle;
    end

endmodule
