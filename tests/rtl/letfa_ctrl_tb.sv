// Loop logic against the bit-true model
`timescale 1ns/1fs

module letfa_ctrl_tb;

  // case, from plusargs
  real taps, start_position, edge_delay;
  real step = 0.0;
  integer step_cycle = 1000000;
  integer preset, cfg_n, periods;
  integer enhanced = 0;
  reg [8*256-1:0] word_file;
  reg [10:0] expected [0:65535];

  real tap_time, step_tap_time;
  real sample_time, step_time, step_position;

  logic ref_int = 1'b0;
  logic clk_core = 1'b0;
  logic clkq_core = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [10:0] cfg_word;
  logic [8:0] cfg_n_port;
  logic [31:0] code = '0;
  logic [5:0] lap0 = '0, lap16 = '0;
  wire [11:0] inc_b, inc_a, inc_qb, inc_qa;
  wire run, ldclk, pd;

  letfa_ctrl dut (
    .ref_int, .clk_core, .rst_n, .start, .preset_lock(1'b0), .cfg_word, .cfg_n(cfg_n_port), .code,
    .lap0, .lap16, .inc_b, .inc_a, .inc_qb, .inc_qa, .run, .ldclk, .pd, .enhanced_on()
  );

  // ring position at a time, with a frequency step at a reference edge
  function automatic real position(input real time_ns);
    if (time_ns < step_time) return start_position + (time_ns - sample_time) / tap_time;
    return step_position + (time_ns - step_time) / step_tap_time;
  endfunction

  function automatic real time_of(input real tap);
    if (tap < step_position) return sample_time + (tap - start_position) * tap_time;
    return step_time + (tap - step_position) * step_tap_time;
  endfunction

  function automatic [5:0] gray(input integer value);
    reg [5:0] binary;
    binary = value[5:0];
    return binary ^ (binary >> 1);
  endfunction

  function automatic real modulo(input real value, input real base);
    return value - base * $floor(value / base);
  endfunction

  function automatic [10:0] quarter(input [10:0] word);
    if (word[2:0] == 3'd0) return ((word + 11'd16) >> 5) << 4;
    return (word + 11'd1) >> 1;
  endfunction

  // the product's mode acts in the run
  bit rule_seen = 1'b0, drift_seen = 1'b0;
  always @(posedge clk_core) begin
    if (dut.core.loop.rule_on === 1'b1) rule_seen = 1'b1;
    if (dut.core.loop.drift !== '0) drift_seen = 1'b1;
  end

  // reference, rising at 5 ns modulo 10 ns
  initial begin
    #5;
    forever begin
      ref_int = 1'b1;
      #5 ref_int = 1'b0;
      #5;
    end
  end

  // ideal TDC, outputs settle 0.5 ns after the rising edge
  always @(posedge ref_int) begin : tdc
    real p, phase;
    reg [31:0] decisions;
    p = position($realtime);
    phase = modulo(p, 32.0);
    for (int k = 0; k < 16; k++) begin
      decisions[k] = modulo(phase - k, 32.0) < 16.0;
      decisions[16 + k] = modulo(phase - k - 0.5, 32.0) < 16.0;
    end
    #0.5;
    code = decisions;
    lap0 = gray($rtoi($floor(p / 32.0)) % 64);
    lap16 = gray($rtoi($floor((p - 16.0) / 32.0)) % 64);
  end

  // Flying adder registers. The target registers run one edge ahead of the next targets,
  // which the sub-paths hold.
  reg [11:0] target_b, target_a, target_qb, target_qa;
  reg [11:0] next_b, next_a, next_qb, next_qa;
  reg [11:0] word_b, word_a, word_qb, word_qa;
  longint absolute_b, absolute_a, absolute_qb, absolute_qa;
  integer period_count = 0;
  integer errors = 0;

  always @(posedge ldclk) begin
    target_b = (run ? target_b : 12'd0) + word_b;
    target_a = (run ? target_a : 12'd0) + word_a;
    target_qb = (run ? target_qb : 12'd0) + word_qb;
    target_qa = (run ? target_qa : 12'd0) + word_qa;
    {next_b, next_a, next_qb, next_qa} = {target_b, target_a, target_qb, target_qa};
    word_b = inc_b;
    word_a = inc_a;
    word_qb = inc_qb;
    word_qa = inc_qa;
  end

  // start pulse of the flying adder on the second lap tap 0 after run
  task automatic start_pulse(input real run_position);
    longint pulse;
    pulse = 32 * longint'($floor(run_position / 32.0)) + 64;
    if (pulse >= (absolute_b >>> 4)) begin
      $display("FAIL start pulse at tap %0d, not before the first B target at tap %0d", pulse,
               absolute_b >>> 4);
      $fatal(1);
    end
    $display("start pulse at tap %0d, %0.2f taps after run and %0d taps before the first B target",
             pulse, pulse - run_position, (absolute_b >>> 4) - pulse);
    #(time_of(pulse) - $realtime);
    if ({inc_b, inc_a, inc_qb, inc_qa} !== {4{cfg_word, 1'b0}}) begin
      $display("FAIL increments %0d %0d %0d %0d at the start pulse, start word %0d", inc_b, inc_a,
               inc_qb, inc_qa, {cfg_word, 1'b0});
      $fatal(1);
    end
    target_b = target_b + word_b;
    target_a = target_a + word_a;
    target_qb = target_qb + word_qb;
    target_qa = target_qa + word_qa;
    word_b = inc_b;
    word_a = inc_a;
    word_qb = inc_qb;
    word_qa = inc_qa;
  endtask

  // offset of a path's next two targets from B's
  function automatic bit offset_wrong(input [11:0] next, input [11:0] target, input [11:0] early,
                                      input [11:0] late);
    return next - next_b !== early || target - target_b !== late;
  endfunction

  // wait until a tap rises
  task automatic wait_tap(input longint target);
    real delay;
    delay = time_of(target >>> 4) - $realtime;
    if (delay < 0.0) begin
      $display("FAIL flying adder target %0d taps is %0.3f ns in the past", target >>> 4, -delay);
      $fatal(1);
    end
    #(delay);
  endtask

  // place the first targets on the first matching position after run
  initial begin : place
    real run_position;
    longint base;
    wait (run === 1'b1);
    run_position = position($realtime);
    base = 4096 * longint'($floor(run_position * 16.0 / 4096.0));
    absolute_b = base + next_b;
    while ((absolute_b >>> 4) - 7 < run_position) absolute_b = absolute_b + 4096;
    absolute_a = absolute_b + ((next_a - next_b) & 12'hFFF);
    absolute_qb = absolute_b + ((next_qb - next_b) & 12'hFFF);
    absolute_qa = absolute_b + ((next_qa - next_b) & 12'hFFF);
    start_pulse(run_position);
    fork
      forever begin
        reg [11:0] period;
        wait_tap(absolute_b);
        period = target_b - next_b;
        if (period_count < periods && period[11:1] !== expected[period_count]) begin
          errors = errors + 1;
          if (errors <= 10)
            $display("FAIL period %0d word %0d, model %0d", period_count, period[11:1],
                     expected[period_count]);
        end
        period_count = period_count + 1;
        absolute_b = absolute_b + period;
        next_b = target_b;
        target_b = target_b + word_b;
        word_b = inc_b;
        #(edge_delay * tap_time) clk_core = 1'b1;
      end
      forever begin
        reg [11:0] period;
        wait_tap(absolute_a);
        absolute_a = absolute_a + ((target_a - next_a) & 12'hFFF);
        next_a = target_a;
        target_a = target_a + word_a;
        word_a = inc_a;
        period = target_b - next_b;
        if (offset_wrong(next_a, target_a, {1'b0, period[11:1]}, {1'b0, word_b[11:1]})) begin
          errors = errors + 1;
          $display("FAIL path A %0d and %0d after B, words %0d and %0d", next_a - next_b,
                   target_a - target_b, period[11:1], word_b[11:1]);
        end
        #(edge_delay * tap_time) clk_core = 1'b0;
      end
      forever begin
        reg [11:0] period;
        wait_tap(absolute_qb);
        absolute_qb = absolute_qb + ((target_qb - next_qb) & 12'hFFF);
        next_qb = target_qb;
        target_qb = target_qb + word_qb;
        word_qb = inc_qb;
        period = target_b - next_b;
        if (offset_wrong(next_qb, target_qb, {1'b0, quarter(period[11:1])},
                         {1'b0, quarter(word_b[11:1])})) begin
          errors = errors + 1;
          $display("FAIL path QB %0d and %0d after B, words %0d and %0d", next_qb - next_b,
                   target_qb - target_b, period[11:1], word_b[11:1]);
        end
        #(edge_delay * tap_time) clkq_core = 1'b1;
      end
      forever begin
        reg [11:0] period;
        wait_tap(absolute_qa);
        absolute_qa = absolute_qa + ((target_qa - next_qa) & 12'hFFF);
        next_qa = target_qa;
        target_qa = target_qa + word_qa;
        word_qa = inc_qa;
        period = target_b - next_b;
        if (offset_wrong(next_qa, target_qa, {1'b0, period[11:1]} + {1'b0, quarter(period[11:1])},
                         {1'b0, word_b[11:1]} + {1'b0, quarter(word_b[11:1])})) begin
          errors = errors + 1;
          $display("FAIL path QA %0d and %0d after B, words %0d and %0d", next_qa - next_b,
                   target_qa - target_b, period[11:1], word_b[11:1]);
        end
        #(edge_delay * tap_time) clkq_core = 1'b0;
      end
    join
  end

  // sequence and verdict
  initial begin
    if (!$value$plusargs("taps=%f", taps) || !$value$plusargs("start=%f", start_position) ||
        !$value$plusargs("delay=%f", edge_delay) || !$value$plusargs("preset=%d", preset) ||
        !$value$plusargs("cfg_n=%d", cfg_n) || !$value$plusargs("periods=%d", periods) ||
        !$value$plusargs("words=%s", word_file)) begin
      $display("FAIL missing plusarg: taps start delay preset cfg_n periods words");
      $fatal(1);
    end
    for (int i = 0; i < 65536; i++) expected[i] = 'x;
    $readmemh(word_file, expected, 0, periods - 1);
    if (^expected[periods - 1] === 1'bx) begin
      $display("FAIL word file holds fewer than %0d periods", periods);
      $fatal(1);
    end
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("step_cycle=%d", step_cycle));

    // An enhanced run takes the RTL with the loop's mode tied high, built apart by the makefile
    void'($value$plusargs("enhanced=%d", enhanced));
    tap_time = 10.0 / taps;
    step_tap_time = 10.0 / (taps * (1.0 + step));
    cfg_word = preset[10:0];
    cfg_n_port = cfg_n[8:0];

    // The sampling edge is the reference edge at 75 ns: reset release takes two edges, start
    // two more, and the ring is released on the falling edge before the sample.
    sample_time = 75.0;
    step_time = sample_time + 10.0 * step_cycle;
    step_position = start_position + taps * step_cycle;
    $display("case taps %0.4f preset %0d start position %0.4f%s", taps, preset, start_position,
             enhanced != 0 ? ", enhanced" : "");
    #22 rst_n = 1'b1;
    #20 start = 1'b1;
    #27;
    if (pd !== 1'b1) begin
      $display("FAIL ring released before 70 ns");
      $fatal(1);
    end
    #1.5;
    if (pd !== 1'b0) begin
      $display("FAIL ring not released at 70 ns");
      $fatal(1);
    end
    #5;
    if (dut.core.sequencer.step !== dut.core.sequencer.SAMPLE) begin
      $display("FAIL start sequence did not sample at 75 ns");
      $fatal(1);
    end

    wait (period_count >= periods);
    if (enhanced != 0 && !(rule_seen && drift_seen)) begin
      $display("FAIL the enhanced run never had the word rule on and the drift register moved");
      $fatal(1);
    end
    $display("checked %0d periods against the model, %0d errors", periods, errors);
    if (errors != 0) $fatal(1);
    $display("PASS");
    $finish;
  end

  // timeout
  initial begin
    #(100000.0);
    $display("FAIL timeout after %0d periods", period_count);
    $fatal(1);
  end

endmodule
