// Counters, difference and clamp of both ring pairs: the logic inside the transistor-level channel.
// Each ring half brings two non-overlapping clock phases from its restorer (see ring_counter).
module counter_logic (
  input  logic       rst_n,
  input  logic [1:0] oct,
  input  logic       phi1_ap,
  input  logic       phi2_ap,
  input  logic       phi1_an,
  input  logic       phi2_an,
  input  logic       phi1_bp,
  input  logic       phi2_bp,
  input  logic       phi1_bn,
  input  logic       phi2_bn,
  output logic [5:0] a,
  output logic [5:0] b
);

  logic [7:0] gray_ap, gray_an, gray_bp, gray_bn;

  ring_counter ring_ap (.phi1(phi1_ap), .phi2(phi2_ap), .rst_n, .oct, .gray(gray_ap));
  ring_counter ring_an (.phi1(phi1_an), .phi2(phi2_an), .rst_n, .oct, .gray(gray_an));
  ring_counter ring_bp (.phi1(phi1_bp), .phi2(phi2_bp), .rst_n, .oct, .gray(gray_bp));
  ring_counter ring_bn (.phi1(phi1_bn), .phi2(phi2_bn), .rst_n, .oct, .gray(gray_bn));

  pair_state pair_a (.gray_p(gray_ap), .gray_n(gray_an), .state(a));
  pair_state pair_b (.gray_p(gray_bp), .gray_n(gray_bn), .state(b));

endmodule
