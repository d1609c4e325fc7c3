// TDC decode against the Python decoder
`timescale 1ns/1ps

module letfa_tdc_decode_tb;

  logic [31:0] code;
  logic [5:0]  gray0, gray16;
  logic [11:0] position, expected;
  integer file, fields, vectors, mismatches;
  string path;

  letfa_tdc_decode dut (.code(code), .gray0(gray0), .gray16(gray16), .position(position));

  initial begin
    if (!$value$plusargs("vectors=%s", path)) path = "tests/cases/tdc_decode_vectors.txt";
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    vectors = 0;
    mismatches = 0;

    // apply every vector and compare
    while (!$feof(file)) begin
      fields = $fscanf(file, "%h %h %h %h\n", code, gray0, gray16, expected);
      if (fields != 4) $fatal(1, "unparsed line after %0d vectors", vectors);
      #1;
      vectors = vectors + 1;
      if (position !== expected) begin
        mismatches = mismatches + 1;
        if (mismatches <= 10)
          $display("mismatch: code %08h laps %02h %02h gives %03h, Python %03h",
                   code, gray0, gray16, position, expected);
      end
    end
    $fclose(file);

    if (vectors < 64) $fatal(1, "only %0d vectors", vectors);
    $display("%0d vectors, %0d mismatches", vectors, mismatches);
    if (mismatches != 0) $fatal(1, "decode differs from letfa/tdc.py");
    $finish;
  end

endmodule
