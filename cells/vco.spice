* vco: five-stage current-starved ring between vdda and its summing node s
* vbn: gate of the starving device; vcas: gate of its cascode
.subckt vco vdda vssa vbn vcas s ph0 ph1 ph2 ph3 ph4

* ring stages
* The gates are the node capacitance. 10.8 um2 of gate a stage, with the restorer's two window
* gates on each phase and about 10 fF of drawn wiring, gives about 1.1 MHz at 152 units of the
* bias (about 180 nA at tt), half the current that 24 um2 needed. The window gates and the
* wiring do not shrink with the stage, so the gate area fell to 0.45 of its old value to hold the
* frequency. LVT devices keep the rail near 0.6 V, so s stays well above the sinks' saturation
* voltage at 1.4 V. The nfet is the wider one because its body sits at vssa, and its falling
* edges are the ones that open the restorer.
XP0 ph1 ph0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.8 l=2 ad=0.52 as=0.52 pd=4.18 ps=4.18
XN0 ph1 ph0 s vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=2 ad=1.04 as=1.04 pd=7.78 ps=7.78
XP1 ph2 ph1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.8 l=2 ad=0.52 as=0.52 pd=4.18 ps=4.18
XN1 ph2 ph1 s vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=2 ad=1.04 as=1.04 pd=7.78 ps=7.78
XP2 ph3 ph2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.8 l=2 ad=0.52 as=0.52 pd=4.18 ps=4.18
XN2 ph3 ph2 s vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=2 ad=1.04 as=1.04 pd=7.78 ps=7.78
XP3 ph4 ph3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.8 l=2 ad=0.52 as=0.52 pd=4.18 ps=4.18
XN3 ph4 ph3 s vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=2 ad=1.04 as=1.04 pd=7.78 ps=7.78
XP4 ph0 ph4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1.8 l=2 ad=0.52 as=0.52 pd=4.18 ps=4.18
XN4 ph0 ph4 s vssa sky130_fd_pr__nfet_01v8_lvt w=3.6 l=2 ad=1.04 as=1.04 pd=7.78 ps=7.78

* cascode
* Holds the starving device's drain still while s moves with every stage, so the ring's ripple
* no longer reaches the starving gate that both rings of a pair share (they locked together
* within 0.25 nA without it). LVT and W/L = 4 keep its saturation voltage near 0.1 V at 1.7 times
* the rest current; at eight times the current density of the pair's cascode diode it sets the
* starving drain about 0.1 V below the starving gate.
XC s vcas m vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starving device
* Four fingers of 4/20 make 320 um2, because the starving devices carry most of the rest current
* and set the halves' mismatch. In block runs of the pair at slow over 30 samples, 0.6 of the old
* current gave 0.75% rms a pair on 2/20 fingers and 0.85% on two 1.55/13 in series, against 0.68%
* for the old ring on 2/20 at its own current; 4/20 fingers at half the current give 0.54%. They
* mirror the pair's 4/20 diode by count. Near the rest current (150 to 230 nA over the trim
* range) they sit in weak inversion, saturated from about 0.1 V.
XS0 m vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1 m vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2 m vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 m vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vco
