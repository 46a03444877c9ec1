// Phase readout conversion control

`timescale 1ns / 1ps

module yamber_phase_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clk_cco,
  input  logic        start,
  input  logic        cal_mode,
  input  logic        trim_mode,
  input  logic [3:0]  log2_periods,
  input  logic [5:0]  trim,
  output logic        drive,
  output logic        cal_p,
  output logic        cal_n,
  output logic        cal_dump,
  output logic        busy,
  output logic        done,
  output logic        over,
  output logic        no_signal,
  output logic        bad_setting,
  output logic [15:0] phase,
  output logic [7:0]  freq_count,
  output logic [5:0]  code,
  output logic [5:0]  code_n
);

  // clocks within the drive period
  localparam logic [5:0] DEMOD_FIRST  = 6'd18;
  localparam logic [5:0] CAL_DELAY    = 6'd4;
  localparam logic [5:0] SAMPLE_TICK  = 6'd10;
  localparam logic [5:0] PRESET_TICK  = 6'd15;
  localparam logic [5:0] CODE_TICK    = 6'd16;
  localparam logic [5:0] ARM_TICK     = 6'd47;
  localparam logic [5:0] TRIM_TICK    = 6'd48;
  localparam logic [5:0] TRIM_DONE    = 6'd49;
  localparam logic [5:0] LAST_TICK    = 6'd63;

  // degrees x 256
  localparam logic signed [25:0] THETA_MIN  = 26'sd2880;
  localparam logic signed [25:0] THETA_MAX  = 26'sd23040;
  localparam logic [15:0]        CAL_PHASE  = 16'd5760;
  localparam logic [14:0]        CODE_STEP  = 15'd2880;
  localparam logic [12:0]        PROBE_STEP = 13'd5760;

  // probe increments closer than this are taken as no signal
  localparam logic signed [8:0] MIN_SPLIT = 9'sd5;

  typedef enum logic [2:0] {
    IDLE,
    ARM,
    RUN,
    DIVIDE,
    ACCUMULATE,
    FINISH
  } state_t;

  logic        reset_n;
  logic [5:0]  tick;
  logic [5:0]  tick_next;
  logic        reference;
  logic        demodulate;
  logic [2:0]  phase_code;
  logic [5:0]  demod_rise;
  logic [6:0]  demod_fall;
  logic        demod_window;
  logic        cal_window;
  logic        fast_drive;
  logic        calibrating;

  logic        cco_run;
  logic        trim_run;
  logic [7:0]  sample;
  logic        sample_toggle;
  logic        sample_toggle_sync;
  logic        sample_seen;
  logic [7:0]  trim_result;
  logic        trim_toggle;
  logic        trim_toggle_sync;
  logic        trim_seen;

  state_t      state;
  logic        armed;
  logic [10:0] period;
  logic        cal_latched;
  logic        trim_latched;
  logic        calibration;
  logic [3:0]  periods_log2;
  logic [7:0]  previous;
  logic signed [7:0]  delta_a;
  logic [7:0]  divisor;
  logic signed [11:0] running;
  logic [2:0]  preset_code;
  logic        residue_negative;
  logic signed [25:0] weighted_sum;
  logic signed [15:0] readout_delay;

  logic        divider_load;
  logic [4:0]  divider_steps;
  logic [7:0]  divider_remainder_start;
  logic [20:0] divider_dividend;
  logic [20:0] quotient;
  logic [7:0]  remainder;
  logic        divider_busy;

  // clock-domain reset
  yamber_phase_reset_sync clk_reset_sync (
    .clk          (clk),
    .reset_n      (rst_n),
    .sync_reset_n (reset_n)
  );

  // drive period counter
  assign tick_next = tick + 6'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      tick <= 6'd0;
    else
      tick <= tick_next;

  // phase DAC and pin timing
  assign fast_drive   = cal_mode | trim_mode;
  assign calibrating  = cal_mode & ~trim_mode;
  assign demod_rise   = DEMOD_FIRST + {2'b00, phase_code, 1'b0};
  assign demod_fall   = {1'b0, demod_rise} + 7'd32;
  assign demod_window = (tick_next >= demod_rise) && ({1'b0, tick_next} < demod_fall);
  assign cal_window   = (tick_next >= CAL_DELAY) && (tick_next < CAL_DELAY + 6'd32);

  // calibration source switches: exactly one of cal_p, cal_n and cal_dump is high,
  // and all three change on the same edge; the source is dumped unless calibrating
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      reference  <= 1'b0;
      demodulate <= 1'b0;
      drive      <= 1'b0;
      cal_p      <= 1'b0;
      cal_n      <= 1'b0;
      cal_dump   <= 1'b1;
    end else begin
      reference  <= !tick_next[5];
      demodulate <= demod_window;
      drive      <= fast_drive ? !drive : !tick_next[5];
      cal_p      <= calibrating & cal_window;
      cal_n      <= calibrating & !cal_window;
      cal_dump   <= !calibrating;
    end

  // trim DAC steering: each bit of the static trim code and its complement
  assign code   = trim;
  assign code_n = ~trim;

  // oscillator-domain blocks, clock-gated and held in reset while unused
  // The enables are not synchronized to clk_cco: each gated domain is held in
  // reset whenever its enable changes, and its own reset synchronizer absorbs a
  // clipped first clock.
  logic counter_clk;
  logic trim_clk;

  yamber_phase_clock_gate counter_clock_gate (
    .clk       (clk_cco),
    .enable    (cco_run),
    .gated_clk (counter_clk)
  );

  yamber_phase_clock_gate trim_clock_gate (
    .clk       (clk_cco),
    .enable    (trim_run),
    .gated_clk (trim_clk)
  );

  yamber_phase_counter counter (
    .clk_cco       (counter_clk),
    .reset_n       (reset_n & cco_run),
    .demodulate    (demodulate),
    .reference     (reference),
    .sample        (sample),
    .sample_toggle (sample_toggle)
  );

  yamber_phase_trim_counter trim_counter (
    .clk_cco       (trim_clk),
    .reset_n       (reset_n & trim_run),
    .reference     (reference),
    .result        (trim_result),
    .result_toggle (trim_toggle)
  );

  yamber_phase_sync sample_toggle_stage (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (sample_toggle),
    .q       (sample_toggle_sync)
  );

  yamber_phase_sync trim_toggle_stage (
    .clk     (clk),
    .reset_n (reset_n),
    .d       (trim_toggle),
    .q       (trim_toggle_sync)
  );

  // TRIM frequency, zero when no window was handed over
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      trim_run <= 1'b0;
    else
      trim_run <= trim_mode;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      freq_count <= 8'd0;
      trim_seen  <= 1'b0;
    end else if (trim_run && tick == TRIM_TICK) begin
      freq_count <= (trim_toggle_sync != trim_seen) ? trim_result : 8'd0;
      trim_seen  <= trim_toggle_sync;
    end

  // control events
  logic        idle;
  logic        setting_ok;
  logic        accept;
  logic        refuse;
  logic        mode_changed;
  logic        fresh;
  logic        at_sample;
  logic        at_code;
  logic        at_preset;
  logic [2:0]  first_probe;
  logic [10:0] last_period;
  logic signed [7:0]  delta;
  logic signed [8:0]  split;
  logic [8:0]  probe_magnitude;
  logic        split_weak;
  logic        split_falling;
  logic        preset_overflow;
  logic signed [5:0]  preset_offset;
  logic signed [5:0]  preset_index;
  logic        preset_far;
  logic [2:0]  preset_clamped;
  logic signed [11:0] running_next;
  logic        running_outside;
  logic signed [8:0]  residue;
  logic [8:0]  residue_magnitude;
  logic signed [21:0] residue_term;
  logic signed [25:0] theta_wide;
  logic        theta_outside;
  logic        missing;
  logic        stop_no_signal;
  logic        stop_over;
  logic        finish_flagged;
  logic        finish_trim;
  logic        finish_convert;

  assign idle        = state == IDLE;
  assign setting_ok  = trim_mode || (log2_periods >= 4'd2 && log2_periods <= 4'd10);
  assign accept      = idle && start && setting_ok;
  assign refuse      = idle && start && !setting_ok;
  assign mode_changed = !idle && (cal_mode != cal_latched || trim_mode != trim_latched);

  assign fresh       = sample_toggle_sync != sample_seen;
  assign at_sample   = state == RUN && !trim_latched && tick == SAMPLE_TICK;
  assign at_code     = state == RUN && !trim_latched && tick == CODE_TICK;
  assign at_preset   = state == RUN && !trim_latched && tick == PRESET_TICK && period == 11'd3;
  assign calibration = cal_latched & !trim_latched;
  assign first_probe = calibration ? 3'd0 : 3'd2;
  assign last_period = 11'd3 + (11'd1 << periods_log2);

  // per-period increment; the sample bus has been stable since its toggle arrived
  assign delta = sample - previous;

  // probe split and balance estimate
  assign split           = {delta_a[7], delta_a} - {delta[7], delta};
  assign split_weak      = split < MIN_SPLIT && split > -MIN_SPLIT;
  assign split_falling   = split <= -MIN_SPLIT;
  assign probe_magnitude = delta_a[7] ? -{delta_a, 1'b0} : {delta_a, 1'b0};
  assign preset_overflow = {4'd0, probe_magnitude[8:4]} >= split;

  // nearest code boundary: first probe + 1 + floor(2 dS_a / (dS_a - dS_b))
  assign preset_offset = delta_a[7] ? -$signed({2'b00, quotient[3:0]}) - $signed({5'd0, remainder != 8'd0})
                                    : $signed({2'b00, quotient[3:0]});
  assign preset_index  = $signed({3'b000, first_probe}) + 6'sd1 + preset_offset;

  // keep the preset inside the DAC range; the loop itself flags a balance outside it
  assign preset_clamped = preset_far ? (delta_a[7] ? 3'd0 : 3'd7)
                        : preset_index < 6'sd0 ? 3'd0
                        : preset_index > 6'sd7 ? 3'd7
                        : preset_index[2:0];

  // closed loop
  assign running_next    = running + {{4{delta[7]}}, delta};
  assign running_outside = running_next < 12'sd0 || running_next > 12'sd255;
  // residue fits 9 bits whenever the running count stayed in range
  assign residue         = running_next[8:0] - {1'b0, preset_code, 5'b00000};
  assign residue_magnitude = residue[8] ? -residue : residue;

  // result, 2880 + (2880 sum(k) + 5760 R / (dS_a - dS_b)) / N
  assign residue_term  = residue_negative ? -$signed({1'b0, quotient}) : $signed({1'b0, quotient});
  assign theta_wide    = THETA_MIN + (weighted_sum >>> periods_log2);
  assign theta_outside = theta_wide < THETA_MIN || theta_wide > THETA_MAX;

  assign missing        = at_sample && period != 11'd0 && !fresh;
  assign stop_no_signal = missing || (at_sample && period == 11'd3 && split_weak);
  assign stop_over      = (at_sample && !missing && period == 11'd3 && !split_weak
                           && split_falling)
                        || (at_sample && !missing && period >= 11'd4 && running_outside)
                        || (state == FINISH && theta_outside);
  assign finish_flagged = stop_no_signal || stop_over;
  assign finish_trim    = state == RUN && trim_latched && period == 11'd1 && tick == TRIM_DONE;
  assign finish_convert = state == FINISH && !theta_outside;

  // divider operands: 4 steps for the preset, 21 for the residue
  logic preset_divide;
  logic result_divide;

  assign preset_divide = at_sample && !finish_flagged && period == 11'd3;
  assign result_divide = at_sample && !finish_flagged && period == last_period;
  assign divider_load  = preset_divide || result_divide;
  assign divider_steps = preset_divide ? 5'd4 : 5'd21;
  assign divider_remainder_start = preset_divide ? {3'd0, probe_magnitude[8:4]} : 8'd0;
  assign divider_dividend = preset_divide ? {probe_magnitude[3:0], 17'd0}
                                          : PROBE_STEP * residue_magnitude;

  yamber_phase_divider divider (
    .clk             (clk),
    .reset_n         (reset_n),
    .load            (divider_load),
    .steps           (divider_steps),
    .remainder_start (divider_remainder_start),
    .dividend        (divider_dividend),
    .divisor         (divisor),
    .quotient        (quotient),
    .remainder       (remainder),
    .busy            (divider_busy)
  );

  // sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state  <= IDLE;
      armed  <= 1'b0;
      period <= 11'd0;
    end else if (mode_changed || finish_flagged || finish_trim || finish_convert) begin
      state  <= IDLE;
    end else begin
      case (state)
        IDLE:
          if (accept) begin
            state <= ARM;
            armed <= 1'b0;
          end
        ARM: begin
          if (tick == ARM_TICK)
            armed <= 1'b1;
          if (tick == LAST_TICK && armed) begin
            state  <= RUN;
            period <= 11'd0;
          end
        end
        RUN: begin
          if (tick == LAST_TICK)
            period <= period + 11'd1;
          if (at_sample && period == last_period)
            state <= DIVIDE;
        end
        DIVIDE:
          if (!divider_busy && !divider_load)
            state <= ACCUMULATE;
        ACCUMULATE:
          state <= FINISH;
        default:
          state <= IDLE;
      endcase
    end

  // settings latched at start
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cal_latched  <= 1'b0;
      trim_latched <= 1'b0;
      periods_log2 <= 4'd0;
    end else if (accept) begin
      cal_latched  <= cal_mode;
      trim_latched <= trim_mode;
      periods_log2 <= log2_periods;
    end

  // oscillator-domain enable
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      cco_run <= 1'b0;
    else if (accept)
      cco_run <= !trim_mode;
    else if (mode_changed || finish_flagged || (at_sample && period == last_period))
      cco_run <= 1'b0;

  // hand-over bookkeeping, once a period
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sample_seen <= 1'b0;
      previous    <= 8'd0;
    end else if (at_sample) begin
      sample_seen <= sample_toggle_sync;
      previous    <= sample;
    end

  // probe results
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      delta_a <= 8'sd0;
    else if (at_sample && period == 11'd2)
      delta_a <= delta;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      divisor    <= 8'd0;
      preset_far <= 1'b0;
    end else if (at_sample && period == 11'd3) begin
      divisor    <= split[7:0];
      preset_far <= preset_overflow;
    end

  // running count and code sum
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      running     <= 12'sd0;
      preset_code <= 3'd0;
    end else if (at_preset) begin
      running     <= $signed({4'b0000, preset_clamped, 5'b00000});
      preset_code <= preset_clamped;
    end else if (at_sample && period >= 11'd4) begin
      running     <= running_next;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      weighted_sum <= 26'sd0;
    else if (accept)
      weighted_sum <= 26'sd0;
    else if (at_sample && period >= 11'd4)
      weighted_sum <= weighted_sum + $signed({11'd0, CODE_STEP * phase_code});
    else if (state == ACCUMULATE)
      weighted_sum <= weighted_sum + {{4{residue_term[21]}}, residue_term};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      residue_negative <= 1'b0;
    else if (divider_load && period == last_period)
      residue_negative <= residue[8];

  // phase DAC code, changed only while F_DEM is low
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      phase_code <= 3'd0;
    else if (at_code) begin
      if (period <= 11'd1)
        phase_code <= first_probe;
      else if (period == 11'd2)
        phase_code <= first_probe + 3'd2;
      else
        phase_code <= running[7:5];
    end

  // status
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      over        <= 1'b0;
      no_signal   <= 1'b0;
      bad_setting <= 1'b0;
    end else if (accept) begin
      busy        <= 1'b1;
      done        <= 1'b0;
      over        <= 1'b0;
      no_signal   <= 1'b0;
      bad_setting <= 1'b0;
    end else if (refuse) begin
      done        <= 1'b0;
      over        <= 1'b0;
      no_signal   <= 1'b0;
      bad_setting <= 1'b1;
    end else if (mode_changed) begin
      busy        <= 1'b0;
    end else if (finish_flagged || finish_trim || finish_convert) begin
      busy        <= 1'b0;
      done        <= 1'b1;
      over        <= stop_over;
      no_signal   <= stop_no_signal;
    end

  // results; a calibration shows its own phase and stores the readout delay
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase         <= 16'd0;
      readout_delay <= 16'sd0;
    end else if (finish_convert && !mode_changed) begin
      if (calibration) begin
        phase         <= theta_wide[15:0];
        readout_delay <= theta_wide[15:0] - CAL_PHASE;
      end else begin
        phase         <= theta_wide[15:0] - readout_delay;
      end
    end

endmodule
