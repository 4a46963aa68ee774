* vco: five-stage current-starved ring between vdda and its summing node s
* vbn: gate of the starving device; vcas: gate of its cascode
.subckt vco vdda vssa vbn vcas s ph0 ph1 ph2 ph3 ph4

* ring stages
* The gates are the node capacitance. 13.2 um2 of gate a stage, with the restorer's two window
* gates on each phase and about 10 fF of drawn wiring, gives about 1.0 MHz at 180 units of the
* bias (about 210 nA at tt), 0.6 times the current that 24 um2 needed. The window gates and the
* wiring do not shrink with the stage, so the gate area fell to 0.55 of its old value to hold the
* frequency. LVT devices keep the rail near 0.6 V, so s stays well above the sinks' saturation
* voltage at 1.4 V. The nfet is the wider one because its body sits at vssa, and its falling
* edges are the ones that open the restorer.
XP0 ph1 ph0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
XN0 ph1 ph0 s vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38
XP1 ph2 ph1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
XN1 ph2 ph1 s vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38
XP2 ph3 ph2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
XN2 ph3 ph2 s vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38
XP3 ph4 ph3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
XN3 ph4 ph3 s vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38
XP4 ph0 ph4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.2 l=2 ad=0.64 as=0.64 pd=4.98 ps=4.98
XN4 ph0 ph4 s vssa sky130_fd_pr__nfet_01v8_lvt w=4.4 l=2 ad=1.28 as=1.28 pd=9.38 ps=9.38

* cascode
* Holds the starving device's drain still while s moves with every stage, so the ring's ripple
* no longer reaches the starving gate that both rings of a pair share (they locked together
* within 0.25 nA without it). LVT and W/L = 4 keep its saturation voltage near 0.1 V at 1.7 times
* the rest current; at eight times the current density of the pair's cascode diode it sets the
* starving drain about 0.1 V below the starving gate.
XC s vcas m vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starving device
* Four fingers of 160 um2 in all, because the starving devices carry most of the rest current
* and set the halves' mismatch (1.33% sigma a pair with four 1/10 fingers, 0.57% with four of
* 2/20, in the mismatch bench at slow). At 0.6 times the old current each finger is two 1.55/13
* devices in series, W/L 0.06 against 0.1, so it keeps its area and its inversion level; the
* kit's models end at L = 20. They mirror the pair's reference finger by count.
* At 90 to 250 nA the device sits in moderate inversion with a saturation voltage near 0.1 V.
XS0a m vbn t0 vssa sky130_fd_pr__nfet_01v8 w=1.55 l=13 ad=0.45 as=0.45 pd=3.68 ps=3.68
XS0b t0 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.55 l=13 ad=0.45 as=0.45 pd=3.68 ps=3.68
XS1a m vbn t1 vssa sky130_fd_pr__nfet_01v8 w=1.55 l=13 ad=0.45 as=0.45 pd=3.68 ps=3.68
XS1b t1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.55 l=13 ad=0.45 as=0.45 pd=3.68 ps=3.68
XS2a m vbn t2 vssa sky130_fd_pr__nfet_01v8 w=1.55 l=13 ad=0.45 as=0.45 pd=3.68 ps=3.68
XS2b t2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.55 l=13 ad=0.45 as=0.45 pd=3.68 ps=3.68
XS3a m vbn t3 vssa sky130_fd_pr__nfet_01v8 w=1.55 l=13 ad=0.45 as=0.45 pd=3.68 ps=3.68
XS3b t3 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.55 l=13 ad=0.45 as=0.45 pd=3.68 ps=3.68
.ends vco
