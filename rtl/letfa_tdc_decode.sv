// LETFA TDC decode
`timescale 1ns/1ps

module letfa_tdc_decode (
  input  logic [31:0] code,
  input  logic [5:0]  gray0,
  input  logic [5:0]  gray16,
  output logic [11:0] position
);

  // convert a Gray lap count
  function automatic logic [5:0] gray_to_binary(input logic [5:0] gray);
    logic [5:0] binary;
    binary[5] = gray[5];
    for (int i = 4; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  logic [31:0] bits;
  logic [5:0]  ones;
  logic [5:0]  span;
  logic [5:0]  width;
  logic [5:0]  low_votes;
  logic [5:0]  high_votes;
  logic        low_half;
  logic [5:0]  half;
  logic [5:0]  laps;

  // interleave the full-tap and half-tap flops into one thermometer
  always_comb
    for (int k = 0; k < 16; k++) begin
      bits[2*k] = code[k];
      bits[2*k+1] = code[16+k];
    end

  // Take the half from a vote between the two candidate runs of ones, over the bits where they
  // differ and one more each side, not from bit 0 alone. One wrong flop then never moves the
  // reading by half a lap.
  always_comb begin
    ones = '0;
    for (int m = 0; m < 32; m++) ones = ones + {5'd0, bits[m]};
    span = (ones < 6'd16) ? ones : 6'd32 - ones;
    width = (span < 6'd16) ? span + 6'd1 : 6'd16;
    low_votes = '0;
    high_votes = '0;
    for (int m = 0; m < 32; m++) begin
      if (m < int'(width)) low_votes = low_votes + {5'd0, bits[m]};
      if (m >= 32 - int'(width)) high_votes = high_votes + {5'd0, bits[m]};
    end
    low_half = (low_votes > high_votes) || (low_votes == high_votes && bits[0]);
    half = low_half ? ones - 6'd1 : 6'd63 - ones;
  end

  // read the lap counter that is settled at this phase
  always_comb begin
    if (half < 6'd24) laps = gray_to_binary(gray16) + 6'd1;
    else if (half < 6'd56) laps = gray_to_binary(gray0);
    else laps = gray_to_binary(gray16);
    position = {laps, half};
  end

endmodule
