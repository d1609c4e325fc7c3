// Loop logic reset test
`timescale 1ns/1ps

module letfa_ctrl_reset_tb;

  logic ref_int = 1'b0;
  logic clk_core = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic preset_lock = 1'b1;
  logic [10:0] cfg_word = 11'd485;
  logic [8:0] cfg_n = 9'd182;
  logic [31:0] code = 'x;
  logic [5:0] lap0 = 'x, lap16 = 'x;
  wire [11:0] inc_b, inc_a, inc_qb, inc_qa;
  wire run, ldclk, pd, enhanced_on;
  integer errors = 0;
  integer checks = 0;

  letfa_ctrl dut (.*);

  always #5 ref_int = ~ref_int;

  // fail on any unknown output
  task automatic check_known(input string phase);
    checks = checks + 1;
    if ((^{inc_b, inc_a, inc_qb, inc_qa, run, ldclk, pd, enhanced_on}) === 1'bx) begin
      errors = errors + 1;
      $display("FAIL unknown output %s at %0.1f ns: inc_b %h inc_a %h inc_qb %h inc_qa %h run %b ldclk %b pd %b enhanced_on %b",
               phase, $realtime, inc_b, inc_a, inc_qb, inc_qa, run, ldclk, pd, enhanced_on);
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
    check_value("enhanced_on in reset", enhanced_on, 1'b0);
    repeat (4) @(posedge ref_int) #1 check_known("in reset, reference running");

    // release and wait
    rst_n = 1'b1;
    repeat (6) @(posedge ref_int) #1 check_known("after release");
    check_value("pd before start", pd, 1'b1);
    check_value("run before start", run, 1'b0);
    check_value("ldclk before start", ldclk, 1'b0);
    check_value("enhanced_on before start", enhanced_on, 1'b0);

    // preset start with a clean code, then run the output domain
    code = 32'h0000_FFFF;
    lap0 = 6'd0;
    lap16 = 6'd0;
    start = 1'b1;
    @(negedge pd) #0.1 check_value("run at ring release", run, 1'b0);
    @(posedge ldclk) #0.1 check_value("run at the target load", run, 1'b0);
    @(posedge ldclk) #0.1 check_value("run at the word load", run, 1'b0);
    wait (run === 1'b1);
    #1 check_known("at run");
    check_value("ldclk at run", ldclk, 1'b0);
    check_value("enhanced_on before the first clk_core edge", enhanced_on, 1'b0);
    #1.6 clk_core = 1'b1;
    #1 check_value("enhanced_on after the preset start's first edge", enhanced_on, 1'b1);
    #0.7 clk_core = 1'b0;
    repeat (40) begin
      #1.6 clk_core = 1'b1;
      #1 check_known("running");
      #0.7 clk_core = 1'b0;
    end

    // reset while running must clear run at once
    #0.3 rst_n = 1'b0;
    #0.1 check_known("reset while running");
    check_value("run after reset", run, 1'b0);
    check_value("ldclk after reset", ldclk, 1'b0);
    check_value("pd after reset", pd, 1'b1);
    check_value("enhanced_on after reset", enhanced_on, 1'b0);

    $display("reset test made %0d checks, %0d errors", checks, errors);
    if (errors != 0) $fatal(1);
    $display("PASS");
    $finish;
  end

endmodule
