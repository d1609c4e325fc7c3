// LETFA loop filter and lock detection
`timescale 1ns/1ps

module letfa_loop (
  input  logic        clk_core,
  input  logic        run,
  input  logic        ref_int,
  input  logic        enhanced,
  input  logic        lock_start,
  input  logic [11:0] hold_position,
  input  logic [10:0] start_word,
  input  logic [8:0]  start_n,
  input  logic [14:0] first_position,
  input  logic [11:0] start_b,
  input  logic [11:0] start_a,
  input  logic [11:0] start_qb,
  input  logic [11:0] start_qa,
  output logic [11:0] inc_b,
  output logic [11:0] inc_a,
  output logic [11:0] inc_qb,
  output logic [11:0] inc_qa,
  output logic        loop_locked,
  output logic        restart_request,
  output logic        enhanced_on
);

  // Lock after 32 samples within 2 taps, lose it after 4 beyond 8 taps (sixteenths of a tap)
  localparam logic signed [16:0] LOCK_WINDOW = 17'sd32;
  localparam int LOCK_SAMPLES = 32;
  localparam logic signed [16:0] LOSS_WINDOW = 17'sd128;
  localparam int LOSS_SAMPLES = 4;

  // Samples out of lock before a restart. The bit-true model's 2% step stays out of lock for
  // at most 306 samples over N from 100 to 340, a cold start for 57 with an exact preset.
  localparam int TIMEOUT = 512;

  // Proportional gain, 67/4096, for a 3.0 MHz bandwidth at the 3.17 reference cycles of
  // latency that the bit-true model measures
  localparam logic signed [25:0] PROPORTIONAL_GAIN = 26'sd67;

  // Drift integrator gain, 1/128 of Ki. The z-domain peaking with it is 1.34 to 1.37 dB over
  // latencies of 2.83 to 3.33 reference cycles, against 1.64 to 1.66 dB at 3/256.
  localparam logic signed [19:0] DRIFT_GAIN = 20'sd1;
  localparam int DRIFT_SHIFT = 7;

  // Clamp bounds N/7.6 and N/4.5 in sixteenths of a tap, a little outside 228 to 378 MHz so
  // that the quantized end words still reach both ends of the range
  logic [20:0] low_product, high_product;
  logic [10:0] word_low, word_high;
  assign low_product = {12'd0, start_n} * 21'd2155;
  assign high_product = {12'd0, start_n} * 21'd3641;
  assign word_low = low_product[20:10];
  assign word_high = high_product[20:10];

  // The output domain is held in reset by run. Release is still synchronous, because the
  // flying adder keeps clk_core low while run is low and the first edge comes at least
  // 50 taps after run rises. Every register resets to zero, so a two-state simulator that
  // starts with run low and sees no reset edge still starts from the reset state.
  logic started, first;
  logic [2:0] ckr_sync;
  logic sample_now;
  logic [1:0] sample_delay;
  logic update;
  logic [3:0] update_history;
  assign sample_now = ckr_sync[1] & ~ckr_sync[2];
  assign first = ~started;
  assign update = sample_delay[1];

  logic [14:0] period_sum, sample_sum, position_previous;
  logic [10:0] wrap_word;
  logic signed [12:0] phase;
  logic [22:0] integral;
  logic [18:0] control;
  logic signed [11:0] residue;
  logic signed [17:0] drift;
  logic [10:0] base;
  logic [10:0] reference_word, reference_previous, reference_earlier;
  logic [3:0]  offset_now, offset_next, offset_later, offset_new;
  logic [10:0] word_now, word_after, word_later;
  logic [11:0] out_qb;
  logic [5:0]  good_count;
  logic [2:0]  large_count;
  logic [9:0]  unlocked_count;
  logic        locked, rule_on;

  // phase error in sixteenths of a tap
  logic [14:0] sample_position, position_step;
  logic signed [16:0] phase_raw, phase_wrapped, period, half_period, phase_size;
  logic [11:0] sampled_position;
  assign sample_position = {sampled_position, 3'b000};
  assign position_step = sample_position - position_previous - sample_sum;
  assign phase_raw = 17'(signed'(phase)) + 17'(signed'(position_step));
  assign half_period = signed'({6'd0, wrap_word});
  assign period = half_period <<< 1;

  // wrap into one output period, at most two periods either way
  always_comb begin
    phase_wrapped = phase_raw;
    if (phase_raw >= half_period) begin
      phase_wrapped = phase_raw - period;
      if (phase_wrapped >= half_period) phase_wrapped = phase_wrapped - period;
      if (phase_wrapped >= half_period) phase_wrapped = half_period - 17'sd1;
    end else if (phase_raw < -half_period) begin
      phase_wrapped = phase_raw + period;
      if (phase_wrapped < -half_period) phase_wrapped = phase_wrapped + period;
      if (phase_wrapped < -half_period) phase_wrapped = -half_period;
    end
  end
  assign phase_size = phase_wrapped < 0 ? -phase_wrapped : phase_wrapped;

  // PI filter with the drift term, integral with 16 fraction bits
  logic signed [25:0] integral_sum, integral_low, integral_high, integral_next, drift_term;
  logic signed [25:0] control_sum, control_low, control_high, control_next;
  logic signed [17:0] drift_next;
  logic               clamped;
  assign drift_term = enhanced ? 26'((20'(drift) * DRIFT_GAIN) >>> DRIFT_SHIFT) : 26'sd0;
  assign integral_low = signed'({3'd0, word_low, 12'd0});
  assign integral_high = signed'({3'd0, word_high, 12'd0});
  assign integral_sum = signed'({3'd0, integral}) + 26'(phase_wrapped) + drift_term;
  assign integral_next = integral_sum < integral_low ? integral_low
                       : integral_sum > integral_high ? integral_high : integral_sum;
  assign control_low = signed'({7'd0, word_low, 8'd0});
  assign control_high = signed'({7'd0, word_high, 8'd0});
  assign control_sum = (integral_next + 26'(phase_wrapped) * PROPORTIONAL_GAIN) >>> 4;
  assign control_next = control_sum < control_low ? control_low
                      : control_sum > control_high ? control_high : control_sum;
  assign clamped = control_sum < control_low || control_sum > control_high;

  // The drift integrator runs only in lock and saturates. Outside lock it adds zero, so that it
  // shares the update clock gate with the filter instead of taking an enable of its own.
  logic signed [16:0] drift_step;
  assign drift_step = locked && enhanced ? phase_wrapped : 17'sd0;
  always_comb begin
    drift_next = drift + 18'(drift_step);
    if (drift[17] == drift_step[16] && drift_next[17] != drift[17])
      drift_next = drift[17] ? {1'b1, 17'd0} : {1'b0, {17{1'b1}}};
  end

  // lock counters and base, written without a hold arm for the same reason
  logic        in_window, beyond_loss;
  logic [5:0]  good_next;
  logic [2:0]  large_next;
  logic [9:0]  unlocked_next;
  logic        locked_next;
  logic [10:0] base_next;
  assign in_window = phase_size <= LOCK_WINDOW;
  assign beyond_loss = phase_size > LOSS_WINDOW;
  assign good_next = in_window ? good_count + 6'(good_count != 6'(LOCK_SAMPLES)) : 6'd0;
  assign large_next = beyond_loss ? large_count + 3'(large_count != 3'(LOSS_SAMPLES)) : 3'd0;
  assign unlocked_next = locked ? 10'd0 : unlocked_count + 10'(unlocked_count != 10'(TIMEOUT));
  assign locked_next = locked ? !(beyond_loss && large_count == 3'(LOSS_SAMPLES - 1))
                              : in_window && good_count == 6'(LOCK_SAMPLES - 1);
  // Under the word rule the base moves a code toward the residue once it holds back two codes
  // (the residue runs from 0 to 1 code when nothing is held back, so above 3 or below -2),
  // while the control's new code stays in the window (base and the code above), and at once to
  // that code where it leaves the window, so that the rule follows the loop's correction
  // without a lag (word-rule attempts 2 and 3, doc/logic.rst).
  logic        base_up, base_down, stepped_holds;
  logic [10:0] control_code, base_stepped, base_kept;
  assign base_up = residue > 12'sd767;
  assign base_down = residue < -12'sd512;
  assign control_code = control_next[18:8];
  assign base_stepped = base + {{10{base_down}}, base_up || base_down};
  assign stepped_holds = control_code >= base_stepped && control_code <= base_stepped + 11'd1;
  assign base_kept = stepped_holds ? base_stepped : base;
  always_comb
    if (!rule_on) base_next = integral[22:12];
    else if (control_code < base_kept) base_next = control_code;
    else if (control_code > base_kept + 11'd1) base_next = control_code - 11'd1;
    else base_next = base_kept;

  // Sigma-delta to the applied word. In lock the word rule keeps the word on base and the
  // code above it, and the residue carries what the rule held back, up to four codes. This
  // removes the third code (a period one tap off) at some N near multiples of 3, not at all.
  logic signed [20:0] modulator_sum, word_floor, residue_next;
  logic [10:0] word_new, quarter_new, quarter_next;
  assign modulator_sum = signed'({2'b00, control}) + 21'(residue);
  assign word_floor = modulator_sum >>> 8;
  always_comb begin
    word_new = word_floor[10:0];
    if (rule_on) begin
      if (word_floor < signed'({10'd0, base})) word_new = base;
      else if (word_floor > signed'({10'd0, base}) + 21'sd1) word_new = base + 11'd1;
    end
    residue_next = modulator_sum - signed'({2'b00, word_new, 8'd0});
    if (residue_next < -21'sd1024) residue_next = -21'sd1024;
    if (residue_next > 21'sd1279) residue_next = 21'sd1279;
  end
  letfa_quarter new_quarter (.word(word_new), .offset(quarter_new));
  letfa_quarter later_quarter (.word(word_later), .offset(quarter_next));

  // Carry each word as a small offset from the reference word it was decided against: the
  // control's code, or the base under the word rule. The reference changes only on update, and
  // the last two are kept, so a stage picks its reference by the updates since its decision.
  // Update pulses are at least two edges apart, so no stage sees more than two. The offset lies
  // within -4 to 5 codes because the residue is clamped to -1024 to 1279. word_after is kept
  // whole for the falling-edge retiming, and its offset is taken back from it.
  logic [3:0] after_reference, offset_after;
  logic       twice_updated;
  assign reference_word = rule_on ? base : control[18:8];
  assign offset_new = word_new[3:0] - reference_word[3:0];
  assign word_later = (update_history[0] ? reference_previous : reference_word)
                    + {{7{offset_later[3]}}, offset_later};
  assign after_reference = |update_history[1:0] ? reference_previous[3:0] : reference_word[3:0];
  assign offset_after = word_after[3:0] - after_reference;
  assign twice_updated = update_history[0] && |update_history[3:2] ||
                         update_history[1] && update_history[3];
  assign word_now = (twice_updated ? reference_earlier
                     : |update_history ? reference_previous : reference_word)
                  + {{7{offset_now[3]}}, offset_now};

  always_ff @(posedge clk_core or negedge run)
    if (!run) begin
      started <= 1'b0;
      ckr_sync <= 3'b000;
      sample_delay <= 2'b00;
      update_history <= '0;
      sampled_position <= '0;
      period_sum <= '0;
      sample_sum <= '0;
      position_previous <= '0;
      wrap_word <= '0;
      phase <= '0;
      integral <= '0;
      control <= '0;
      residue <= '0;
      drift <= '0;
      base <= '0;
      reference_previous <= '0;
      reference_earlier <= '0;
      offset_now <= '0;
      offset_next <= '0;
      offset_later <= '0;
      word_after <= '0;
      out_qb <= '0;
      good_count <= '0;
      large_count <= '0;
      unlocked_count <= '0;
      locked <= 1'b0;
      rule_on <= 1'b0;
      restart_request <= 1'b0;
    end else begin
      ckr_sync <= {ckr_sync[1:0], ref_int};
      sample_delay <= {sample_delay[0], sample_now & ~first};
      update_history <= {update_history[2:0], update};

      // Load the state that the first period leaves, because no clk_core edge comes
      // before run to load it. Starting the previous position 5*CN behind the first target
      // puts lock where ref_int rises halfway through a clk_core period, away from the
      // synchroniser's window. The first target lies CN after a reference edge less whole
      // output periods, and the period sum counts the periods from there, so the first sample
      // reads zero, the preset's rounding when it takes the next reference edge, or exactly
      // one period off, which the wrap removes.
      if (first) begin
        started <= 1'b1;
        period_sum <= {3'd0, start_word, 1'b0};
        position_previous <= first_position - 15'(start_word) * 15'd5;
        phase <= '0;
        integral <= {start_word, 12'd0};
        control <= {start_word, 8'd0};
        residue <= '0;
        drift <= '0;
        reference_previous <= start_word;
        reference_earlier <= start_word;
        offset_now <= '0;
        offset_next <= '0;
        offset_later <= '0;
        word_after <= start_word;
        out_qb <= {start_word, 1'b0};

        // A preset start loads the lock state, so the word rule and the drift integrator act
        // from the first update.
        base <= start_word;
        locked <= lock_start;
        rule_on <= lock_start;
        good_count <= lock_start ? 6'(LOCK_SAMPLES) : 6'd0;
        large_count <= '0;
        unlocked_count <= '0;
        restart_request <= 1'b0;
      end else begin

        // Take the held TDC position and the period count at the edge after ckr rises. That
        // edge comes two to three clk_core periods after the ref_int rise, so the hold register,
        // which changes on the falling edge, has been still for at least half a period and
        // stays still for one and a half more.
        if (sample_now) begin
          sampled_position <= hold_position;
          sample_sum <= period_sum;
          wrap_word <= word_now;
          period_sum <= {3'd0, word_now, 1'b0};
        end else begin
          period_sum <= period_sum + {3'd0, word_now, 1'b0};
        end

        // Update phase, filter and lock two edges after the sample: a two-cycle path.
        if (update) begin
          phase <= phase_wrapped[12:0];
          position_previous <= sample_position;
          integral <= integral_next[22:0];
          control <= control_next[18:0];
          drift <= drift_next;
          reference_previous <= reference_word;
          reference_earlier <= reference_previous;

          // count samples in and out of the windows
          good_count <= good_next;
          large_count <= large_next;
          locked <= locked_next;
          rule_on <= enhanced && locked;

          // Start the base at the integral's code, then let the window follow the control
          // (base_next above).
          base <= base_next;

          // ask for a restart on a clamp or after the time-out
          unlocked_count <= unlocked_next;
          restart_request <= restart_request || clamped || unlocked_count == 10'(TIMEOUT);
        end

        // Decide the word two periods ahead. The retiming below applies it one period later
        // and the path's target register, which runs an edge ahead, one more, so the
        // accumulator counts it four periods on.
        residue <= residue_next[11:0];
        offset_now <= offset_next;
        offset_next <= offset_after;
        offset_later <= offset_new;
        word_after <= word_later;
        out_qb <= {word_later, 1'b0} + {1'b0, quarter_new} - {1'b0, quarter_next};
      end
    end
  assign loop_locked = locked;
  assign enhanced_on = enhanced && locked && rule_on;

  // Retime the increments so that each path loads a word that has been still for at least
  // half a period. A and QA take theirs on the rising edge and QB on the falling edge. B takes
  // its word on the falling edge from word_after, because its word register is clocked just
  // after the rising edge and would race a word that changed there. Every path then loads its
  // increment one output period later, and the pipeline starts full of the preset's increment.
  // Sum A and QA from word_after and word_later, which hold the words of the edge before, to
  // avoid a second register stage at the full clk_core rate.
  logic [11:0] retimed_b, retimed_a, retimed_qb, retimed_qa;
  logic [11:0] sum_a, sum_qa;
  logic fall_started;
  assign sum_a = {1'b0, word_after} + {1'b0, word_later};
  assign sum_qa = out_qb + {1'b0, word_later} - {1'b0, word_after};

  always_ff @(posedge clk_core or negedge run)
    if (!run) begin
      retimed_a <= '0;
      retimed_qa <= '0;
    end else if (first) begin
      retimed_a <= {start_word, 1'b0};
      retimed_qa <= {start_word, 1'b0};
    end else begin
      retimed_a <= sum_a;
      retimed_qa <= sum_qa;
    end

  always_ff @(negedge clk_core or negedge run)
    if (!run) begin
      fall_started <= 1'b0;
      retimed_b <= '0;
      retimed_qb <= '0;
    end else begin
      fall_started <= 1'b1;
      retimed_b <= {word_after, 1'b0};
      retimed_qb <= out_qb;
    end

  // start values until each path's first retimed word
  assign inc_b = fall_started ? retimed_b : start_b;
  assign inc_a = first ? start_a : retimed_a;
  assign inc_qb = fall_started ? retimed_qb : start_qb;
  assign inc_qa = first ? start_qa : retimed_qa;

endmodule
