// Loop logic against the previous RTL under the loop deck's pins
`timescale 1ns/1fs

module letfa_ctrl_equivalence_tb;

  real taps, start_position, edge_delay;
  real step = 0.0;
  integer step_cycle = 1000000;
  integer preset, cfg_n, cycles;

  real tap_time, step_tap_time, step_time, step_position;

  logic ref_int = 1'b0;
  logic clk_core = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b1;
  logic [10:0] cfg_word;
  logic [8:0] cfg_n_port;
  logic [31:0] code = '0;
  logic [5:0] lap0 = '0, lap16 = '0;
  logic preset_lock = 1'b0;
  wire [11:0] inc_b, inc_a, inc_qb, inc_qa;
  wire run, ldclk, pd, enhanced_on;
  wire [11:0] old_b, old_a, old_qb, old_qa;
  wire old_run, old_ldclk, old_pd, old_enhanced_on;

  letfa_ctrl dut (
    .ref_int, .clk_core, .rst_n, .start, .preset_lock, .cfg_word, .cfg_n(cfg_n_port), .code,
    .lap0, .lap16, .inc_b, .inc_a, .inc_qb, .inc_qa, .run, .ldclk, .pd, .enhanced_on
  );

  // Define PRESET_LOCK when the previous RTL has the preset start, to compare that start too.
`ifdef PRESET_LOCK
  letfa_ctrl_present present (
    .ref_int, .clk_core, .rst_n, .start, .preset_lock, .cfg_word, .cfg_n(cfg_n_port), .code,
    .lap0, .lap16, .inc_b(old_b), .inc_a(old_a), .inc_qb(old_qb), .inc_qa(old_qa),
    .run(old_run), .ldclk(old_ldclk), .pd(old_pd), .enhanced_on(old_enhanced_on)
  );
`else
  letfa_ctrl_present present (
    .ref_int, .clk_core, .rst_n, .start, .cfg_word, .cfg_n(cfg_n_port), .code, .lap0, .lap16,
    .inc_b(old_b), .inc_a(old_a), .inc_qb(old_qb), .inc_qa(old_qa), .run(old_run),
    .ldclk(old_ldclk), .pd(old_pd)
  );
  assign old_enhanced_on = enhanced_on;
`endif

  // ring position at a time, with a frequency step at a reference edge
  function automatic real position(input real time_ns);
    if (time_ns < step_time) return start_position + time_ns / tap_time;
    return step_position + (time_ns - step_time) / step_tap_time;
  endfunction

  function automatic real time_of(input real tap);
    if (tap < step_position) return (tap - start_position) * tap_time;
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

  // Flying adder around the new logic. The target registers run one edge ahead of the next
  // targets, and the start pulse on the second lap tap 0 after run adds the start word.
  reg [11:0] target_b, target_a, next_b, next_a;
  reg [11:0] word_b, word_a;
  longint absolute_b, absolute_a;

  always @(posedge ldclk) begin
    target_b = (run ? target_b : 12'd0) + word_b;
    target_a = (run ? target_a : 12'd0) + word_a;
    {next_b, next_a} = {target_b, target_a};
    word_b = inc_b;
    word_a = inc_a;
  end

  task automatic wait_tap(input longint target);
    real delay;
    delay = time_of(target >>> 4) - $realtime;
    if (delay < 0.0) begin
      $display("FAIL flying adder target %0d taps is %0.3f ns in the past", target >>> 4, -delay);
      $fatal(1);
    end
    #(delay);
  endtask

  initial begin : place
    real run_position;
    longint base;
    wait (run === 1'b1);
    run_position = position($realtime);
    base = 4096 * longint'($floor(run_position * 16.0 / 4096.0));
    absolute_b = base + next_b;
    while ((absolute_b >>> 4) - 7 < run_position) absolute_b = absolute_b + 4096;
    absolute_a = absolute_b + ((next_a - next_b) & 12'hFFF);
    wait_tap(16 * (32 * longint'($floor(run_position / 32.0)) + 64));
    target_b = target_b + word_b;
    target_a = target_a + word_a;
    word_b = inc_b;
    word_a = inc_a;
    fork
      forever begin
        wait_tap(absolute_b);
        absolute_b = absolute_b + ((target_b - next_b) & 12'hFFF);
        next_b = target_b;
        target_b = target_b + word_b;
        word_b = inc_b;
        #(edge_delay * tap_time) clk_core = 1'b1;
      end
      forever begin
        wait_tap(absolute_a);
        absolute_a = absolute_a + ((target_a - next_a) & 12'hFFF);
        next_a = target_a;
        target_a = target_a + word_a;
        word_a = inc_a;
        #(edge_delay * tap_time) clk_core = 1'b0;
      end
    join
  end

  // compare every output change once the simulator has settled
  integer mismatches = 0;
  integer changes = 0;
  always @(inc_b or inc_a or inc_qb or inc_qa or run or ldclk or pd or enhanced_on or old_b
           or old_a or old_qb or old_qa or old_run or old_ldclk or old_pd or old_enhanced_on) begin
    #0.001;
    changes = changes + 1;
    if ({inc_b, inc_a, inc_qb, inc_qa, run, ldclk, pd, enhanced_on}
        !== {old_b, old_a, old_qb, old_qa, old_run, old_ldclk, old_pd, old_enhanced_on}) begin
      mismatches = mismatches + 1;
      if (mismatches <= 10)
        $display("FAIL at %0.3f ns: new %h %h %h %h %b%b%b%b, present %h %h %h %h %b%b%b%b",
                 $realtime, inc_b, inc_a, inc_qb, inc_qa, run, ldclk, pd, enhanced_on, old_b,
                 old_a, old_qb, old_qa, old_run, old_ldclk, old_pd, old_enhanced_on);
    end
  end

  // count the periods with the word rule and drift integrator on
  integer enhanced_periods = 0;
  always @(posedge clk_core) if (enhanced_on) enhanced_periods = enhanced_periods + 1;

  // count clk_core periods
  integer periods = 0;
  always @(posedge clk_core) periods = periods + 1;

  initial begin
    if (!$value$plusargs("taps=%f", taps) || !$value$plusargs("start=%f", start_position) ||
        !$value$plusargs("delay=%f", edge_delay) || !$value$plusargs("preset=%d", preset) ||
        !$value$plusargs("cfg_n=%d", cfg_n) || !$value$plusargs("cycles=%d", cycles)) begin
      $display("FAIL missing plusarg: taps start delay preset cfg_n cycles");
      $fatal(1);
    end
    void'($value$plusargs("step=%f", step));
    void'($value$plusargs("step_cycle=%d", step_cycle));
    if ($test$plusargs("preset_lock")) begin
`ifdef PRESET_LOCK
      preset_lock = 1'b1;
`else
      $display("FAIL +preset_lock needs the previous RTL's preset start (PRESET_LOCK)");
      $fatal(1);
`endif
    end
    tap_time = 10.0 / taps;
    step_tap_time = 10.0 / (taps * (1.0 + step));
    step_time = 5.0 + 10.0 * step_cycle;
    step_position = position(step_time);
    cfg_word = preset[10:0];
    cfg_n_port = cfg_n[8:0];
    $display("equivalence run: taps %0.4f preset %0d cfg_n %0d step %0.3f at cycle %0d preset_lock %b",
             taps, preset, cfg_n, step, step_cycle, preset_lock);

    // Assert reset with an edge, because Icarus starts every register unknown where the
    // deck's two-state simulator starts it at zero, then release it as the deck does.
    #0.1 rst_n = 1'b0;
    #0.45 rst_n = 1'b1;
    repeat (cycles) @(posedge ref_int);
    #1;
    $display("compared %0d output changes over %0d reference cycles and %0d clk_core periods, %0d mismatches",
             changes, cycles, periods, mismatches);
    $display("enhanced periods: %0d", enhanced_periods);
    if (mismatches != 0 || periods < 2 * cycles || (preset_lock && enhanced_periods == 0)) begin
      $display("FAIL");
      $fatal(1);
    end
    $display("PASS");
    $finish;
  end

endmodule
