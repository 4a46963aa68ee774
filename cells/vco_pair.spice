* vco_pair: the + and - rings of one integrator with their restorers
* clkp, clkn: the restored clocks of the + and - rings
.subckt vco_pair vdda vssa ibias sp sn clkp clkn

* reference stack
* ibias enters the cascode's diode, which sits on a quarter of one starving device (one of its
* four 4/20 fingers), so each ring's own sink is 4 x ibias. The cascode diode is twice the
* rings' cascode at a quarter of their current, so the rings' cascodes need more gate drive and
* hold the starving drains about 70 mV below vbn, in saturation.
XCR ibias ibias vbn vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rings
Xvp vdda vssa vbn ibias sp php0 php1 php2 php3 php4 vco
Xvn vdda vssa vbn ibias sn phn0 phn1 phn2 phn3 phn4 vco

* restorers
Xrp vdda vssa php0 php1 php2 php3 php4 clkp restorer
Xrn vdda vssa phn0 phn1 phn2 phn3 phn4 clkn restorer
.ends vco_pair
