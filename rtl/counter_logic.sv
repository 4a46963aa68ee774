// Counters, difference and clamp of both ring pairs: the logic inside the transistor-level channel.
module counter_logic (
  input  logic       rst_n,
  input  logic [1:0] oct,
  input  logic       clk_ap,
  input  logic       clk_an,
  input  logic       clk_bp,
  input  logic       clk_bn,
  output logic [5:0] a,
  output logic [5:0] b
);

  logic [7:0] gray_ap, gray_an, gray_bp, gray_bn;

  ring_counter ring_ap (.clk(clk_ap), .rst_n, .oct, .gray(gray_ap));
  ring_counter ring_an (.clk(clk_an), .rst_n, .oct, .gray(gray_an));
  ring_counter ring_bp (.clk(clk_bp), .rst_n, .oct, .gray(gray_bp));
  ring_counter ring_bn (.clk(clk_bn), .rst_n, .oct, .gray(gray_bn));

  pair_state pair_a (.gray_p(gray_ap), .gray_n(gray_an), .state(a));
  pair_state pair_b (.gray_p(gray_bp), .gray_n(gray_bn), .state(b));

endmodule
