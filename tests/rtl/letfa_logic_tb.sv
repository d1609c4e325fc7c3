// Loop logic closed around a behavioural ring, TDC and flying adder
`timescale 1ns/1fs

module letfa_logic_tb;

  // ring: taps per reference cycle, and the segment that position() follows
  real taps = 177.305;
  real seg_time = 0.0, seg_position = 0.0, seg_rate = 0.0, seg_accel = 0.0;
  bit  running = 1'b0;
  bit  dead = 1'b0;
  integer mode = 1;
  integer starts = 0;
  integer mode_starts = 0;
  real step_scale = 1.0;
  real drift_accel = 0.0;
  real edge_delay = 3.37;

  logic ref_int = 1'b0;
  logic clk_core = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b1;
  logic calibrate = 1'b1;
  logic preset_lock = 1'b0;
  logic [10:0] cfg_word = '0;
  logic [8:0] cfg_n = '0;
  logic [31:0] code = '0;
  logic [5:0] lap0 = '0, lap16 = '0;
  logic [2:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  wire [15:0] reg_rdata;
  wire locked, error, run, ldclk, pd, enhanced_on;
  wire [11:0] inc_b, inc_a, inc_qb, inc_qa;

  letfa_logic dut (
    .ref_int, .clk_core, .rst_n, .start, .calibrate, .preset_lock, .cfg_word, .cfg_n, .code,
    .lap0, .lap16, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .locked, .error, .inc_b, .inc_a,
    .inc_qb, .inc_qa, .run, .ldclk, .pd, .enhanced_on
  );

  integer failures = 0;
  string case_name;

  task automatic check(input string what, input bit ok);
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL %s: %s at %0.1f ns", case_name, what, $realtime);
    end else begin
      $display("ok %s: %s", case_name, what);
    end
  endtask

  // ring position and its inverse within the present segment
  function automatic real position(input real time_ns);
    real dt;
    if (!running) return seg_position;
    dt = time_ns - seg_time;
    return seg_position + seg_rate * dt + 0.5 * seg_accel * dt * dt;
  endfunction

  function automatic real rate_now();
    return seg_rate + seg_accel * ($realtime - seg_time);
  endfunction

  function automatic real time_of(input real tap);
    real distance;
    distance = tap - seg_position;
    if (seg_accel == 0.0) return seg_time + distance / seg_rate;
    return seg_time + (-seg_rate + $sqrt(seg_rate * seg_rate + 2.0 * seg_accel * distance))
           / seg_accel;
  endfunction

  task automatic rebase(input real rate, input real accel, input bit on);
    seg_position = position($realtime);
    seg_time = $realtime;
    seg_rate = rate;
    seg_accel = accel;
    running = on;
  endtask

  // The ring runs while pd is low. The first mode_starts starts come up with three wavefronts.
  always @(pd) begin
    if (pd === 1'b0 && !dead) begin
      starts = starts + 1;
      mode = starts <= mode_starts ? 3 : 1;
      rebase(taps / 10.0 * step_scale, drift_accel, 1'b1);
    end else if (pd === 1'b1 && running) begin
      rebase(0.0, 0.0, 1'b0);
    end
  end

  function automatic [5:0] gray(input integer value);
    reg [5:0] binary;
    binary = value[5:0];
    return binary ^ (binary >> 1);
  endfunction

  function automatic real modulo(input real value, input real base);
    return value - base * $floor(value / base);
  endfunction

  // ideal TDC, outputs settle 0.5 ns after the rising edge
  real ref_position;
  integer cycle = 0;
  always @(posedge ref_int) begin : tdc
    real p, phase;
    reg [31:0] decisions;
    p = position($realtime) * mode;
    ref_position = position($realtime);
    cycle = cycle + 1;
    phase = modulo(p, 32.0);
    for (int k = 0; k < 16; k++) begin
      decisions[k] = modulo(phase - mode * k, 32.0) < 16.0;
      decisions[16 + k] = modulo(phase - mode * (k + 0.5), 32.0) < 16.0;
    end
    #0.5;
    code = decisions;
    lap0 = gray($rtoi($floor(p / 32.0)) % 64);
    lap16 = gray($rtoi($floor((p - 16.0) / 32.0)) % 64);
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

  // Flying adder registers, loaded by ldclk while run is low. The target registers run one
  // edge ahead of the next targets, which the sub-paths hold.
  reg [11:0] target_b, target_a, target_qb, target_qa;
  reg [11:0] next_b, next_a, next_qb, next_qa;
  reg [11:0] word_b, word_a, word_qb, word_qa;
  longint absolute_b, absolute_a, absolute_qb, absolute_qa;
  integer offset_errors = 0;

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

  // start pulse of the flying adder, on the second lap tap 0 after run
  function automatic longint start_pulse_tap(input real run_position);
    return 32 * longint'($floor(run_position / 32.0)) + 64;
  endfunction

  task automatic start_pulse();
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

  // Wait until the ring reaches a target in steps of at most 0.5 ns, so that a step of the
  // ring's rate is followed. Return 0 when run falls first.
  task automatic wait_tap(input longint target, output bit reached);
    real delay;
    reached = 1'b0;
    while (run === 1'b1) begin
      if (!running) begin
        #0.5;
      end else begin
        delay = time_of(real'(target) / 16.0) - $realtime;
        if (delay < -1e-6) begin
          $display("FAIL %s: flying adder target %0d taps is %0.3f ns in the past", case_name,
                   target >>> 4, -delay);
          failures = failures + 1;
          $finish;
        end
        if (delay <= 0.5) begin
          #(delay > 0.0 ? delay : 0.0);
          reached = 1'b1;
          return;
        end
        #0.5;
      end
    end
  endtask

  function automatic [10:0] quarter(input [10:0] word);
    if (word[2:0] == 3'd0) return ((word + 11'd16) >> 5) << 4;
    return (word + 11'd1) >> 1;
  endfunction

  // B edges: applied word and reference phase of the first edge after each reference edge
  real b_phase [0:8191];
  real b_position [0:8191];
  integer b_count [0:8191];
  reg [10:0] b_word_low [0:8191];
  reg [10:0] b_word_high [0:8191];
  real loop_phase [0:8191];
  integer b_cycle = -1;
  integer b_edges = 0;

  always @(negedge run) clk_core = 1'b0;

  always begin : flying_adder
    real run_position;
    longint base, pulse;
    bit pulsed;
    wait (run === 1'b1);
    run_position = position($realtime);
    base = 4096 * longint'($floor(run_position * 16.0 / 4096.0));
    absolute_b = base + next_b;
    while ((absolute_b >>> 4) - 7 < run_position) absolute_b = absolute_b + 4096;
    absolute_a = absolute_b + ((next_a - next_b) & 12'hFFF);
    absolute_qb = absolute_b + ((next_qb - next_b) & 12'hFFF);
    absolute_qa = absolute_b + ((next_qa - next_b) & 12'hFFF);
    pulse = start_pulse_tap(run_position);
    if (pulse >= (absolute_b >>> 4)) begin
      failures = failures + 1;
      $display("FAIL %s: start pulse at tap %0d, not before the first B target at tap %0d",
               case_name, pulse, absolute_b >>> 4);
    end else begin
      wait_tap(pulse << 4, pulsed);
    end
    start_pulse();
    fork
      begin : path_b
        bit reached;
        reg [11:0] period;
        forever begin
          wait_tap(absolute_b, reached);
          if (!reached) disable path_b;
          period = target_b - next_b;
          b_edges = b_edges + 1;
          if (cycle < 8192) begin
            if (cycle != b_cycle || b_word_low[cycle] > period[11:1]) b_word_low[cycle] = period[11:1];
            if (cycle != b_cycle || b_word_high[cycle] < period[11:1]) b_word_high[cycle] = period[11:1];
          end
          if (cycle != b_cycle && cycle < 8192) begin
            b_cycle = cycle;
            b_phase[cycle] = real'(absolute_b) / 16.0 - ref_position;
            b_position[cycle] = real'(absolute_b) / 16.0;
            b_count[cycle] = b_edges;
          end
          absolute_b = absolute_b + period;
          next_b = target_b;
          target_b = target_b + word_b;
          word_b = inc_b;
          #(edge_delay * 10.0 / taps) if (run) clk_core = 1'b1;
        end
      end
      begin : path_a
        bit reached;
        reg [11:0] period;
        forever begin
          wait_tap(absolute_a, reached);
          if (!reached) disable path_a;
          absolute_a = absolute_a + ((target_a - next_a) & 12'hFFF);
          next_a = target_a;
          target_a = target_a + word_a;
          word_a = inc_a;
          period = target_b - next_b;
          if (offset_wrong(next_a, target_a, {1'b0, period[11:1]}, {1'b0, word_b[11:1]}))
            offset_errors = offset_errors + 1;
          #(edge_delay * 10.0 / taps) clk_core = 1'b0;
        end
      end
      begin : path_qb
        bit reached;
        reg [11:0] period;
        forever begin
          wait_tap(absolute_qb, reached);
          if (!reached) disable path_qb;
          absolute_qb = absolute_qb + ((target_qb - next_qb) & 12'hFFF);
          next_qb = target_qb;
          target_qb = target_qb + word_qb;
          word_qb = inc_qb;
          period = target_b - next_b;
          if (offset_wrong(next_qb, target_qb, {1'b0, quarter(period[11:1])},
                           {1'b0, quarter(word_b[11:1])}))
            offset_errors = offset_errors + 1;
        end
      end
      begin : path_qa
        bit reached;
        forever begin
          wait_tap(absolute_qa, reached);
          if (!reached) disable path_qa;
          absolute_qa = absolute_qa + ((target_qa - next_qa) & 12'hFFF);
          next_qa = target_qa;
          target_qa = target_qa + word_qa;
          word_qa = inc_qa;
        end
      end
    join
  end

  // count clk_core rises
  integer clk_rises = 0;
  always @(posedge clk_core) clk_rises = clk_rises + 1;

  // fail on any unknown output once reset has been asserted
  bit watch_unknowns = 1'b0;
  integer unknown_outputs = 0;
  always @(posedge ref_int)
    if (watch_unknowns && (^{inc_b, inc_a, inc_qb, inc_qa, run, ldclk, pd, locked, error,
                            reg_rdata, enhanced_on}) === 1'bx)
      unknown_outputs = unknown_outputs + 1;

  // Rule and drift flag at every clk_core rise after the first, which loads the start, and at
  // the first update. Each check takes the values from before the edge.
  integer status_edges = 0;
  integer status_low = 0;
  integer status_high = 0;
  logic status_first_update = 1'b0;
  bit status_updated = 1'b0;
  always @(posedge clk_core)
    if (run === 1'b1) begin
      if (status_edges > 0 && enhanced_on !== 1'b1) status_low = status_low + 1;
      if (enhanced_on === 1'b1) status_high = status_high + 1;
      if (dut.loop.update === 1'b1 && !status_updated) begin
        status_first_update = enhanced_on;
        status_updated = 1'b1;
      end
      status_edges = status_edges + 1;
    end

  // reference cycles with locked low once it has risen
  bit lock_seen = 1'b0;
  integer lock_drops = 0;
  always @(posedge ref_int) begin
    if (lock_seen && locked !== 1'b1) lock_drops = lock_drops + 1;
    if (locked === 1'b1) lock_seen = 1'b1;
  end

  // register access on the reference clock
  task automatic write_register(input [2:0] address, input [15:0] data);
    @(negedge ref_int);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_int);
    reg_we = 1'b0;
    reg_addr = 3'd0;
  endtask

  task automatic read_register(input [2:0] address, output [15:0] data);
    @(negedge ref_int);
    reg_addr = address;
    #1 data = reg_rdata;
    reg_addr = 3'd0;
  endtask

  // reset and release, then wait for lock or error, counting reference cycles from release
  integer release_cycle, lock_cycle;
  task automatic cold_start(input integer limit);
    #0.1 rst_n = 1'b0;
    #21.9 rst_n = 1'b1;
    watch_unknowns = 1'b1;
    release_cycle = cycle;
    lock_cycle = -1;
    while (cycle - release_cycle < limit && locked !== 1'b1 && error !== 1'b1)
      @(posedge ref_int);
    if (locked === 1'b1) lock_cycle = cycle - release_cycle;
  endtask

  task automatic run_cycles(input integer count);
    repeat (count) @(posedge ref_int);
  endtask

  // phase and words over a window of reference cycles
  real window_mean, window_spread;
  integer window_words;
  task automatic window(input integer first, input integer last);
    real low, high, sum;
    reg [10:0] word_low, word_high;
    integer count;
    low = 1e9;
    high = -1e9;
    sum = 0.0;
    count = 0;
    word_low = 11'h7FF;
    word_high = 11'h000;
    for (int k = first; k <= last; k++) begin
      sum = sum + b_phase[k];
      count = count + 1;
      if (b_phase[k] < low) low = b_phase[k];
      if (b_phase[k] > high) high = b_phase[k];
      if (b_word_low[k] < word_low) word_low = b_word_low[k];
      if (b_word_high[k] > word_high) word_high = b_word_high[k];
    end
    window_mean = sum / count;
    window_spread = high - low;
    window_words = word_high - word_low + 1;
  endtask

  // lock from a cold start, then the locked loop's phase, period and words
  task automatic locked_run(input integer hold);
    integer first;
    cold_start(400);
    $display("%s: N %0.3f, locked %0d reference cycles after reset release", case_name, taps,
             lock_cycle);
    check("locks within 200 reference cycles of reset release", lock_cycle > 0 && lock_cycle <= 200);
    first = cycle + 2;
    run_cycles(hold);
    window(first, cycle - 1);
    $display("%s: over %0d locked cycles reference phase %0.3f taps mean, %0.3f taps peak to peak, %0d words",
             case_name, hold, window_mean, window_spread, window_words);
    check("stays locked", locked === 1'b1);
    check("phase within 6 taps peak to peak in lock", window_spread <= 6.0);
    check("word on two adjacent codes in lock", window_words <= 2);
    check("mean period N/3 within 0.05 tap",
          (clk_period(first, cycle - 1) - taps / 3.0) < 0.05
          && (clk_period(first, cycle - 1) - taps / 3.0) > -0.05);
  endtask

  // Preset start from the pins with the lock state loaded. The flag is set from the start, so
  // the locked output follows run through its synchroniser. The rule's base starts at the
  // preset word and can move a code while the integral settles, so until the cycle where a
  // calibrating start's window begins the words are checked cycle by cycle.
  localparam int PRESET_SETTLED = 59;
  task automatic preset_run(input integer hold);
    reg [15:0] status;
    integer first, wide_cycles;
    calibrate = 1'b0;
    preset_lock = 1'b1;
    cfg_n = 9'($rtoi(taps + 0.5));
    cfg_word = 11'($rtoi(taps / 6.0 * 16.0 + 0.5));
    cold_start(400);
    $display("%s: N %0.3f, preset word %0d sixteenths, cfg_n %0d, locked %0d reference cycles after reset release",
             case_name, taps, cfg_word, cfg_n, lock_cycle);
    check("locked within 10 reference cycles of reset release", lock_cycle > 0 && lock_cycle <= 10);

    // settling from the preset
    first = cycle + 2;
    run_cycles(PRESET_SETTLED - (cycle - release_cycle));
    wide_cycles = 0;
    for (int k = first; k < cycle; k++)
      if (b_word_high[k] - b_word_low[k] > 11'd1) wide_cycles = wide_cycles + 1;
    window(first, cycle - 1);
    $display("%s: %0d reference cycles from lock, %0d words, %0d cycles with more than two adjacent codes",
             case_name, cycle - first, window_words, wide_cycles);
    check("word on two adjacent codes in every cycle from the start", wide_cycles == 0);

    // settled
    first = cycle + 2;
    run_cycles(hold);
    window(first, cycle - 1);
    $display("%s: over %0d locked cycles reference phase %0.3f taps mean, %0.3f taps peak to peak, %0d words",
             case_name, hold, window_mean, window_spread, window_words);
    check("stays locked", locked === 1'b1 && lock_drops == 0);
    check("phase within 6 taps peak to peak in lock", window_spread <= 6.0);
    check("word on two adjacent codes in lock", window_words <= 2);
    check("mean period N/3 within 0.05 tap",
          (clk_period(first, cycle - 1) - taps / 3.0) < 0.05
          && (clk_period(first, cycle - 1) - taps / 3.0) > -0.05);

    // rule and drift integrator
    $display("%s: %0d clk_core rises with run, %0d with the rule and drift integrator off",
             case_name, status_edges, status_low);
    check("rule and drift integrator on at the first update", status_first_update === 1'b1);
    check("rule and drift integrator on from the first update", status_edges > 1 && status_low == 0);
    read_register(3'd0, status);
    check("status register shows the rule and drift integrator on, no refusal",
          status[5] === 1'b1 && status[3] === 1'b0);
  endtask

  // mean period in taps of path B's edges over a window
  function automatic real clk_period(input integer first, input integer last);
    return (b_position[last] - b_position[first]) / (b_count[last] - b_count[first]);
  endfunction

  // calibration refused: error, clock off, ring off
  task automatic refused(input integer expected_cause);
    reg [15:0] status;
    integer rises;
    cold_start(200);
    rises = clk_rises;
    run_cycles(20);
    read_register(3'd0, status);
    $display("%s: N %0.3f, status %h, %0d clk_core rises", case_name, taps, status, clk_rises);
    check("error flag raised", error === 1'b1 && status[1] === 1'b1);
    check("error cause", status[14:12] === expected_cause[2:0]);
    check("clock stays off", clk_rises == 0 && run === 1'b0);
    check("ring powered down", pd === 1'b1);
    check("never locked", locked === 1'b0);
  endtask

  initial begin
    reg [15:0] value;
    integer first, step_cycle, lock_after;
    real settled_phase, worst, peak;
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("FAIL missing plusarg case");
      $display("failures = 1");
      $fatal(1);
    end
    void'($value$plusargs("taps=%f", taps));
    $display("case %s", case_name);

    // cold starts across N, and near multiples of 3 where the word rule must hold two codes
    if (case_name.substr(0, 3) == "cold" || case_name.substr(0, 9) == "near_three") begin
      locked_run(150);

    // preset start in the product's mode
    end else if (case_name == "preset_tt" || case_name == "preset_fast") begin
      preset_run(150);

    // a preset start below the clamp of cfg_n runs as the plain start
    end else if (case_name == "preset_outside") begin
      calibrate = 1'b0;
      preset_lock = 1'b1;
      cfg_n = 9'($rtoi(taps + 0.5));
      cfg_word = 11'((cfg_n * 2155) >> 10) - 11'd1;
      cold_start(40);
      read_register(3'd0, value);
      $display("%s: preset word %0d sixteenths, cfg_n %0d, status %h, %0d clk_core rises with the rule on",
               case_name, cfg_word, cfg_n, value, status_high);
      check("preset outside the clamp refused", value[3] === 1'b1);
      check("rule and drift integrator stay off", status_high == 0 && value[5] === 1'b0);

    // 2% step of the ring rate, all logic active
    end else if (case_name == "step" || case_name == "step_n340") begin
      locked_run(60);
      step_cycle = cycle;
      step_scale = 1.02;
      rebase(rate_now() * 1.02, drift_accel, running);
      while (locked === 1'b1 && cycle - step_cycle < 60) @(posedge ref_int);
      check("locked flag cleared by the step", locked === 1'b0);
      while (locked !== 1'b1 && cycle - step_cycle < 500) @(posedge ref_int);
      lock_after = cycle - step_cycle;
      $display("%s: locked again %0d reference cycles after the step", case_name, lock_after);
      check("locks again without a restart", locked === 1'b1 && dut.sequencer.losses == 0
            && lock_after < 400);
      first = cycle + 2;
      run_cycles(100);
      window(first, cycle - 1);
      $display("%s: after the step, reference phase %0.3f taps peak to peak, %0d words", case_name,
               window_spread, window_words);
      check("word on two adjacent codes after the step", window_words <= 2);
      check("mean period N/3 after the step", (clk_period(first, cycle - 1) - taps * 1.02 / 3.0)
            < 0.05 && (clk_period(first, cycle - 1) - taps * 1.02 / 3.0) > -0.05);

    // linear drift of 1% over 10 us, then held
    end else if (case_name == "drift" || case_name == "drift_fast") begin
      locked_run(100);
      step_cycle = cycle;
      drift_accel = taps / 10.0 * 0.01 / 10000.0;
      rebase(rate_now(), drift_accel, running);
      worst = 0.0;
      peak = 0.0;
      first = 1;
      while (cycle - step_cycle < 1200) begin
        @(posedge ref_int);
        if (cycle - step_cycle == 1000) begin
          drift_accel = 0.0;
          rebase(rate_now(), 0.0, running);
        end
        if (locked !== 1'b1) first = 0;
        loop_phase[cycle] = real'(dut.loop.phase) / 16.0;
        if (loop_phase[cycle] > peak) peak = loop_phase[cycle];
        if (-loop_phase[cycle] > peak) peak = -loop_phase[cycle];
        if (cycle - step_cycle >= 16) begin
          settled_phase = 0.0;
          for (int k = cycle - 15; k <= cycle; k++) settled_phase = settled_phase + loop_phase[k] / 16.0;
          if (settled_phase > worst) worst = settled_phase;
          if (-settled_phase > worst) worst = -settled_phase;
          if ((cycle - step_cycle) % 20 == 0 && ((cycle - step_cycle) < 240 || (cycle - step_cycle) > 980))
            $display("%s: cycle %0d of the drift, loop phase %0.3f taps over 16 cycles, drift register %0d",
                     case_name, cycle - step_cycle, settled_phase, dut.loop.drift);
        end
      end
      window(cycle - 16, cycle - 1);
      $display("%s: worst 16-cycle mean of the loop phase %0.3f taps, largest sample %0.3f taps", case_name,
               worst, peak);
      check("stays locked through the drift", first == 1);
      check("loop phase held within 1 tap through the drift", worst <= 1.0);

    // three wavefronts at the first start: refused, ring powered down and started again
    end else if (case_name == "wavefronts") begin
      mode_starts = 1;
      locked_run(100);
      check("ring started twice", starts == 2);
      read_register(3'd1, value);
      check("measured N from the second start", value > 16 * taps - 16 && value < 16 * taps + 16);

    // reset in the middle of a locked run
    end else if (case_name == "reset") begin
      locked_run(50);
      @(negedge ref_int);
      #2 rst_n = 1'b0;
      #1;
      check("reset clears run, locked and the ring at once", run === 1'b0 && pd === 1'b1
            && ldclk === 1'b0);
      run_cycles(3);
      check("locked low in reset", locked === 1'b0);
      release_cycle = cycle;
      rst_n = 1'b1;
      while (cycle - release_cycle < 300 && locked !== 1'b1) @(posedge ref_int);
      $display("%s: locked %0d reference cycles after the second release", case_name,
               cycle - release_cycle);
      check("locks again after reset", locked === 1'b1 && cycle - release_cycle <= 200);

    // register block: refused writes, then a preset that overrides N/6
    end else if (case_name == "registers") begin
      start = 1'b0;
      #0.1 rst_n = 1'b0;
      #21.9 rst_n = 1'b1;
      watch_unknowns = 1'b1;
      run_cycles(3);
      write_register(3'd3, 16'h8000 | 16'd100);
      read_register(3'd0, value);
      check("preset below the clamp refused", value[3] === 1'b1);
      read_register(3'd3, value);
      check("refused preset not applied", value === 16'h0000);
      write_register(3'd0, 16'h0008);
      write_register(3'd6, 16'h1234);
      read_register(3'd0, value);
      check("write to an unknown address refused", value[3] === 1'b1);
      write_register(3'd0, 16'h0008);
      write_register(3'd1, 16'h1234);
      read_register(3'd0, value);
      check("write to a read-only register refused", value[3] === 1'b1);
      write_register(3'd0, 16'h0008);
      read_register(3'd0, value);
      check("refused bit cleared by writing one", value[3] === 1'b0);
      write_register(3'd3, 16'h8000 | 16'd480);
      read_register(3'd3, value);
      check("preset within the clamp taken", value === (16'h8000 | 16'd480));
      check("ring held off until start", pd === 1'b1);
      start = 1'b1;
      release_cycle = cycle;
      while (cycle - release_cycle < 300 && locked !== 1'b1) @(posedge ref_int);
      read_register(3'd2, value);
      check("preset overrides N/6", value === 16'd480);
      check("locks from the preset", locked === 1'b1);
      read_register(3'd1, value);
      check("N register holds 16 N", value > 16 * taps - 16 && value < 16 * taps + 16);
      read_register(3'd0, value);
      check("status shows locked and running", value[0] === 1'b1 && value[4] === 1'b1
            && value[1] === 1'b0);

    end else if (case_name == "n_low" || case_name == "n_high" || case_name == "reference_high"
                 || case_name == "reference_low") begin
      refused(2);

    end else if (case_name == "wavefronts_stuck") begin
      mode_starts = 99;
      refused(3);
      check("three starts before the error", starts == 3);

    end else if (case_name == "ring_stopped") begin
      dead = 1'b1;
      refused(1);

    end else begin
      $display("FAIL unknown case %s", case_name);
      failures = failures + 1;

    end

    check("no unknown output after reset", unknown_outputs == 0);
    check("flying adder paths kept their offsets", offset_errors == 0);
    $display("case %s ran %0d reference cycles", case_name, cycle);
    $display("failures = %0d", failures);
    $finish;
  end

  // bound the run
  initial begin
    #40000;
    $display("FAIL %s: time limit", case_name);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
