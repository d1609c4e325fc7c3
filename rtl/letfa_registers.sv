// LETFA register block
`timescale 1ns/1ps

module letfa_registers (
  input  logic        ref_int,
  input  logic        ref_rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  input  logic        locked,
  input  logic        error,
  input  logic        run,
  input  logic        lost,
  input  logic        preset_refused,
  input  logic [2:0]  cause,
  input  logic [3:0]  state,
  input  logic [13:0] measured_sum,
  input  logic [10:0] start_word,
  input  logic        enhanced_on,
  output logic [15:0] reg_rdata,
  output logic [10:0] preset_word,
  output logic        preset_enable
);

  localparam logic [2:0] STATUS = 3'd0;
  localparam logic [2:0] TAPS = 3'd1;
  localparam logic [2:0] WORD = 3'd2;
  localparam logic [2:0] PRESET = 3'd3;
  localparam logic [2:0] ERROR = 3'd4;

  // Bounds of a preset: the clamp of the measured N, or of N from 100 to 340 before a
  // measurement
  logic [8:0]  taps;
  logic [20:0] low_product, high_product;
  logic [10:0] word_low, word_high;
  logic        preset_bad, write_bad;
  assign taps = 9'((measured_sum + 14'd8) >> 4);
  assign low_product = (measured_sum == '0 ? 21'd100 : {12'd0, taps}) * 21'd2155;
  assign high_product = (measured_sum == '0 ? 21'd340 : {12'd0, taps}) * 21'd3641;
  assign word_low = low_product[20:10];
  assign word_high = high_product[20:10];
  assign preset_bad = reg_wdata[15] && (reg_wdata[10:0] < word_low || reg_wdata[10:0] > word_high);
  assign write_bad = reg_addr == PRESET ? preset_bad : reg_addr != STATUS;

  // Take good writes, refuse the rest with a sticky status bit. Status bits 2 and 3 clear
  // when written with one.
  logic lost_flag, refused_flag;
  always_ff @(posedge ref_int or negedge ref_rst_n)
    if (!ref_rst_n) begin
      preset_word <= '0;
      preset_enable <= 1'b0;
      lost_flag <= 1'b0;
      refused_flag <= 1'b0;
    end else begin
      if (reg_we && reg_addr == STATUS) begin
        if (reg_wdata[2]) lost_flag <= 1'b0;
        if (reg_wdata[3]) refused_flag <= 1'b0;
      end
      if (reg_we && reg_addr == PRESET && !preset_bad) begin
        preset_word <= reg_wdata[10:0];
        preset_enable <= reg_wdata[15];
      end
      if (lost) lost_flag <= 1'b1;
      if (preset_refused || (reg_we && write_bad)) refused_flag <= 1'b1;
    end

  // synchronise the output domain's rule and drift flag
  logic [1:0] enhanced_sync;
  always_ff @(posedge ref_int or negedge ref_rst_n)
    if (!ref_rst_n) enhanced_sync <= 2'b00;
    else enhanced_sync <= {enhanced_sync[0], enhanced_on};

  // read
  always_comb
    case (reg_addr)
      STATUS: reg_rdata = {1'b0, cause, state, 2'd0, enhanced_sync[1], run, refused_flag,
                           lost_flag, error, locked};
      TAPS: reg_rdata = {2'd0, measured_sum};
      WORD: reg_rdata = {5'd0, start_word};
      PRESET: reg_rdata = {preset_enable, 4'd0, preset_word};
      ERROR: reg_rdata = {13'd0, cause};
      default: reg_rdata = '0;
    endcase

endmodule
