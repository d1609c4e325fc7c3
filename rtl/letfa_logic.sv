// LETFA loop logic with its register block
`timescale 1ns/1ps

module letfa_logic (
  input  logic        ref_int,
  input  logic        clk_core,
  input  logic        rst_n,
  input  logic        start,
  input  logic        calibrate,
  input  logic        preset_lock,
  input  logic [10:0] cfg_word,
  input  logic [8:0]  cfg_n,
  input  logic [31:0] code,
  input  logic [5:0]  lap0,
  input  logic [5:0]  lap16,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        locked,
  output logic        error,
  output logic [11:0] inc_b,
  output logic [11:0] inc_a,
  output logic [11:0] inc_qb,
  output logic [11:0] inc_qa,
  output logic        run,
  output logic        ldclk,
  output logic        pd,
  output logic        enhanced_on
);

  logic [11:0] hold_position;
  logic [10:0] start_word, preset_word;
  logic [8:0]  start_n;
  logic [14:0] first_position;
  logic [11:0] start_b, start_a, start_qb, start_qa;
  logic        ref_rst_n, lost, preset_refused, preset_enable, loop_locked, restart_request;
  logic        lock_start;
  logic [2:0]  cause;
  logic [3:0]  state;
  logic [13:0] measured_sum;

  // reference domain
  letfa_sequencer sequencer (
    .ref_int, .rst_n, .start, .calibrate, .preset_lock, .cfg_word, .cfg_n, .code, .lap0,
    .lap16, .preset_word, .preset_enable, .restart_request, .loop_locked, .hold_position,
    .start_word, .start_n, .first_position, .start_b, .start_a, .start_qb, .start_qa, .run,
    .ldclk, .pd, .ref_rst_n, .locked, .lost, .preset_refused, .lock_start, .error, .cause,
    .state, .measured_sum
  );

  letfa_registers registers (
    .ref_int, .ref_rst_n, .reg_addr, .reg_wdata, .reg_we, .locked, .error, .run, .lost,
    .preset_refused, .cause, .state, .measured_sum, .start_word, .enhanced_on, .reg_rdata,
    .preset_word, .preset_enable
  );

  // Output domain. The drift integrator and the word rule run after a calibrating start or a
  // preset start. The plain start from the pins keeps the bit-true model's PI loop.
  letfa_loop loop (
    .clk_core, .run, .ref_int, .enhanced(calibrate || lock_start), .lock_start, .hold_position,
    .start_word, .start_n, .first_position, .start_b, .start_a, .start_qb, .start_qa, .inc_b,
    .inc_a, .inc_qb, .inc_qa, .loop_locked, .restart_request, .enhanced_on
  );

endmodule
