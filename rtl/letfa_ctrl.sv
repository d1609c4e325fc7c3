// LETFA loop logic from the preset pins
`timescale 1ns/1ps

module letfa_ctrl (
  input  logic        ref_int,
  input  logic        clk_core,
  input  logic        rst_n,
  input  logic        start,
  input  logic        preset_lock,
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
  output logic        pd,
  output logic        enhanced_on
);

  // Start from cfg_word and cfg_n with the register port idle. The bit-true model bench runs
  // the plain loop (preset_lock low), the transistor deck the preset start.
  logic [15:0] reg_rdata;
  logic        locked, error;
  letfa_logic core (
    .ref_int, .clk_core, .rst_n, .start, .calibrate(1'b0), .preset_lock, .cfg_word, .cfg_n,
    .code, .lap0, .lap16, .reg_addr(3'd0), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata,
    .locked, .error, .inc_b, .inc_a, .inc_qb, .inc_qa, .run, .ldclk, .pd, .enhanced_on
  );

endmodule
