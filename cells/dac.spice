* dac: 6-bit sign-magnitude feedback DAC, I(outp) - I(outn) = 2 (iref/8) x
* b0..b4 carry |x| (0..31), b5 the sign. For x > 0 the DAC sinks |x| units from outp and sources
* |x| units into outn; for x < 0 the other way round. A unit whose bit is clear is not stopped: its
* sink and its source both stay on one summing node, where they cancel, so at x = 0 no net current
* reaches either node, and a ring's rest current stays with its own starving device.
.subckt dac vdda vssa iref b0 b1 b2 b3 b4 b5 outp outn

* references, eight units each
* The nfet diode takes the bias output; its copy into the pfet diode gives the sources the same
* unit, so sinks and sources differ only by their mirrors' mismatch.
XMref iref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcopy pref iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpref pref pref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 m=8 mult=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_ref iref vssa 20f
Cw_pref pref vssa 20f

* sink units
* One unit is iref/8 (2.7 nA for a 21 nA reference). L=8 keeps the output resistance far above the
* summing node's, and mult scales the mismatch draw with the number of units in each bit.
XMn0 tn0 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn1 tn1 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn2 tn2 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn3 tn3 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn4 tn4 iref vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source units, the same count from the pfet reference
XMp0 tp0 pref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 tp1 pref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 tp2 pref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp3 tp3 pref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp4 tp4 pref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* magnitude switches
* The state dithers by one count on every ring edge, so the units switch at the ring rate. A unit
* that stopped when off pulled its drain to the rail and took it back from the summing node at
* the next turn-on, about 0.6 fF x 0.6 V a unit, which rectified into 60% more feedback current in
* the channel. Parked on a summing node instead, a unit's drain moves by millivolts. Bits 0 to 3
* park on outp and bit 4 on outn, so a mismatch between the pfet and nfet references leaves one
* unit of it between the two nodes rather than 31.
XKn0 un b0 tn0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XKn1 un b1 tn1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XKn2 un b2 tn2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XKn3 un b3 tn3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XKn4 un b4 tn4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XKp0 up b0n tp0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XKp1 up b1n tp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XKp2 up b2n tp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XKp3 up b3n tp3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XKp4 up b4n tp4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41

* parking switches
XHn0 outp b0n tn0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XHn1 outp b1n tn1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XHn2 outp b2n tn2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XHn3 outp b3n tn3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XHn4 outn b4n tn4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XHp0 outp b0 tp0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XHp1 outp b1 tp1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XHp2 outp b2 tp2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XHp3 outp b3 tp3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XHp4 outn b4 tp4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41

* sign switches
* The summed sinks un and sources up always see one summing node each, so neither floats.
* x >= 0: un to outp, up to outn; x < 0: un to outn, up to outp.
XSnp outp b5n un vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSnn outn b5 un vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSpn outn b5 up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSpp outp b5n up vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41

* estimated wire loads
Cw_un un vssa 3f
Cw_up up vssa 3f
Cw_outp outp vssa 15f
Cw_outn outn vssa 15f
.ends dac
