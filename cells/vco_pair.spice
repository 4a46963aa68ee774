* vco_pair: the + and - rings of one integrator with their restorers
* clkp, clkn: the restored clocks of the + and - rings
.subckt vco_pair vdda vssa ibias sp sn clkp clkn

* bias diode
* A quarter of one starving device (one of its four 1/10 fingers), so each ring's own sink is
* 4 x ibias.
XD ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rings
Xvp vdda vssa ibias sp php0 php1 php2 php3 php4 vco
Xvn vdda vssa ibias sn phn0 phn1 phn2 phn3 phn4 vco

* restorers
Xrp vdda vssa php0 php1 php2 php3 php4 clkp restorer
Xrn vdda vssa phn0 phn1 phn2 phn3 phn4 clkn restorer

* estimated wire loads
Cw_ibias ibias vssa 10f
Cw_sp sp vssa 10f
Cw_sn sn vssa 10f
.ends vco_pair
