* power: whole channel idle at trim code 15, analog supply current from a transient

*** include
.include ../cells/channel.spice
.include ../build/logic/counter_logic.spice

*** options
.option method=gear trtol=20 cshunt=1e-15 klu

*** sources
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssd vssd 0 0
Vtrim trim_src 0 {vdd}
XRtrim0 trim_src trim0 0 sky130_fd_pr__res_high_po_0p35 l=10
XRtrim1 trim_src trim1 0 sky130_fd_pr__res_high_po_0p35 l=10
XRtrim2 trim_src trim2 0 sky130_fd_pr__res_high_po_0p35 l=10
XRtrim3 trim_src trim3 0 sky130_fd_pr__res_high_po_0p35 l=10
Vin in_src 0 0.6
XRinp in_src inp 0 sky130_fd_pr__res_high_po_0p35 l=10
XRinn in_src inn 0 sky130_fd_pr__res_high_po_0p35 l=10
Voct oct_src 0 0
XRoct0 oct_src oct0 0 sky130_fd_pr__res_high_po_0p35 l=10
XRoct1 oct_src oct1 0 sky130_fd_pr__res_high_po_0p35 l=10
Vrst rst_src 0 pwl(0 0 5u 0 5.01u {vdd})
XRrst rst_src rst_n 0 sky130_fd_pr__res_high_po_0p35 l=10

*** device under test
Xchannel vdda 0 vddd vssd inp inn trim0 trim1 trim2 trim3 oct0 oct1 rst_n
+ clk_ap clk_an clk_bp clk_bn a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 channel

*** saves
.save i(vdda) i(vddd) v(clk_ap)

*** analysis
* The counters run from 5 us. The mean is taken over 30 us, some 30 ring periods, after 45 us: a
* bias that had to start up in the transient would have settled by then (37 to 40 us in the
* startup bench).
.tran 20n 75u
.meas tran idda avg i(vdda) from=45u to=75u
.meas tran iddd avg i(vddd) from=45u to=75u
.meas tran analog_uw param='-idda*vdd*1e6'
.meas tran logic_uw param='-iddd*vddd*1e6'
.end
