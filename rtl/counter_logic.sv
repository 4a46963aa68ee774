// Counter logic with the kit cells that face the analog blocks: one clock buffer on each
// restorer output, one buffer on each DAC select line and one on each logic pin. The transistor
// benches keep these cells in transistors and run counter_core event-driven behind them. Pair A's
// Gray counts leave without pin cells for the energy readout, which stays out of those benches.
module counter_logic (
  input  logic       rst_n,
  input  logic [1:0] oct,
  input  logic       clk_ap,
  input  logic       clk_an,
  input  logic       clk_bp,
  input  logic       clk_bn,
  output logic [5:0] a,
  output logic [5:0] b,
  output logic [7:0] gray_ap,
  output logic [7:0] gray_an
);

  // logic pins
  logic rst_n_pin, oct0_pin, oct1_pin;

  sky130_fd_sc_hd__buf_1 pin_rst_n (.A(rst_n),  .X(rst_n_pin));
  sky130_fd_sc_hd__buf_1 pin_oct0  (.A(oct[0]), .X(oct0_pin));
  sky130_fd_sc_hd__buf_1 pin_oct1  (.A(oct[1]), .X(oct1_pin));

  // restorer clocks
  logic clk_ap_pin, clk_an_pin, clk_bp_pin, clk_bn_pin;

  sky130_fd_sc_hd__clkbuf_1 pin_clk_ap (.A(clk_ap), .X(clk_ap_pin));
  sky130_fd_sc_hd__clkbuf_1 pin_clk_an (.A(clk_an), .X(clk_an_pin));
  sky130_fd_sc_hd__clkbuf_1 pin_clk_bp (.A(clk_bp), .X(clk_bp_pin));
  sky130_fd_sc_hd__clkbuf_1 pin_clk_bn (.A(clk_bn), .X(clk_bn_pin));

  // counters
  logic [5:0] a_core, b_core;

  counter_core core (
    .rst_n(rst_n_pin), .oct0(oct0_pin), .oct1(oct1_pin),
    .clk_ap(clk_ap_pin), .clk_an(clk_an_pin), .clk_bp(clk_bp_pin), .clk_bn(clk_bn_pin),
    .a0(a_core[0]), .a1(a_core[1]), .a2(a_core[2]), .a3(a_core[3]), .a4(a_core[4]), .a5(a_core[5]),
    .b0(b_core[0]), .b1(b_core[1]), .b2(b_core[2]), .b3(b_core[3]), .b4(b_core[4]), .b5(b_core[5]),
    .gray_ap, .gray_an
  );

  // DAC select lines
  sky130_fd_sc_hd__buf_1 line_a0 (.A(a_core[0]), .X(a[0]));
  sky130_fd_sc_hd__buf_1 line_a1 (.A(a_core[1]), .X(a[1]));
  sky130_fd_sc_hd__buf_1 line_a2 (.A(a_core[2]), .X(a[2]));
  sky130_fd_sc_hd__buf_1 line_a3 (.A(a_core[3]), .X(a[3]));
  sky130_fd_sc_hd__buf_1 line_a4 (.A(a_core[4]), .X(a[4]));
  sky130_fd_sc_hd__buf_1 line_a5 (.A(a_core[5]), .X(a[5]));
  sky130_fd_sc_hd__buf_1 line_b0 (.A(b_core[0]), .X(b[0]));
  sky130_fd_sc_hd__buf_1 line_b1 (.A(b_core[1]), .X(b[1]));
  sky130_fd_sc_hd__buf_1 line_b2 (.A(b_core[2]), .X(b[2]));
  sky130_fd_sc_hd__buf_1 line_b3 (.A(b_core[3]), .X(b[3]));
  sky130_fd_sc_hd__buf_1 line_b4 (.A(b_core[4]), .X(b[4]));
  sky130_fd_sc_hd__buf_1 line_b5 (.A(b_core[5]), .X(b[5]));

endmodule
