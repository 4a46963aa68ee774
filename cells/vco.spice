* vco: five-stage current-starved ring between vdda and its summing node s
.subckt vco vdda vssa vbn s ph0 ph1 ph2 ph3 ph4

* ring stages
* The gates are the node capacitance. 24 um2 of gate a stage, with the restorer's two window
* gates on each phase, gives about 1.0 MHz and 3.3 kHz/nA at 250 nA. LVT devices keep the rail near 0.6 V,
* so s stays well above the sinks' saturation voltage at 1.4 V. The nfet is the wider one
* because its body sits at vssa, and its falling edges are the ones that open the restorer.
XP0 ph1 ph0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN0 ph1 ph0 s vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1 ph2 ph1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 ph2 ph1 s vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2 ph3 ph2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 ph3 ph2 s vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3 ph4 ph3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN3 ph4 ph3 s vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP4 ph0 ph4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4 ph0 ph4 s vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* starving device
* Four fingers of 1/10 make 40 um2 for matching and mirror the pair's 1/10 diode by count.
* At 80 to 170 nA the device sits in moderate inversion with a saturation voltage near 0.1 V.
XS0 s vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 s vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 s vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 s vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cw_ph0 ph0 vssa 2f
Cw_ph1 ph1 vssa 2f
Cw_ph2 ph2 vssa 2f
Cw_ph3 ph3 vssa 2f
Cw_ph4 ph4 vssa 2f
Cw_s s vssa 5f
.ends vco
