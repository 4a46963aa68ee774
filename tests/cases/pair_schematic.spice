* a schematic netlist with the pair and its rings as subcircuits
.subckt vco vdda vssa vbn vcas s ph0 ph1 ph2 ph3 ph4
XC s vcas m vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends vco
.subckt vco_pair vdda vssa ibias sp sn clkp clkn
Xvp vdda vssa vbn ibias sp php0 php1 php2 php3 php4 vco
.ends vco_pair
