// LETFA loop logic for d_cosim
//
// The vectors are split into 17-bit ports because the Verilator shim of d_cosim handles no
// port wider than 32 bits, and ports of one width keep their declared order. The shim takes
// each port most significant bit first, so the SPICE pin list reads from inputs[67] down to
// inputs[0] and from outputs[50] down to outputs[0].
`timescale 1ns/1ps

module letfa_ctrl_cosim (
  input  logic [16:0] inputs_3,
  input  logic [16:0] inputs_2,
  input  logic [16:0] inputs_1,
  input  logic [16:0] inputs_0,
  output logic [16:0] outputs_2,
  output logic [16:0] outputs_1,
  output logic [16:0] outputs_0
);

  logic [67:0] inputs;
  logic [50:0] outputs;
  assign inputs = {inputs_3, inputs_2, inputs_1, inputs_0};
  assign {outputs_2, outputs_1, outputs_0} = outputs;

  logic        ref_int, clk_core, rst_n, start;
  logic [10:0] cfg_word;
  logic [8:0]  cfg_n;
  logic [31:0] code;
  logic [5:0]  lap0, lap16;
  logic [11:0] inc_b, inc_a, inc_qb, inc_qa;
  logic        run, ldclk, pd;

  assign ref_int  = inputs[67];
  assign clk_core = inputs[66];
  assign rst_n    = inputs[65];
  assign start    = inputs[64];
  assign cfg_word = inputs[63:53];
  assign cfg_n    = inputs[52:44];
  assign code     = inputs[43:12];
  assign lap0     = inputs[11:6];
  assign lap16    = inputs[5:0];

  assign outputs[50:39] = inc_b;
  assign outputs[38:27] = inc_a;
  assign outputs[26:15] = inc_qb;
  assign outputs[14:3]  = inc_qa;
  assign outputs[2]     = run;
  assign outputs[1]     = ldclk;
  assign outputs[0]     = pd;

  letfa_ctrl core (
    .ref_int, .clk_core, .rst_n, .start, .cfg_word, .cfg_n, .code, .lap0, .lap16,
    .inc_b, .inc_a, .inc_qb, .inc_qa, .run, .ldclk, .pd
  );

endmodule
