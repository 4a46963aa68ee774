* bias: ring-tracking reference with start-up, 4-bit trim and six current outputs
.subckt bias vdda vssa trim0 trim1 trim2 trim3 ipa ipb iab iba iaa igm

* ring replica
* The ring's rail is set by its pfets, so a pfet diode stands for it. Thirty units of the output
* pfet (W=1 L=8) at about 1.2 nA each sit 0.8 V below vdda at tt and move with the ring's rail
* over the corners. The low density keeps the copy pair below in saturation at 1.4 V, 0 C.
XMrep replica replica vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30 mult=30

* resistor
* Twenty strips of 395 um (8.0 Mohm) carry the replica's voltage, about 100 nA at tt. The strip
* length keeps a spare trim code at each end of the range (457 um left slow at code 14 and the
* crossing of fast devices with high passives at 15), and the model now picks codes 4, 10 and 4
* at tt, slow and fast. Twice the ten strips that once set the same units halves the core's own
* current, with half the copy and core units below.
XR1 vdda rstrip1 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR2 rstrip1 rstrip2 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR3 rstrip2 rstrip3 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR4 rstrip3 rstrip4 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR5 rstrip4 rstrip5 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR6 rstrip5 rstrip6 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR7 rstrip6 rstrip7 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR8 rstrip7 rstrip8 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR9 rstrip8 rstrip9 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR10 rstrip9 rstrip10 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR11 rstrip10 rstrip11 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR12 rstrip11 rstrip12 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR13 rstrip12 rstrip13 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR14 rstrip13 rstrip14 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR15 rstrip14 rstrip15 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR16 rstrip15 rstrip16 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR17 rstrip16 rstrip17 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR18 rstrip17 rstrip18 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR19 rstrip18 rstrip19 vssa sky130_fd_pr__res_high_po_0p35 l=395
XR20 rstrip19 rbottom vssa sky130_fd_pr__res_high_po_0p35 l=395

* copy pair
* Equal currents per unit give equal Vsg, so rbottom follows replica. Low-Vt devices at W/L = 80
* a core unit, with wells on their sources, hold copy about 0.2 V above vssa at slow, 1.4 V and
* code 0, so the copy sink below stays saturated. Twelve units take the resistor's current at the
* density of the four on the replica side, which carry a third of it.
XMcopya copy copy replica replica sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4
XMcopyb core copy rbottom rbottom sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=12 mult=12

* core mirror, 34 nA a unit, three units on the resistor's current and one for the copy side
* Low-Vt keeps core under 0.4 V at slow. Each unit is a self-cascode (a wide top device on a
* long bottom one), because the copy sink's drain follows vdda and a plain low-Vt mirror moves
* 20% a volt at these densities.
XMcore1 coremid1 core vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcorecas1 core core coremid1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcore2 coremid2 core vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcorecas2 core core coremid2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcore3 coremid3 core vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcorecas3 core core coremid3 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMcopysink copymid core vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcopysinkcas copy core copymid vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* trim segments, 1.2 nA a unit
* Mirrored from the replica by device count: 20 fixed units and 1, 2, 4, 8 switched ones.
XMfixed trimmed replica vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20
XMbit0 segment0 replica vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbit1 segment1 replica vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMbit2 segment2 replica vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XMbit3 segment3 replica vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
* L=0.5 keeps an open switch's leakage far below one unit at 70 C.
XMswitch0 segment0 trim0 trimmed vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch1 segment1 trim1 trimmed vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch2 segment2 trim2 trimmed vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMswitch3 segment3 trim3 trimmed vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trimmed current to the master
* Self-cascodes again (standard-Vt L=8 bottom, low-Vt top), since master follows vdda.
XMtrim1 trimmid1 trimmed vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrimcas1 trimmed trimmed trimmid1 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtrim2 trimmid2 trimmed vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrimcas2 trimmed trimmed trimmid2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtrim3 trimmid3 trimmed vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrimcas3 trimmed trimmed trimmid3 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtrim4 trimmid4 trimmed vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrimcas4 trimmed trimmed trimmid4 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfeed1 feedmid1 trimmed vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfeedcas1 master trimmed feedmid1 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfeed2 feedmid2 trimmed vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfeedcas2 master trimmed feedmid2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfeed3 feedmid3 trimmed vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfeedcas3 master trimmed feedmid3 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMfeed4 feedmid4 trimmed vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfeedcas4 master trimmed feedmid4 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* master diode, 28 units
XMmaster master master vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28 mult=28

* outputs, about 1.2 nA a unit at code 8
* L=8 holds each output within 1.5% while its receiver moves over 0.3 to 0.9 V at 1.4 V.
* The DACs carry no net current at code 0, so the starving devices take each ring's rest current
* of 152 units (about 180 nA at tt): 4 x 29 units in pair A, beside the transconductor's 36, and
* 4 x 38 in pair B. The DAC references and igm keep the ratios 3:3:1 and 1 of the loop, at 18
* units where the rings' 300 units once took 36.
* ipa, 29 units
XMipa ipa master vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=29 mult=29
* ipb, 38 units
XMipb ipb master vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38 mult=38
* iab, 18 units
XMiab iab master vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18
* iba, 18 units
XMiba iba master vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18
* iaa, 6 units
XMiaa iaa master vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6
* igm, 18 units of the replica, untrimmed: the transconductor trims its own outputs
XMigm igm replica vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 mult=18

* start-up sense
* Two master units charge alive once the outputs run. Mhold keeps alive low while vdda ramps,
* and the off-state leakage of Mleak pulls it low again if the bias ever dies.
XMsense alive master vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMhold vssa alive vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMleak alive vssa vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp dead alive vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvn dead alive vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up device
* Mstart pulls copy down while dead is high, which turns on the copy pair and the replica.
* Mshort ties master to replica meanwhile, so the output gates are already near their value
* when dead falls. The kick draws up to 9 uA from vdda for about 2 us at the end of the ramp.
XMstart copy dead vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMshort replica dead master vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
Cw_master master vssa 60f
Cw_replica replica vssa 20f
Cw_core core vssa 10f
Cw_ipa ipa vssa 20f
Cw_ipb ipb vssa 20f
Cw_iab iab vssa 20f
Cw_iba iba vssa 20f
Cw_iaa iaa vssa 20f
Cw_igm igm vssa 20f
.ends bias
