// Loop logic reset test with the calibrating start and the preset start
`timescale 1ns/1ps

module letfa_logic_reset_tb;

  logic ref_int = 1'b0;
  logic clk_core = 1'b0;
  logic rst_n;
  logic start = 1'b1;
  logic calibrate = 1'b1;
  logic preset_lock = 1'b0;
  logic [10:0] cfg_word = 11'd473;
  logic [8:0] cfg_n = 9'd177;
  logic [31:0] code = 'x;
  logic [5:0] lap0 = 'x, lap16 = 'x;
  logic [2:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  wire [15:0] reg_rdata;
  wire [11:0] inc_b, inc_a, inc_qb, inc_qa;
  wire locked, error, run, ldclk, pd, enhanced_on;
  integer unknowns = 0;
  integer errors = 0;
  integer checks = 0;
  real ring = 1000.3;

  letfa_logic dut (
    .ref_int, .clk_core, .rst_n, .start, .calibrate, .preset_lock, .cfg_word, .cfg_n, .code,
    .lap0, .lap16, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .locked, .error, .inc_b, .inc_a,
    .inc_qb, .inc_qa, .run, .ldclk, .pd, .enhanced_on
  );

  always #5 ref_int = ~ref_int;

  function automatic [5:0] gray(input integer value);
    reg [5:0] binary;
    binary = value[5:0];
    return binary ^ (binary >> 1);
  endfunction

  function automatic real modulo(input real value, input real base);
    return value - base * $floor(value / base);
  endfunction

  // A clean single-wavefront code from a ring of 177.3 taps a cycle, once the ring is released.
  // Before that the TDC inputs stay unknown.
  always @(posedge ref_int) begin : tdc
    real phase;
    reg [31:0] decisions;
    if (pd === 1'b0) begin
      ring = ring + 177.3;
      phase = modulo(ring, 32.0);
      for (int k = 0; k < 16; k++) begin
        decisions[k] = modulo(phase - k, 32.0) < 16.0;
        decisions[16 + k] = modulo(phase - k - 0.5, 32.0) < 16.0;
      end
      #0.5;
      code = decisions;
      lap0 = gray($rtoi($floor(ring / 32.0)) % 64);
      lap16 = gray($rtoi($floor((ring - 16.0) / 32.0)) % 64);
    end
  end

  task automatic check_known(input string phase);
    checks = checks + 1;
    if ((^{inc_b, inc_a, inc_qb, inc_qa, run, ldclk, pd, locked, error, reg_rdata, enhanced_on})
        === 1'bx) begin
      unknowns = unknowns + 1;
      $display("FAIL unknown output %s at %0.1f ns: inc_b %h inc_a %h inc_qb %h inc_qa %h run %b ldclk %b pd %b locked %b error %b rdata %h enhanced_on %b",
               phase, $realtime, inc_b, inc_a, inc_qb, inc_qa, run, ldclk, pd, locked, error,
               reg_rdata, enhanced_on);
    end
  endtask

  task automatic check_value(input string name, input logic actual, input logic expected);
    checks = checks + 1;
    if (actual !== expected) begin
      errors = errors + 1;
      $display("FAIL %s is %b, expected %b at %0.1f ns", name, actual, expected, $realtime);
    end
  endtask

  initial begin
    // assert reset with unknown TDC inputs
    #0.2 rst_n = 1'b0;
    #0.8 check_known("in reset");
    check_value("pd in reset", pd, 1'b1);
    check_value("run in reset", run, 1'b0);
    check_value("locked in reset", locked, 1'b0);
    check_value("error in reset", error, 1'b0);
    check_value("enhanced_on in reset", enhanced_on, 1'b0);
    repeat (4) @(posedge ref_int) #1 check_known("in reset, reference running");

    // release, wait for the ring, measure and start
    rst_n = 1'b1;
    @(negedge pd) #0.1 check_known("at ring release");
    check_value("run at ring release", run, 1'b0);
    while (run !== 1'b1 && error !== 1'b1 && checks < 200) @(posedge ref_int) #1 check_known("during the start");
    check_value("run after the measurement", run, 1'b1);
    check_value("error after the measurement", error, 1'b0);
    repeat (40) begin
      #1.6 clk_core = 1'b1;
      #1 check_known("running");
      #0.7 clk_core = 1'b0;
    end

    // reset while running must clear run and power the ring down at once
    #0.3 rst_n = 1'b0;
    #0.1 check_known("reset while running");
    check_value("run after reset", run, 1'b0);
    check_value("ldclk after reset", ldclk, 1'b0);
    check_value("pd after reset", pd, 1'b1);
    check_value("locked after reset", locked, 1'b0);
    check_value("enhanced_on after reset", enhanced_on, 1'b0);

    // preset start from the pins with the lock state loaded
    calibrate = 1'b0;
    preset_lock = 1'b1;
    repeat (3) @(posedge ref_int) #1 check_known("in reset before the preset start");
    rst_n = 1'b1;
    @(negedge pd) #0.1 check_known("at ring release of the preset start");
    while (run !== 1'b1 && checks < 400) @(posedge ref_int) #1 check_known("during the preset start");
    check_value("run after the preset start", run, 1'b1);
    check_value("enhanced_on before the first clk_core edge", enhanced_on, 1'b0);
    #1.6 clk_core = 1'b1;
    #1 check_value("enhanced_on from the first clk_core edge", enhanced_on, 1'b1);
    #0.7 clk_core = 1'b0;
    repeat (40) begin
      #1.6 clk_core = 1'b1;
      #1 check_known("running from the preset");
      #0.7 clk_core = 1'b0;
    end
    #0.3 rst_n = 1'b0;
    #0.1 check_known("reset while running from the preset");
    check_value("run after reset from the preset", run, 1'b0);
    check_value("enhanced_on after reset from the preset", enhanced_on, 1'b0);
    check_value("locked after reset from the preset", locked, 1'b0);

    $display("reset test made %0d checks, %0d wrong values", checks, errors);
    $display("reset_errors = %0d", errors);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
