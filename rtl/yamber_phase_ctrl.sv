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
  // For code k, F_DEM rises at clock 18 + 2k and falls 32 clocks later; the count
  // holds for HOLD clocks on either side of each F_DEM edge, so it counts up over
  // clocks 23 + 2k to 44 + 2k and down over 55 + 2k to 76 + 2k (into the next period).
  localparam logic [5:0] DEMOD_FIRST  = 6'd18;
  localparam logic [5:0] HOLD         = 6'd5;
  localparam logic [5:0] CAL_DELAY    = 6'd4;
  localparam logic [5:0] SAMPLE_FIRST = 6'd25;
  localparam logic [5:0] PRESET_TICK  = 6'd50;
  localparam logic [5:0] CODE_TICK    = 6'd62;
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

  // probe increments closer than this, in half counts, are taken as no signal
  localparam logic signed [10:0] MIN_SPLIT = 11'sd10;

  // a code may fall by this much from one period to the next, so the gap between
  // the old code's down span and the new code's up span stays 4 clocks or longer
  localparam logic [2:0] MAX_FALL = 3'd3;

  // half-count residue bound, kept within the result divider's dividend
  localparam logic signed [13:0] RESIDUE_LIMIT = 14'sd2047;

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
  logic        count_enable;
  logic        count_up;
  logic        sync_window;
  logic        sync_window_next;
  logic        toggle_window;
  logic        toggle_window_next;
  logic [2:0]  phase_code;
  logic [2:0]  previous_code;
  logic        enable_window;
  logic        up_window;
  logic        cal_window;
  logic        fast_drive;
  logic        calibrating;

  logic        cco_run;
  logic        trim_run;
  logic [11:0] sample;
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
  logic [11:0] previous;
  logic signed [9:0]  delta_a;
  logic [7:0]  divisor;
  logic signed [11:0] running;
  logic signed [13:0] residue;
  logic [2:0]  preset_code;
  logic        residue_negative;
  logic signed [25:0] weighted_sum;
  logic signed [15:0] readout_delay;

  logic        divider_load;
  logic [4:0]  divider_steps;
  logic [7:0]  divider_remainder_start;
  logic [23:0] divider_dividend;
  logic [23:0] quotient;
  logic [7:0]  remainder;
  logic        divider_busy;

  // clock-domain reset
  yamber_phase_reset_sync #(.GATED(1'b1)) clk_reset_sync (
    .clk          (clk),
    .reset_n      (rst_n),
    .sync_reset_n (reset_n)
  );

  // drive period counter
  // The upper bits load only when the bits below them carry, so synthesis gates
  // their clocks: bits 1 and 2 see every second clock, bits 3 to 5 every eighth.
  assign tick_next = tick + 6'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      tick[0] <= 1'b0;
    else
      tick[0] <= tick_next[0];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      tick[2:1] <= 2'd0;
    else if (tick[0])
      tick[2:1] <= tick_next[2:1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      tick[5:3] <= 3'd0;
    else if (&tick[2:0])
      tick[5:3] <= tick_next[5:3];

  // phase DAC and pin timing
  assign fast_drive   = cal_mode | trim_mode;
  assign calibrating  = cal_mode & ~trim_mode;
  assign cal_window   = (tick_next >= CAL_DELAY) && (tick_next < CAL_DELAY + 6'd32);

  // count window and direction for the counter domain
  // Within a period the window holds the previous code's down span up to clock
  // 13 + 2k' (k' the previous code, its span starting late when its falling hold
  // wraps past clock 63), then this code's up span and the start of its down span.
  // The gap between 13 + 2k' and 23 + 2k, where the counter domain samples, holds
  // exactly one code's up and down spans between two samples. count_up rises one
  // clock ahead of the up span and falls at F_DEM's falling edge, inside the holds.
  logic [6:0] tick_wide;
  logic [6:0] up_first;
  logic [6:0] down_first;
  logic [6:0] previous_down_end;
  logic [6:0] previous_down_first;

  assign tick_wide           = {1'b0, tick_next};
  assign up_first            = {1'b0, DEMOD_FIRST + HOLD} + {3'd0, phase_code, 1'b0};
  assign down_first          = up_first + 7'd32;
  assign previous_down_end   = {1'b0, DEMOD_FIRST - HOLD} + {3'd0, previous_code, 1'b0};
  assign previous_down_first = previous_down_end + 7'd42;

  assign enable_window = (tick_wide >= up_first && tick_wide < up_first + 7'd22)
                      || (tick_wide >= down_first)
                      || (tick_wide < previous_down_end && tick_wide + 7'd64 >= previous_down_first);
  assign up_window     = tick_wide + 7'd1 >= up_first && tick_wide < up_first + 7'd27;

  // counter domain's synchronizer clock: from one clock before each change of the two
  // lines to three after it, for this code and for the previous code's changes that
  // wrap past clock 63 (see yamber_phase_counter)
  function automatic logic in_span(input logic [6:0] at, input logic [6:0] first, input logic [6:0] last);
    return at >= first && at < last;
  endfunction

  logic [6:0] tick_late;

  assign tick_late = tick_wide + 7'd64;

  assign sync_window_next = in_span(tick_wide, previous_down_end - 7'd1, previous_down_end + 7'd3)
                         || in_span(tick_wide, up_first - 7'd2, up_first + 7'd3)
                         || in_span(tick_wide, up_first + 7'd21, up_first + 7'd25)
                         || in_span(tick_wide, up_first + 7'd26, up_first + 7'd30)
                         || in_span(tick_wide, down_first - 7'd1, down_first + 7'd3)
                         || in_span(tick_late, previous_down_first - 7'd11, previous_down_first - 7'd7)
                         || in_span(tick_late, previous_down_first - 7'd6, previous_down_first - 7'd2)
                         || in_span(tick_late, previous_down_first - 7'd1, previous_down_first + 7'd3);

  // drive pin and reference, loaded only when one of them changes, so their clock
  // is gated between the period's two edges in normal mode
  logic drive_next;

  assign drive_next = fast_drive ? !drive : !tick_next[5];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      reference <= 1'b0;
      drive     <= 1'b0;
    end else if (drive_next != drive || reference != !tick_next[5]) begin
      reference <= !tick_next[5];
      drive     <= drive_next;
    end

  // the sample hand-over's synchronizer clock, from the gap to the sample's read
  assign toggle_window_next = cco_run && in_span(tick_wide, previous_down_end - 7'd1, previous_down_end + 7'd13);

  // counter domain's lines, loaded only when one of them changes
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count_enable  <= 1'b0;
      count_up      <= 1'b0;
      sync_window   <= 1'b0;
      toggle_window <= 1'b0;
    end else if (enable_window != count_enable || up_window != count_up || sync_window_next != sync_window
                 || toggle_window_next != toggle_window) begin
      count_enable  <= enable_window;
      count_up      <= up_window;
      sync_window   <= sync_window_next;
      toggle_window <= toggle_window_next;
    end

  // calibration source switches: exactly one of cal_p, cal_n and cal_dump is high,
  // and all three change on the same edge; the source is dumped unless calibrating
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cal_p    <= 1'b0;
      cal_n    <= 1'b0;
      cal_dump <= 1'b1;
    end else begin
      cal_p    <= calibrating & cal_window;
      cal_n    <= calibrating & !cal_window;
      cal_dump <= !calibrating;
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
    .count_enable  (count_enable),
    .count_up      (count_up),
    .sync_window   (sync_window),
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

  // hand-over synchronizers, clocked only while their domain runs; the sample's
  // only from the gap at clock 13 + 2k' to the sample's read
  logic sample_sync_clk;
  logic trim_sync_clk;

  yamber_phase_clock_gate sample_sync_gate (
    .clk       (clk),
    .enable    (toggle_window),
    .gated_clk (sample_sync_clk)
  );

  yamber_phase_clock_gate trim_sync_gate (
    .clk       (clk),
    .enable    (trim_run),
    .gated_clk (trim_sync_clk)
  );

  yamber_phase_sync sample_toggle_stage (
    .clk     (sample_sync_clk),
    .reset_n (reset_n),
    .d       (sample_toggle),
    .q       (sample_toggle_sync),
    .settled ()
  );

  yamber_phase_sync trim_toggle_stage (
    .clk     (trim_sync_clk),
    .reset_n (reset_n),
    .d       (trim_toggle),
    .q       (trim_toggle_sync),
    .settled ()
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
  logic [5:0]  sample_tick;
  logic signed [7:0]  delta;
  logic signed [3:0]  delta_half;
  logic signed [9:0]  delta_halves;
  logic signed [10:0] split;
  logic [10:0] probe_magnitude;
  logic        split_weak;
  logic        split_falling;
  logic        split_steep;
  logic        preset_overflow;
  logic signed [5:0]  preset_offset;
  logic signed [5:0]  preset_index;
  logic        preset_far;
  logic [2:0]  preset_clamped;
  logic signed [11:0] running_next;
  logic        running_outside;
  logic signed [13:0] residue_next;
  logic        residue_outside;
  logic [10:0] residue_magnitude;
  logic signed [24:0] residue_term;
  logic [2:0]  loop_code;
  logic [2:0]  lowest_code;
  logic [2:0]  next_code;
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

  // each period's sample closes the previous code's interval in the gap at clock
  // 13 + 2k' and is read twelve clocks after the gap opens, after its hand-over
  assign sample_tick = SAMPLE_FIRST + {2'b00, previous_code, 1'b0};

  assign fresh       = sample_toggle_sync != sample_seen;
  assign at_sample   = state == RUN && !trim_latched && tick == sample_tick;
  assign at_code     = state == RUN && !trim_latched && tick == CODE_TICK;
  assign at_preset   = state == RUN && !trim_latched && tick == PRESET_TICK && period == 11'd3;
  assign calibration = cal_latched & !trim_latched;
  assign first_probe = calibration ? 3'd0 : 3'd2;
  assign last_period = 11'd3 + (11'd1 << periods_log2);

  // per-period increment, in whole counts for the loop and in half counts for the
  // result; the sample bus has been stable since its toggle arrived
  assign delta        = sample[11:4] - previous[11:4];
  assign delta_half   = sample[3:0] - previous[3:0];
  assign delta_halves = {delta[7], delta, 1'b0} + {{6{delta_half[3]}}, delta_half};

  // probe split and balance estimate, in half counts
  assign split           = {delta_a[9], delta_a} - {delta_halves[9], delta_halves};
  assign split_weak      = split < MIN_SPLIT && split > -MIN_SPLIT;
  assign split_falling   = split <= -MIN_SPLIT;
  assign split_steep     = split > 11'sd255;
  assign probe_magnitude = delta_a[9] ? -{delta_a, 1'b0} : {delta_a, 1'b0};
  assign preset_overflow = {4'd0, probe_magnitude[10:4]} >= split;

  // nearest code boundary: first probe + 1 + floor(2 dS_a / (dS_a - dS_b))
  assign preset_offset = delta_a[9] ? -$signed({2'b00, quotient[3:0]}) - $signed({5'd0, remainder != 8'd0})
                                    : $signed({2'b00, quotient[3:0]});
  assign preset_index  = $signed({3'b000, first_probe}) + 6'sd1 + preset_offset;

  // keep the preset inside the DAC range; the loop itself flags a balance outside it
  assign preset_clamped = preset_far ? (delta_a[7] ? 3'd0 : 3'd7)
                        : preset_index < 6'sd0 ? 3'd0
                        : preset_index > 6'sd7 ? 3'd7
                        : preset_index[2:0];

  // closed loop: whole counts into the quantizer, half counts into the residue
  assign running_next      = running + {{4{delta[7]}}, delta};
  assign running_outside   = running_next < 12'sd0 || running_next > 12'sd255;
  assign residue_next      = residue + {{4{delta_halves[9]}}, delta_halves};
  assign residue_outside   = residue_next > RESIDUE_LIMIT || residue_next < -RESIDUE_LIMIT;
  assign residue_magnitude = residue_next[13] ? -residue_next[10:0] : residue_next[10:0];

  // next period's code from this period's running count, one period of delay, or the
  // preset's code after the probes; either falls by MAX_FALL at most
  assign loop_code   = period == 11'd3 ? preset_code : running[7:5];
  assign lowest_code = phase_code > MAX_FALL ? phase_code - MAX_FALL : 3'd0;
  assign next_code   = loop_code < lowest_code ? lowest_code : loop_code;

  // result, 2880 + (2880 sum(k) + 5760 R / (dS_a - dS_b)) / N
  assign residue_term  = residue_negative ? -$signed({1'b0, quotient}) : $signed({1'b0, quotient});
  assign theta_wide    = THETA_MIN + (weighted_sum >>> periods_log2);
  assign theta_outside = theta_wide < THETA_MIN || theta_wide > THETA_MAX;

  assign missing        = at_sample && period != 11'd0 && !fresh;
  assign stop_no_signal = missing || (at_sample && period == 11'd3 && split_weak);
  assign stop_over      = (at_sample && !missing && period == 11'd3 && !split_weak
                           && (split_falling || split_steep))
                        || (at_sample && !missing && period >= 11'd4
                            && (running_outside || residue_outside))
                        || (state == FINISH && theta_outside);
  assign finish_flagged = stop_no_signal || stop_over;
  assign finish_trim    = state == RUN && trim_latched && period == 11'd1 && tick == TRIM_DONE;
  assign finish_convert = state == FINISH && !theta_outside;

  // divider operands: 4 steps for the preset, 24 for the residue
  logic preset_divide;
  logic result_divide;

  assign preset_divide = at_sample && !finish_flagged && period == 11'd3;
  assign result_divide = at_sample && !finish_flagged && period == last_period;
  assign divider_load  = preset_divide || result_divide;
  assign divider_steps = preset_divide ? 5'd4 : 5'd24;
  assign divider_remainder_start = preset_divide ? {1'b0, probe_magnitude[10:4]} : 8'd0;
  assign divider_dividend = preset_divide ? {probe_magnitude[3:0], 20'd0}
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

  // sequencer; the state is loaded only when it changes, so its clock is gated
  logic   ending;
  state_t state_next;

  assign ending = mode_changed || finish_flagged || finish_trim || finish_convert;

  always_comb begin
    state_next = state;
    if (ending)
      state_next = IDLE;
    else
      case (state)
        IDLE:       if (accept) state_next = ARM;
        ARM:        if (tick == LAST_TICK && armed) state_next = RUN;
        RUN:        if (at_sample && period == last_period) state_next = DIVIDE;
        DIVIDE:     if (!divider_busy && !divider_load) state_next = ACCUMULATE;
        ACCUMULATE: state_next = FINISH;
        default:    state_next = IDLE;
      endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      state <= IDLE;
    else if (state_next != state)
      state <= state_next;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      armed  <= 1'b0;
      period <= 11'd0;
    end else if (!ending) begin
      case (state)
        IDLE:
          if (accept)
            armed <= 1'b0;
        ARM: begin
          if (tick == ARM_TICK)
            armed <= 1'b1;
          if (tick == LAST_TICK && armed)
            period <= 11'd0;
        end
        RUN:
          if (tick == LAST_TICK)
            period <= period + 11'd1;
        default: ;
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
      previous    <= 12'd0;
    end else if (at_sample) begin
      sample_seen <= sample_toggle_sync;
      previous    <= sample;
    end

  // probe results
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      delta_a <= 10'sd0;
    else if (at_sample && period == 11'd2)
      delta_a <= delta_halves;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      divisor    <= 8'd0;
      preset_far <= 1'b0;
    end else if (at_sample && period == 11'd3) begin
      divisor    <= split[7:0];
      preset_far <= preset_overflow;
    end

  // running count, half-count residue and code sum
  // The code sum takes the code of the interval that the sample closed, which is
  // previous_code by the time the sample is read.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      running     <= 12'sd0;
      preset_code <= 3'd0;
      residue     <= 14'sd0;
    end else if (at_preset) begin
      running     <= $signed({4'b0000, preset_clamped, 5'b00000});
      preset_code <= preset_clamped;
      residue     <= 14'sd0;
    end else if (at_sample && period >= 11'd4) begin
      running     <= running_next;
      residue     <= residue_next;
    end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      weighted_sum <= 26'sd0;
    else if (accept)
      weighted_sum <= 26'sd0;
    else if (at_sample && period >= 11'd4)
      weighted_sum <= weighted_sum + $signed({11'd0, CODE_STEP * previous_code});
    else if (state == ACCUMULATE)
      weighted_sum <= weighted_sum + {residue_term[24], residue_term};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      residue_negative <= 1'b0;
    else if (divider_load && period == last_period)
      residue_negative <= residue_next[13];

  // phase DAC code for the next period, loaded in the last clocks of this one
  // A start sets both codes to the first probe, so the counter domain's first gap,
  // in period 0, closes a span of that code.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase_code    <= 3'd0;
      previous_code <= 3'd0;
    end else if (accept) begin
      phase_code    <= trim_mode ? phase_code : (cal_mode ? 3'd0 : 3'd2);
      previous_code <= trim_mode ? previous_code : (cal_mode ? 3'd0 : 3'd2);
    end else if (at_code) begin
      previous_code <= phase_code;
      if (period == 11'd0)
        phase_code <= first_probe;
      else if (period <= 11'd2)
        phase_code <= first_probe + 3'd2;
      else
        phase_code <= next_code;
    end

  // status, all five loaded together so that they share one clock gate
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      over        <= 1'b0;
      no_signal   <= 1'b0;
      bad_setting <= 1'b0;
    end else if (accept || refuse || ending) begin
      if (accept) begin
        busy        <= 1'b1;
        done        <= 1'b0;
        over        <= 1'b0;
        no_signal   <= 1'b0;
        bad_setting <= 1'b0;
      end else if (refuse) begin
        busy        <= busy;
        done        <= 1'b0;
        over        <= 1'b0;
        no_signal   <= 1'b0;
        bad_setting <= 1'b1;
      end else if (mode_changed) begin
        busy        <= 1'b0;
        done        <= done;
        over        <= over;
        no_signal   <= no_signal;
        bad_setting <= bad_setting;
      end else begin
        busy        <= 1'b0;
        done        <= 1'b1;
        over        <= stop_over;
        no_signal   <= stop_no_signal;
        bad_setting <= bad_setting;
      end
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
