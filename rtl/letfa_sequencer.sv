// LETFA start-up sequencer
`timescale 1ns/1ps

module letfa_sequencer (
  input  logic        ref_int,
  input  logic        rst_n,
  input  logic        start,
  input  logic        calibrate,
  input  logic        preset_lock,
  input  logic [10:0] cfg_word,
  input  logic [8:0]  cfg_n,
  input  logic [31:0] code,
  input  logic [5:0]  lap0,
  input  logic [5:0]  lap16,
  input  logic [10:0] preset_word,
  input  logic        preset_enable,
  input  logic        restart_request,
  input  logic        loop_locked,
  output logic [11:0] hold_position,
  output logic [10:0] start_word,
  output logic [8:0]  start_n,
  output logic [14:0] first_position,
  output logic [11:0] start_b,
  output logic [11:0] start_a,
  output logic [11:0] start_qb,
  output logic [11:0] start_qa,
  output logic        run,
  output logic        ldclk,
  output logic        pd,
  output logic        ref_rst_n,
  output logic        locked,
  output logic        lost,
  output logic        preset_refused,
  output logic        lock_start,
  output logic        error,
  output logic [2:0]  cause,
  output logic [3:0]  state,
  output logic [13:0] measured_sum
);

  // Reference cycles from the sampling edge to the edge that the first B target follows by CN,
  // less whole output periods
  localparam int START_DELAY = 3;

  // Least lead from run to the first B target, in sixteenths of a tap: the start pulse ends up
  // to 55 taps after run and the adder takes 16 more. B's second target must also lie 125 taps
  // after run, so that each second sub-path's first gate flop comes 62 taps after the start
  // pulse, the longest match and tree loop of the walks at slow plus 25%.
  localparam logic [14:0] LEAD_LOW = 15'd1152;
  localparam logic [14:0] SECOND_LEAD_LOW = 15'd2000;
  localparam int WAIT_CYCLES = 8;
  localparam int OFF_CYCLES = 4;

  // Sum of eight differences in half taps, 16*N, for N from 100 to 340
  localparam logic [13:0] SUM_LOW = 14'd1600;
  localparam logic [13:0] SUM_HIGH = 14'd5440;

  // Locked cycles that clear the count of losses
  localparam int LOCK_HELD = 512;

  localparam logic [2:0] CAUSE_NONE = 3'd0;
  localparam logic [2:0] CAUSE_STOPPED = 3'd1;
  localparam logic [2:0] CAUSE_RANGE = 3'd2;
  localparam logic [2:0] CAUSE_MODE = 3'd3;
  localparam logic [2:0] CAUSE_LOCK = 3'd4;

  // synchronise reset release
  logic [1:0] ref_reset_sync;
  always_ff @(posedge ref_int or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  assign ref_rst_n = ref_reset_sync[1];

  // Synchronise start. Its flops take the raw reset, so that start settles while the reset
  // synchroniser does and the sequence can leave IDLE on the first edge after reset.
  logic [1:0] start_sync;
  always_ff @(posedge ref_int or negedge rst_n)
    if (!rst_n) start_sync <= 2'b00;
    else start_sync <= {start_sync[0], start};

  // synchronise the output domain's flags
  logic [1:0] restart_sync, locked_sync;
  always_ff @(posedge ref_int or negedge ref_rst_n)
    if (!ref_rst_n) begin
      restart_sync <= 2'b00;
      locked_sync <= 2'b00;
    end else begin
      restart_sync <= {restart_sync[0], restart_request};
      locked_sync <= {locked_sync[0], loop_locked};
    end
  assign locked = locked_sync[1];

  // A single wavefront leaves at most one change along the interleaved thermometer. A ring in
  // a higher mode leaves two or more in nearly every sample.
  function automatic logic clean_code(input logic [31:0] word);
    logic [31:0] bits;
    int changes;
    for (int k = 0; k < 16; k++) begin
      bits[2*k] = word[k];
      bits[2*k+1] = word[16+k];
    end
    changes = 0;
    for (int m = 1; m < 32; m++) changes = changes + int'(bits[m] != bits[m-1]);
    return changes <= 1;
  endfunction

  // Decode the TDC word and hold it from the falling edge, half a reference cycle after the
  // StrongARM decisions settle, so the output domain never loads a changing word. Both domains
  // take the held position, which leaves one decoder and 12 bits to carry across. The decoder
  // must therefore settle within that half cycle of the decisions.
  logic [11:0] code_position;
  logic [5:0]  hold_lap0;
  logic        hold_clean;
  letfa_tdc_decode code_decode (
    .code, .gray0(lap0), .gray16(lap16), .position(code_position)
  );

  always_ff @(negedge ref_int or negedge ref_rst_n)
    if (!ref_rst_n) begin
      hold_position <= '0;
      hold_lap0 <= '0;
      hold_clean <= 1'b0;
    end else begin
      hold_position <= code_position;
      hold_lap0 <= lap0;
      hold_clean <= clean_code(code);
    end

  // clamp of the applied word for N, in sixteenths of a tap
  function automatic logic [10:0] word_low(input logic [8:0] n);
    logic [20:0] product;
    product = {12'd0, n} * 21'd2155;
    return product[20:10];
  endfunction

  function automatic logic [10:0] word_high(input logic [8:0] n);
    logic [20:0] product;
    product = {12'd0, n} * 21'd3641;
    return product[20:10];
  endfunction

  // step the measurement
  logic [11:0] previous_position, difference;
  logic [5:0]  previous_lap;
  logic [13:0] sum_next;
  logic [8:0]  n_next;
  logic [27:0] sixth_product;
  logic [10:0] sixth, measured_word;
  logic [8:0]  measured_n;
  logic        moving, clean, moving_next, clean_next, preset_fits, pins_fit;
  assign difference = hold_position - previous_position;
  assign sum_next = (measured_sum[13] || difference[11]) ? 14'h2000
                  : measured_sum + {2'd0, difference};
  assign n_next = 9'((sum_next + 14'd8) >> 4);
  assign sixth_product = {14'd0, sum_next} * 28'd2731 + 28'd8192;
  assign sixth = sixth_product[24:14];
  assign moving_next = moving && hold_lap0 != previous_lap;
  assign clean_next = clean && hold_clean;
  assign preset_fits = preset_word >= word_low(n_next) && preset_word <= word_high(n_next);
  assign pins_fit = cfg_word >= word_low(cfg_n) && cfg_word <= word_high(cfg_n);

  // pins or measurement
  assign start_word = calibrate ? measured_word : cfg_word;
  assign start_n = calibrate ? measured_n : cfg_n;

  // Take the shortest lead N/2 + CN - 2k CN after run, k from 1 down to -2, that leaves the
  // start pulse, the adder and the second sub-paths their time. The quadrature paths' first
  // targets then stay inside one turn of the target registers, and whole output periods keep
  // the phase against the reference.
  logic [14:0] word_once, word_twice, lead_base, lead_offset;
  assign word_once = 15'(start_word);
  assign word_twice = {3'd0, start_word, 1'b0};
  assign lead_base = {3'd0, start_n, 3'd0} + word_once;
  always_comb
    if (lead_base >= LEAD_LOW + word_twice && lead_base >= SECOND_LEAD_LOW)
      lead_offset = -word_once;
    else if (lead_base >= LEAD_LOW && lead_base + word_twice >= SECOND_LEAD_LOW)
      lead_offset = word_once;
    else if (lead_base + word_twice >= LEAD_LOW
             && lead_base + (word_twice << 1) >= SECOND_LEAD_LOW)
      lead_offset = word_once + word_twice;
    else
      lead_offset = word_once + (word_twice << 1);

  // first targets from the sampled position
  logic [14:0] start_sample, start_position;
  logic [11:0] target_b, target_a, target_qb, target_qa;
  logic [10:0] preset_quarter;
  letfa_quarter start_quarter (.word(start_word), .offset(preset_quarter));
  assign start_sample = {hold_position, 3'b000};
  assign start_position = start_sample + 15'(16 * START_DELAY * start_n) + lead_offset;
  assign target_b = start_position[11:0];
  assign target_a = target_b + {1'b0, start_word};
  assign target_qb = target_b + {1'b0, preset_quarter};
  assign target_qa = target_a + {1'b0, preset_quarter};

  // Start sequence, one step a reference cycle. The ring is released on the falling edge before
  // the sampling edge, the targets and then the words load on the next two rising edges, and
  // run rises on the falling edge after that, half a reference cycle and the lead above before
  // the reference edge that the first B target follows.
  // From the pins the sequence goes straight to the sample. A calibrating start first waits
  // for the ring, checks it and measures N.
  typedef enum logic [3:0] {
    IDLE, RELEASE, SAMPLE, LOAD_TARGETS, LOAD_WORDS, RUN, WAIT, MEASURE, RING_OFF, FAILED
  } step_t;
  step_t step;
  logic [3:0] count;
  logic [1:0] attempts, losses;
  logic [9:0] lock_count;
  assign state = step;

  always_ff @(posedge ref_int or negedge ref_rst_n)
    if (!ref_rst_n) begin
      step <= IDLE;
      first_position <= '0;
      count <= '0;
      attempts <= '0;
      losses <= '0;
      lock_count <= '0;
      previous_position <= '0;
      previous_lap <= '0;
      measured_sum <= '0;
      measured_word <= '0;
      measured_n <= '0;
      moving <= 1'b0;
      clean <= 1'b0;
      lost <= 1'b0;
      preset_refused <= 1'b0;
      lock_start <= 1'b0;
      error <= 1'b0;
      cause <= CAUSE_NONE;
    end else begin
      lost <= 1'b0;
      preset_refused <= 1'b0;

      // clear the losses after a long lock
      if (!locked) lock_count <= '0;
      else if (lock_count != 10'(LOCK_HELD)) lock_count <= lock_count + 10'd1;
      else losses <= '0;

      case (step)
        // A preset start outside the clamp of cfg_n is refused and runs as the plain start
        IDLE: if (start_sync[1]) begin
          if (calibrate) begin
            step <= WAIT;
          end else begin
            step <= RELEASE;
            lock_start <= preset_lock && pins_fit;
            preset_refused <= preset_lock && !pins_fit;
          end
          count <= '0;
        end
        RELEASE: step <= SAMPLE;

        // let the ring settle, then take the first sample
        WAIT: begin
          count <= count + 4'd1;
          if (count == 4'(WAIT_CYCLES - 1)) begin
            step <= MEASURE;
            count <= '0;
          end
        end

        // Sum eight differences of R and check every sample. The first edge only takes the
        // previous position.
        MEASURE: begin
          count <= count + 4'd1;
          previous_position <= hold_position;
          previous_lap <= hold_lap0;
          if (count == 4'd0) begin
            measured_sum <= '0;
            moving <= 1'b1;
            clean <= hold_clean;
          end else begin
            measured_sum <= sum_next;
            moving <= moving_next;
            clean <= clean_next;
          end
          if (count == 4'd8) begin
            count <= '0;
            if (!moving_next) begin
              step <= FAILED;
              error <= 1'b1;
              cause <= CAUSE_STOPPED;
            end else if (!clean_next) begin
              attempts <= attempts + 2'd1;
              if (attempts == 2'd2) begin
                step <= FAILED;
                error <= 1'b1;
                cause <= CAUSE_MODE;
              end else begin
                step <= RING_OFF;
              end
            end else if (sum_next < SUM_LOW || sum_next > SUM_HIGH) begin
              step <= FAILED;
              error <= 1'b1;
              cause <= CAUSE_RANGE;
            end else begin
              step <= SAMPLE;
              attempts <= '0;
              measured_n <= n_next;
              measured_word <= sixth;
              if (preset_enable) begin
                if (preset_fits) measured_word <= preset_word;
                else preset_refused <= 1'b1;
              end
            end
          end
        end

        // power the ring down after an unclean code, then start it again
        RING_OFF: begin
          count <= count + 4'd1;
          if (count == 4'(OFF_CYCLES - 1)) begin
            step <= WAIT;
            count <= '0;
          end
        end

        SAMPLE: begin
          first_position <= start_position;
          step <= LOAD_TARGETS;
        end
        LOAD_TARGETS: step <= LOAD_WORDS;
        LOAD_WORDS: step <= RUN;

        // restart on the output domain's request, and fail at the third loss in a row
        RUN: if (restart_sync[1]) begin
          lost <= 1'b1;
          losses <= losses + 2'd1;
          lock_count <= '0;
          count <= '0;
          if (losses == 2'd2) begin
            step <= FAILED;
            error <= 1'b1;
            cause <= CAUSE_LOCK;
          end else if (calibrate) begin
            step <= MEASURE;
          end else begin
            step <= SAMPLE;
          end
        end

        FAILED: step <= FAILED;
        default: step <= IDLE;
      endcase
    end

  // power the ring, enable the loads and raise run on falling edges
  logic ring_on, load_enable, load_words;
  always_ff @(negedge ref_int or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ring_on <= 1'b0;
      load_enable <= 1'b0;
      load_words <= 1'b0;
      run <= 1'b0;
    end else begin
      ring_on <= step != IDLE && step != RING_OFF && step != FAILED;
      load_enable <= step == SAMPLE || step == LOAD_TARGETS;
      load_words <= step == LOAD_TARGETS || (load_words && (step == LOAD_WORDS || step == RUN));
      run <= step == LOAD_WORDS || (run && step == RUN);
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
        start_b = {start_word, 1'b0};
        start_a = {start_word, 1'b0};
        start_qb = {start_word, 1'b0};
        start_qa = {start_word, 1'b0};
      end
      default: {start_b, start_a, start_qb, start_qa} = '0;
    endcase

endmodule
