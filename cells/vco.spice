* vco: five-stage current-starved ring between vdda and its summing node s
* vbn: gate of the starving device; vcas: gate of its cascode
.subckt vco vdda vssa vbn vcas s ph0 ph1 ph2 ph3 ph4

* ring stages
* The gates are the node capacitance. 24 um2 of gate a stage, with the restorer's two window
* gates on each phase and the drawn wiring, gives about 1.0 MHz and 2.8 kHz/nA at 300 nA. LVT
* devices keep the rail near 0.6 V, so s stays well above the sinks' saturation voltage at 1.4 V. The nfet is the wider one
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

* cascode
* Holds the starving device's drain still while s moves with every stage, so the ring's ripple
* no longer reaches the starving gate that both rings of a pair share (they locked together
* within 0.25 nA without it). LVT and W/L = 4 keep its saturation voltage near 0.1 V at 1.7 times
* the rest current; at eight times the current density of the pair's cascode diode it sets the
* starving drain about 0.1 V below the starving gate.
XC s vcas m vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starving device
* Four fingers of 2/20 make 160 um2, because the starving devices carry most of the rest current
* and set the halves' mismatch (1.33% sigma a pair with four 1/10 fingers, 0.57% with these, in the
* mismatch bench at slow). They mirror the pair's 2/20 diode by count.
* At 150 to 420 nA the device sits in moderate inversion with a saturation voltage near 0.1 V.
XS0 m vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1 m vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 m vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 m vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vco
