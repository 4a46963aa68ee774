* a flat extracted netlist of the pair
.subckt vco_pair vdda vssa ibias sp sn clkp clkn
X0 sp ibias xvp_m vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1
X1 sn ibias xvn_m vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1
C0 xvp_m vssa 1.2f
.ends
