* vco_pair: rest frequency of both rings of one pair, fed from a kit current mirror

*** options
.option method=gear

*** supplies
Vdda vdda 0 dc {vdd}
Vddd vddd 0 dc {vddd}

*** bias current
* A kit pfet mirror whose reference is the resistor's current, held at the gate-source voltage
* of XMsense by the follower XMfollow: I = Vgs/R, four times ibias, about 38 nA at tt as pair B
* takes from the bias at trim code 8. We take this rather than a
* resistor from vdda to the diode, because (vdda - Vsg)/R fell to 43 nA at slow (0.66 MHz on the
* schematic), while Vgs/R stays within 10% over the corners, as the channel's ring-tracking
* bias does. The loop also has a state with no current; the operating point has found the live
* one at every corner, and a dead bias would show as ibias_na near zero and no clocks.
XMdiode ref ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcopy sense ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMout ibias ref vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsense sense top 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow ref sense top 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRref top 0 0 sky130_fd_pr__res_high_po_0p35 l=5470

*** device under test
Xdut vdda 0 ibias sp sn clkp clkn vco_pair

*** clock loads
Xbufp clkp 0 0 vddd vddd bufp sky130_fd_sc_hd__clkbuf_1
Xbufn clkn 0 0 vddd vddd bufn sky130_fd_sc_hd__clkbuf_1

*** saves
.save v(clkp) v(clkn) v(vdda) @m.xmout.msky130_fd_pr__pfet_01v8_lvt[id]

*** control
.control
set num_threads=1
tran 10n 40u
let half = v(vdda)[0] / 2
* Twenty periods from the first rising edge after 5 us; 20 periods last at least 10 us up to
* 2 MHz, and a ring slower than 0.55 MHz fails to reach the last edge.
meas tran tp1 when v(clkp)=$&half rise=1 td=5u
meas tran tp2 when v(clkp)=$&half rise=21 td=5u
meas tran tn1 when v(clkn)=$&half rise=1 td=5u
meas tran tn2 when v(clkn)=$&half rise=21 td=5u
meas tran ibias_avg avg @m.xmout.msky130_fd_pr__pfet_01v8_lvt[id] from=5u to=40u
let freq_p_mhz = 20 / (tp2 - tp1) / 1e6
let freq_n_mhz = 20 / (tn2 - tn1) / 1e6
let rest_freq_mhz = min(freq_p_mhz, freq_n_mhz)
let mismatch_pct = 200 * (freq_p_mhz - freq_n_mhz) / (freq_p_mhz + freq_n_mhz)
let window_us = min(tp2 - tp1, tn2 - tn1) * 1e6
let ibias_na = abs(ibias_avg) * 1e9
echo "freq_p_mhz = $&freq_p_mhz"
echo "freq_n_mhz = $&freq_n_mhz"
echo "rest_freq_mhz = $&rest_freq_mhz"
echo "mismatch_pct = $&mismatch_pct"
echo "window_us = $&window_us"
echo "ibias_na = $&ibias_na"
.endc
.end
