// Input transconductor: the currents that it adds to the plus and minus rings of pair A at a
// differential input vin (V), from its measured table of vin against those two currents in A
// (+transconductor=path). The table holds the output limit as measured.
`timescale 1ns / 1ps

module transconductor (
  input  real vin,
  output real plus,
  output real minus
);

  curve #(.COLUMNS(2)) table_a ();

  initial begin
    table_a.load("transconductor");
    plus = table_a.value(vin, 0);
    minus = table_a.value(vin, 1);
  end

  always @(vin) begin
    plus = table_a.value(vin, 0);
    minus = table_a.value(vin, 1);
  end

endmodule
