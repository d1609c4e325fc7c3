// LETFA loop logic for d_cosim
//
// The vectors are split into 23-bit input ports and 13-bit output ports, because the
// d_cosim shim for Verilator handles no port wider than 32 bits, and ports of one width keep
// their declared order. The shim takes each port most significant bit first, so the SPICE pin
// list reads from inputs[68] down to inputs[0] and from outputs[51] down to outputs[0].
`timescale 1ns/1ps

module letfa_ctrl_cosim (
  input  logic [22:0] inputs_2,
  input  logic [22:0] inputs_1,
  input  logic [22:0] inputs_0,
  output logic [12:0] outputs_3,
  output logic [12:0] outputs_2,
  output logic [12:0] outputs_1,
  output logic [12:0] outputs_0
);

  logic [68:0] inputs;
  logic [51:0] outputs;
  assign inputs = {inputs_2, inputs_1, inputs_0};
  assign {outputs_3, outputs_2, outputs_1, outputs_0} = outputs;

  logic        ref_int, clk_core, rst_n, start, preset_lock;
  logic [10:0] cfg_word;
  logic [8:0]  cfg_n;
  logic [31:0] code;
  logic [5:0]  lap0, lap16;
  logic [11:0] inc_b, inc_a, inc_qb, inc_qa;
  logic        run, ldclk, pd, enhanced_on;

  assign ref_int     = inputs[68];
  assign clk_core    = inputs[67];
  assign rst_n       = inputs[66];
  assign start       = inputs[65];
  assign preset_lock = inputs[64];
  assign cfg_word    = inputs[63:53];
  assign cfg_n       = inputs[52:44];
  assign code        = inputs[43:12];
  assign lap0        = inputs[11:6];
  assign lap16       = inputs[5:0];

  assign outputs[51:40] = inc_b;
  assign outputs[39:28] = inc_a;
  assign outputs[27:16] = inc_qb;
  assign outputs[15:4]  = inc_qa;
  assign outputs[3]     = run;
  assign outputs[2]     = ldclk;
  assign outputs[1]     = pd;
  assign outputs[0]     = enhanced_on;

  letfa_ctrl core (
    .ref_int, .clk_core, .rst_n, .start, .preset_lock, .cfg_word, .cfg_n, .code, .lap0, .lap16,
    .inc_b, .inc_a, .inc_qb, .inc_qa, .run, .ldclk, .pd, .enhanced_on
  );

endmodule
