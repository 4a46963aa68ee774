* restorer: a full-swing clock from the five phases of one ring
.subckt restorer vdda vssa ph0 ph1 ph2 ph3 ph4 clk

* The ring swings only between s and vdda, so its phases can switch pfets from vdda and nothing
* else. Each window node a<k> is pulled up while two phases two stages apart are both low (3 of
* the 10 stage delays, starting at delay k) and pulled down by the window four delays later. No
* window overlaps its own pull-down, so nothing fights and no current flows between edges.
* Every phase drives exactly two pfet gates, which keeps the ring's stages equally loaded.
* The window pfets are LVT so that they open at the ring's 0.5 to 0.6 V rail, and 1 um long
* because at L = 0.35 they leak 0.25 uA at ff and 70 C, which lets the five window nodes run
* as a free ring of their own. In each stack the phase that falls first sits at vdda, so the
* middle node never dumps charge onto a window node that is floating low.

* window 0 (ph3, ph0), cleared by window 4
XPa0 m0 ph3 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPb0 a0 ph0 m0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN0 a0 a4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* window 2 (ph0, ph2), cleared by window 6
XPa2 m2 ph0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPb2 a2 ph2 m2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 a2 a6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* window 4 (ph2, ph4), cleared by window 8
XPa4 m4 ph2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPb4 a4 ph4 m4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN4 a4 a8 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* window 6 (ph4, ph1), cleared by window 0
XPa6 m6 ph4 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPb6 a6 ph1 m6 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN6 a6 a0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* window 8 (ph1, ph3), cleared by window 2
XPa8 m8 ph1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPb8 a8 ph3 m8 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN8 a8 a2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clock buffer
* a0 is high over stage delays 0 to 4 of the ten, so the clock is near 40% high. a0 rises only
* as fast as the ring falls, and b then falls over about 10 ns, so two more inverters sharpen
* the edge before it reaches the logic. Four inversions keep clk rising with a0. The first two
* inverters are 0.5 um long because their inputs are slow, which keeps their crowbar current
* small. The last two see sharper edges and are minimum size. A 0.84 um output pfet, as the
* two-inverter buffer had, doubled the last stage's current at fast and the edge does not need
* it. The output drives the kit clock buffer at the logic's edge, about 5 fF with wire.
XPb b a0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNb b a0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc c b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNc c b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPd d c vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNd d c vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPclk clk d vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNclk clk d vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends restorer
