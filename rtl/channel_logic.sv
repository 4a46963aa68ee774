// Channel logic: the counter logic with its pin cells, and the energy readout of pair A
module channel_logic (
  input  logic        rst_n,
  input  logic [1:0]  oct,
  input  logic        clk_ap,
  input  logic        clk_an,
  input  logic        clk_bp,
  input  logic        clk_bn,
  input  logic        clk,
  output logic [5:0]  a,
  output logic [5:0]  b,
  output logic [19:0] energy,
  output logic        frame_valid
);

  logic [7:0] gray_ap, gray_an;

  counter_logic counters (
    .rst_n, .oct, .clk_ap, .clk_an, .clk_bp, .clk_bn, .a, .b, .gray_ap, .gray_an
  );

  energy_readout readout (
    .clk, .rst_n, .gray_p(gray_ap), .gray_n(gray_an), .energy, .frame_valid
  );

endmodule
