* transconductor: degenerated pfet pair, G_m = 1/(1/gm + R/2), outputs trimmed by (20 + code)/28
.subckt transconductor vdda vssa inp inn outp outn ibias trim0 trim1 trim2 trim3

* tail reference
* ibias is 18 units of the bias's untrimmed replica, about 21 nA at tt. Each tail is twice that,
* 36 units a side. Only the output mirrors carry the trim, so G_m and the output limit (one whole
* tail on one output at code 8) both follow (20 + code)/28 exactly.
XMbn ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbf pdio ibias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The tails feed the two summing nodes apart, so their mismatch is the halves' own. Units of
* 1.5/20 (60 um2 a tail) keep it near 0.3% of the ring current. They had been 2/16 at 72 units a
* tail, and the narrower, longer unit keeps about the inversion level at 36.
XMpd pdio pdio vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=20 m=1 mult=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMtp srcp pdio vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=20 m=2 mult=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMtn srcn pdio vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=20 m=2 mult=2 ad=0.44 as=0.44 pd=3.58 ps=3.58

* input pair
* Low-Vt pfets in their own wells keep the sources near 1.0 V at slow with the input at 0.6 V, so the
* tails keep their headroom at 1.4 V. W*L = 32 um2 holds the offset near 1 mV, since an offset
* is a standing difference between the rings of pair A.
XMip dp inp srcp srcp sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin dn inn srcn srcn sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* degeneration
* 3.0 Mohm of the bias resistor's poly sets G_m so that a full-scale centre tone reaches about
* 15 counts, as it did before the pair's current was halved. Twice the old 2.1 Mohm (4.35 Mohm)
* left it at 12.4 counts in the model, and the spur margin at octave setting 8 under 40 dB.
XRd1 srcp rd1 vssa sky130_fd_pr__res_high_po_0p35 l=800
XRd2 rd1 rd2 vssa sky130_fd_pr__res_high_po_0p35 l=800
XRd3 rd2 rd3 vssa sky130_fd_pr__res_high_po_0p35 l=800
XRd4 rd3 srcn vssa sky130_fd_pr__res_high_po_0p35 l=800

* folding diodes
XMdp dp dp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 mult=28 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn dn dn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=28 mult=28 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trimmed output mirrors, 20 fixed units and 1, 2, 4, 8 switched
XMop0 outn dp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMop1 op1 dp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMop2 op2 dp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMop3 op3 dp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMop4 op4 dp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon0 outp dn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon1 on1 dn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon2 on2 dn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon3 on3 dn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMon4 on4 dn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim switches
XSp1 outn trim0 op1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSp2 outn trim1 op2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSp3 outn trim2 op3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSp4 outn trim3 op4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSn1 outp trim0 on1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSn2 outp trim1 on2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSn3 outp trim2 on3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XSn4 outp trim3 on4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41

* estimated wire loads
Cw_srcp srcp vssa 10f
Cw_srcn srcn vssa 10f
Cw_outp outp vssa 15f
Cw_outn outn vssa 15f
.ends transconductor
