// Feedback DAC: the currents that it adds to the plus and minus rings of the pair it feeds, at
// a sign-magnitude code (code[4:0] = |x|, code[5] = 1 for x < 0), from its measured table of x
// against those two currents in A (+dac_NAME=path).
`timescale 1ns / 1ps

module dac #(
  parameter string NAME = "ab"
) (
  input  logic [5:0] code,
  output real        plus,
  output real        minus
);

  curve #(.COLUMNS(2)) table_a ();

  real x;

  initial begin
    table_a.load({"dac_", NAME});
    x = code[5] ? -real'(code[4:0]) : real'(code[4:0]);
    plus = table_a.value(x, 0);
    minus = table_a.value(x, 1);
  end

  always @(code) begin
    x = code[5] ? -real'(code[4:0]) : real'(code[4:0]);
    plus = table_a.value(x, 0);
    minus = table_a.value(x, 1);
  end

endmodule
