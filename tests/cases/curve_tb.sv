// Reads one value from a two-column table: +table=path +at=x +column=0|1
`timescale 1ns / 1ps

module curve_tb;

  curve #(.COLUMNS(2)) table_a ();

  real at;
  int  column;

  initial begin
    if (!$value$plusargs("at=%f", at)) $fatal(1, "no +at");
    if (!$value$plusargs("column=%d", column)) column = 0;
    table_a.load("table");
    $display("VALUE %.9g", table_a.value(at, column));
    $finish;
  end

endmodule
