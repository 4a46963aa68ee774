// A two-cell counter_core in kit cells, for the SPICE writer's tests
module counter_core(rst_n, clk_ap, a0);
  input rst_n;
  input clk_ap;
  output a0;
  wire next;
  sky130_fd_sc_hd__clkinv_1 invert (.A(a0), .Y(next));
  sky130_fd_sc_hd__dfrtp_1 state (.CLK(clk_ap), .D(next), .RESET_B(rst_n), .Q(a0));
endmodule
