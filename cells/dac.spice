* dac: 6-bit current-steering feedback DAC, I(outp) - I(outn) = 2 (iref/8) x
.subckt dac vdda vssa iref b0 b1 b2 b3 b4 b5 outp outn

* reference diode, eight units
XMref iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_ref iref vssa 20f

* unit sources
* One unit is iref/8 (2.5 nA for a 20 nA reference). L=8 keeps the output resistance far above the
* summing node's, and mult scales the mismatch draw with the number of units in each bit.
XMu0 t0 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu1 t1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu2 t2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu3 t3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu4 t4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu5 t5 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The fixed unit on outn cancels the half-unit offset of 63 steered units, so code 0 gives no
* differential current.
XMfix outn iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit complements on vdda
XIp0 b0n b0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIn0 b0n b0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIp1 b1n b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIn1 b1n b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIp2 b2n b2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIn2 b2n b2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIp3 b3n b3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIn3 b3n b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIp4 b4n b4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIn4 b4n b4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIp5 b5n b5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIn5 b5n b5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41

* steering pairs
* L=0.5 keeps the off leakage two decades below one unit at 70 C, and the channel charge
* (about 1.5 fC an edge) is small against the 200 fC of one ring count.
XSp0 outp b0 t0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSn0 outn b0n t0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSp1 outp b1 t1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSn1 outn b1n t1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSp2 outp b2 t2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSn2 outn b2n t2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSp3 outp b3 t3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSn3 outn b3n t3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSp4 outp b4 t4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSn4 outn b4n t4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
* sign bit: 32 units to outn when set
XSp5 outp b5n t5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSn5 outn b5 t5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41

* estimated wire loads
Cw_outp outp vssa 15f
Cw_outn outn vssa 15f
.ends dac
