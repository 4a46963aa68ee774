// Counters, difference and clamp of both ring pairs: the part of the channel logic that runs
// event-driven in the transistor-level benches.
module counter_core (
  input  logic rst_n,
  input  logic oct0,
  input  logic oct1,
  input  logic clk_ap,
  input  logic clk_an,
  input  logic clk_bp,
  input  logic clk_bn,
  output logic a0, a1, a2, a3, a4, a5,
  output logic b0, b1, b2, b3, b4, b5,
  output logic [7:0] gray_ap,
  output logic [7:0] gray_an
);

  // clock tree roots
  // Each ring's clock tree starts at its own buffer, so the interface cell at the restorer
  // drives one cell input whatever the tree behind it holds.
  logic clock_ap, clock_an, clock_bp, clock_bn;

  sky130_fd_sc_hd__clkbuf_2 root_ap (.A(clk_ap), .X(clock_ap));
  sky130_fd_sc_hd__clkbuf_2 root_an (.A(clk_an), .X(clock_an));
  sky130_fd_sc_hd__clkbuf_2 root_bp (.A(clk_bp), .X(clock_bp));
  sky130_fd_sc_hd__clkbuf_2 root_bn (.A(clk_bn), .X(clock_bn));

  // counters
  // The states take the Gray counts rather than the binary stages, whose carry would run through
  // the difference and clamp as a train of wrong codes.
  logic [1:0] oct;
  logic [7:0] gray_bp, gray_bn;

  assign oct = {oct1, oct0};

  ring_counter ring_ap (.clock(clock_ap), .rst_n, .oct, .gray(gray_ap));
  ring_counter ring_an (.clock(clock_an), .rst_n, .oct, .gray(gray_an));
  ring_counter ring_bp (.clock(clock_bp), .rst_n, .oct, .gray(gray_bp));
  ring_counter ring_bn (.clock(clock_bn), .rst_n, .oct, .gray(gray_bn));

  // states
  logic [5:0] a, b;

  pair_state pair_a (.gray_p(gray_ap), .gray_n(gray_an), .state(a));
  pair_state pair_b (.gray_p(gray_bp), .gray_n(gray_bn), .state(b));

  assign {a5, a4, a3, a2, a1, a0} = a;
  assign {b5, b4, b3, b2, b1, b0} = b;

endmodule
