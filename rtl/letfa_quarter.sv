// LETFA quadrature offset
`timescale 1ns/1ps

module letfa_quarter (
  input  logic [10:0] word,
  output logic [10:0] offset
);

  // While 2*CN is whole, round to a whole tap so that the quadrature edges keep path B's
  // fraction.
  logic [11:0] rounded;
  always_comb begin
    if (word[2:0] == 3'd0) begin
      rounded = ({1'b0, word} + 12'd16) >> 5;
      offset = {rounded[6:0], 4'd0};
    end else begin
      rounded = ({1'b0, word} + 12'd1) >> 1;
      offset = rounded[10:0];
    end
  end

endmodule
