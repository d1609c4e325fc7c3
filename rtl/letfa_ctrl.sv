// LETFA loop logic
`timescale 1ns/1ps

module letfa_ctrl (
  input  logic        ref_int,
  input  logic        clk_core,
  input  logic        rst_n,
  input  logic        start,
  input  logic [10:0] cfg_word,
  input  logic [8:0]  cfg_n,
  input  logic [31:0] code,
  input  logic [5:0]  lap0,
  input  logic [5:0]  lap16,
  output logic [11:0] inc_b,
  output logic [11:0] inc_a,
  output logic [11:0] inc_qb,
  output logic [11:0] inc_qa,
  output logic        run,
  output logic        ldclk,
  output logic        pd
);

  // Reference cycles from the sampling edge to the edge that the first B target follows by CN
  localparam int START_DELAY = 3;

  // Offset of the quadrature paths. While 2*CN is whole, round to a whole tap so that the
  // quadrature edges keep path B's fraction.
  function automatic logic [10:0] quarter(input logic [10:0] word);
    logic [11:0] rounded;
    if (word[2:0] == 3'd0) begin
      rounded = ({1'b0, word} + 12'd16) >> 5;
      return {rounded[6:0], 4'd0};
    end
    rounded = ({1'b0, word} + 12'd1) >> 1;
    return rounded[10:0];
  endfunction

  // Clamp bounds N/7.56 and N/4.56 in sixteenths of a tap
  logic [20:0] low_product, high_product;
  logic [10:0] word_low, word_high;
  assign low_product = {12'd0, cfg_n} * 21'd2167;
  assign high_product = {12'd0, cfg_n} * 21'd3593;
  assign word_low = low_product[20:10];
  assign word_high = high_product[20:10];

  // reference domain

  // synchronise reset release
  logic [1:0] ref_reset_sync;
  logic ref_rst_n;
  always_ff @(posedge ref_int or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  assign ref_rst_n = ref_reset_sync[1];

  // Hold the TDC word from the falling edge, half a reference cycle after the StrongARM
  // decisions settle, so the output domain never loads a changing word.
  logic [31:0] hold_code;
  logic [5:0]  hold_lap0, hold_lap16;
  always_ff @(negedge ref_int or negedge ref_rst_n)
    if (!ref_rst_n) begin
      hold_code <= '0;
      hold_lap0 <= '0;
      hold_lap16 <= '0;
    end else begin
      hold_code <= code;
      hold_lap0 <= lap0;
      hold_lap16 <= lap16;
    end

  // Synchronise start. Its flops take the raw reset, so that start settles while the reset
  // synchroniser does and the sequence can leave IDLE on the first edge after reset.
  logic [1:0] start_sync;
  always_ff @(posedge ref_int or negedge rst_n)
    if (!rst_n) start_sync <= 2'b00;
    else start_sync <= {start_sync[0], start};

  // first targets from the sampled position
  logic [14:0] start_sample, start_position;
  logic [11:0] target_b, target_a, target_qb, target_qa;
  logic [10:0] preset_quarter;
  logic [11:0] hold_position;
  letfa_tdc_decode hold_decode (
    .code(hold_code), .gray0(hold_lap0), .gray16(hold_lap16), .position(hold_position)
  );
  assign start_sample = {hold_position, 3'b000};
  assign start_position = start_sample + 15'(16 * START_DELAY * cfg_n) + 15'(cfg_word);
  assign preset_quarter = quarter(cfg_word);
  assign target_b = start_position[11:0];
  assign target_a = target_b + {1'b0, cfg_word};
  assign target_qb = target_b + {1'b0, preset_quarter};
  assign target_qa = target_a + {1'b0, preset_quarter};

  // Start sequence, one step a reference cycle. The ring is released on the falling edge before
  // the sampling edge, the targets and then the words load on the next two rising edges, and
  // run rises on the falling edge after that, 4*CN before the first B target at the lock point.
  // Run then stays high until reset, whatever the phase error.
  typedef enum logic [2:0] {
    IDLE, RELEASE, SAMPLE, LOAD_TARGETS, LOAD_WORDS, RUN
  } step_t;
  step_t step;
  logic ring_on, load_enable, load_words;
  logic [14:0] first_position;
  logic [11:0] start_b, start_a, start_qb, start_qa;

  always_ff @(posedge ref_int or negedge ref_rst_n)
    if (!ref_rst_n) begin
      step <= IDLE;
      first_position <= '0;
    end else begin
      case (step)
        IDLE: if (start_sync[1]) step <= RELEASE;
        RELEASE: step <= SAMPLE;
        SAMPLE: begin
          first_position <= start_position;
          step <= LOAD_TARGETS;
        end
        LOAD_TARGETS: step <= LOAD_WORDS;
        LOAD_WORDS: step <= RUN;
        RUN: step <= RUN;
        default: step <= IDLE;
      endcase
    end

  // release the ring, enable the loads and raise run on falling edges
  always_ff @(negedge ref_int or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ring_on <= 1'b0;
      load_enable <= 1'b0;
      load_words <= 1'b0;
      run <= 1'b0;
    end else begin
      if (step != IDLE) ring_on <= 1'b1;
      load_enable <= step == SAMPLE || step == LOAD_TARGETS;
      if (step == LOAD_TARGETS) load_words <= 1'b1;
      if (step == LOAD_WORDS) run <= 1'b1;
    end
  assign pd = ~ring_on;

  // The load clock is ref_int gated by an enable that changes only while ref_int is low, so it
  // has no glitch. The first pulse takes the targets straight from the hold register, half a
  // reference cycle after it loads. Outside the loads the start values are zero, so an unknown
  // TDC word before start never reaches the outputs.
  logic [1:0] start_select;
  assign ldclk = ref_int & load_enable;
  assign start_select = {load_words, load_enable};
  always_comb
    case (start_select)
      2'b01: {start_b, start_a, start_qb, start_qa} = {target_b, target_a, target_qb, target_qa};
      2'b10, 2'b11: begin
        start_b = {cfg_word, 1'b0};
        start_a = {cfg_word, 1'b0};
        start_qb = {cfg_word, 1'b0};
        start_qa = {cfg_word, 1'b0};
      end
      default: {start_b, start_a, start_qb, start_qa} = '0;
    endcase

  // output domain

  // The output domain is held in reset by run. Release is still synchronous, because the
  // flying adder keeps clk_core low while run is low and the first edge comes at least
  // 50 taps after run rises. Every register resets to zero, so a two-state simulator that
  // starts with run low and sees no reset edge still starts from the reset state.
  logic started, first;
  logic [2:0] ckr_sync;
  logic sample_now;
  logic [1:0] sample_delay;
  assign sample_now = ckr_sync[1] & ~ckr_sync[2];
  assign first = ~started;

  logic [31:0] sample_code;
  logic [5:0]  sample_lap0, sample_lap16;
  logic [14:0] period_sum, sample_sum, position_previous;
  logic [10:0] wrap_word;
  logic signed [12:0] phase;
  logic [22:0] integral;
  logic [18:0] control;
  logic [7:0]  residue;
  logic [10:0] word_now, word_next, word_later;
  logic [11:0] out_b, out_a, out_qb, out_qa;

  // phase error in sixteenths of a tap
  logic [14:0] sample_position, position_step;
  logic signed [16:0] phase_raw, phase_wrapped, period, half_period;
  logic [11:0] sampled_position;
  letfa_tdc_decode sample_decode (
    .code(sample_code), .gray0(sample_lap0), .gray16(sample_lap16), .position(sampled_position)
  );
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

  // PI filter without drift term, integral with 16 fraction bits
  logic signed [25:0] integral_sum, integral_low, integral_high, integral_next;
  logic signed [25:0] control_sum, control_low, control_high, control_next;
  assign integral_low = signed'({3'd0, word_low, 12'd0});
  assign integral_high = signed'({3'd0, word_high, 12'd0});
  assign integral_sum = signed'({3'd0, integral}) + 26'(phase_wrapped);
  assign integral_next = integral_sum < integral_low ? integral_low
                       : integral_sum > integral_high ? integral_high : integral_sum;
  assign control_low = signed'({7'd0, word_low, 8'd0});
  assign control_high = signed'({7'd0, word_high, 8'd0});
  assign control_sum = (integral_next >>> 4) + 26'(phase_wrapped) * 26'sd5;
  assign control_next = control_sum < control_low ? control_low
                      : control_sum > control_high ? control_high : control_sum;

  // first-order sigma-delta to the applied word
  logic [19:0] modulator_sum;
  logic [10:0] word_new, quarter_new, quarter_next;
  assign modulator_sum = {1'b0, control} + {12'd0, residue};
  assign word_new = modulator_sum[18:8];
  assign quarter_new = quarter(word_new);
  assign quarter_next = quarter(word_later);

  always_ff @(posedge clk_core or negedge run)
    if (!run) begin
      started <= 1'b0;
      ckr_sync <= 3'b000;
      sample_delay <= 2'b00;
      sample_code <= '0;
      sample_lap0 <= '0;
      sample_lap16 <= '0;
      period_sum <= '0;
      sample_sum <= '0;
      position_previous <= '0;
      wrap_word <= '0;
      phase <= '0;
      integral <= '0;
      control <= '0;
      residue <= '0;
      word_now <= '0;
      word_next <= '0;
      word_later <= '0;
      out_b <= '0;
      out_a <= '0;
      out_qb <= '0;
      out_qa <= '0;
    end else begin
      ckr_sync <= {ckr_sync[1:0], ref_int};
      sample_delay <= {sample_delay[0], sample_now & ~first};

      // Load the state that the first period leaves, because no clk_core edge comes
      // before run to load it. Starting the previous position 5*CN behind the first target
      // puts lock where ref_int rises halfway through a clk_core period, away from the
      // synchroniser's window. The first target lies CN after a reference edge, so the first
      // sample reads zero, or exactly one period off, which the wrap removes.
      if (first) begin
        started <= 1'b1;
        period_sum <= {3'd0, cfg_word, 1'b0};
        position_previous <= first_position - 15'(cfg_word) * 15'd5;
        phase <= '0;
        integral <= {cfg_word, 12'd0};
        control <= {cfg_word, 8'd0};
        residue <= '0;
        word_now <= cfg_word;
        word_next <= cfg_word;
        word_later <= cfg_word;
        out_b <= {cfg_word, 1'b0};
        out_a <= {cfg_word, 1'b0};
        out_qb <= {cfg_word, 1'b0};
        out_qa <= {cfg_word, 1'b0};
      end else begin

        // Take the held TDC word and the period count at the edge after ckr rises. The hold
        // register changes 5 ns after the rising ref_int edge, which is at least two clk_core
        // periods before this edge up to 400 MHz.
        if (sample_now) begin
          sample_code <= hold_code;
          sample_lap0 <= hold_lap0;
          sample_lap16 <= hold_lap16;
          sample_sum <= period_sum;
          wrap_word <= word_now;
          period_sum <= {3'd0, word_now, 1'b0};
        end else begin
          period_sum <= period_sum + {3'd0, word_now, 1'b0};
        end

        // Update phase and filter two edges after the sample: a two-cycle path.
        if (sample_delay[1]) begin
          phase <= phase_wrapped[12:0];
          position_previous <= sample_position;
          integral <= integral_next[22:0];
          control <= control_next[18:0];
        end

        // Decide the word two periods ahead. The retiming below applies it one period later
        // still, so the accumulator counts it three periods on.
        residue <= modulator_sum[7:0];
        word_now <= word_next;
        word_next <= word_later;
        word_later <= word_new;
        out_b <= {word_new, 1'b0};
        out_a <= {1'b0, word_later} + {1'b0, word_new};
        out_qb <= {word_later, 1'b0} + {1'b0, quarter_new} - {1'b0, quarter_next};
        out_qa <= {1'b0, word_later} + {1'b0, word_new} + {1'b0, quarter_new} - {1'b0, quarter_next};
      end
    end

  // Retime the increments so that each path loads a word that has been still for at least
  // half a period. A and QA take theirs on the rising edge and QB on the falling edge. B takes
  // its word on both, because its word register is clocked just after the rising edge and
  // would race a word that changed there. Every path then loads its increment one output
  // period later, and the pipeline starts full of the preset's increment.
  logic [11:0] retimed_b_rise, retimed_b, retimed_a, retimed_qb, retimed_qa;
  logic fall_started;

  always_ff @(posedge clk_core or negedge run)
    if (!run) begin
      retimed_b_rise <= '0;
      retimed_a <= '0;
      retimed_qa <= '0;
    end else if (first) begin
      retimed_b_rise <= {cfg_word, 1'b0};
      retimed_a <= {cfg_word, 1'b0};
      retimed_qa <= {cfg_word, 1'b0};
    end else begin
      retimed_b_rise <= out_b;
      retimed_a <= out_a;
      retimed_qa <= out_qa;
    end

  always_ff @(negedge clk_core or negedge run)
    if (!run) begin
      fall_started <= 1'b0;
      retimed_b <= '0;
      retimed_qb <= '0;
    end else begin
      fall_started <= 1'b1;
      retimed_b <= retimed_b_rise;
      retimed_qb <= out_qb;
    end

  // start values until each path's first retimed word
  assign inc_b = fall_started ? retimed_b : start_b;
  assign inc_a = first ? start_a : retimed_a;
  assign inc_qb = fall_started ? retimed_qb : start_qb;
  assign inc_qa = first ? start_qa : retimed_qa;

endmodule
