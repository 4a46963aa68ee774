* startup: bias with its loads, supply ramped from 0 V in 10 us with every node at 0 V

*** options
.option method=gear klu

*** sources
* The bias has a supply pin of its own so that its current can be read. Each supply holds its full
* value for the operating point and ramps from 0 V in the transient.
Vddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})
Vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 10u {vddd})
XRtrim0 0 trim0 0 sky130_fd_pr__res_high_po_0p35 l=10
XRtrim1 0 trim1 0 sky130_fd_pr__res_high_po_0p35 l=10
XRtrim2 0 trim2 0 sky130_fd_pr__res_high_po_0p35 l=10
XRtrim3 vddb trim3 0 sky130_fd_pr__res_high_po_0p35 l=10
Vin in_src 0 dc 0.6 pwl(0 0 10u 0.6)
XRinp in_src inp 0 sky130_fd_pr__res_high_po_0p35 l=10
XRinn in_src inn 0 sky130_fd_pr__res_high_po_0p35 l=10
* The logic stays in reset and loads the restorers as in the channel.
XRrst 0 rst_n 0 sky130_fd_pr__res_high_po_0p35 l=10
XRoct0 0 oct0 0 sky130_fd_pr__res_high_po_0p35 l=10
XRoct1 0 oct1 0 sky130_fd_pr__res_high_po_0p35 l=10

*** device under test
Xbias vddb 0 trim0 trim1 trim2 trim3 ipa ipb iab iba iaa igm bias

*** loads
Xpa vdda 0 ipa sap san clk_ap clk_an vco_pair
Xpb vdda 0 ipb sbp sbn clk_bp clk_bn vco_pair
Xgm vdda 0 inp inn sap san igm trim0 trim1 trim2 trim3 transconductor
Xaa vdda 0 iaa la0 la1 la2 la3 la4 la5 san sap dac
Xba vdda 0 iba lb0 lb1 lb2 lb3 lb4 lb5 san sap dac
Xab vdda 0 iab la0 la1 la2 la3 la4 la5 sbp sbn dac
* Held in reset, the event-driven core drives every select line low and draws nothing, so the
* logic here is its pin cells alone, with the core's outputs at 0 V.
Xlogic vddd 0 rst_n oct0 oct1 clk_ap clk_an clk_bp clk_bn
+ la0 la1 la2 la3 la4 la5 lb0 lb1 lb2 lb3 lb4 lb5
+ rst_n_core oct0_core oct1_core clk_ap_core clk_an_core clk_bp_core clk_bn_core
+ 0 0 0 0 0 0 0 0 0 0 0 0 counter_logic_pins

*** saves
.save i(vddb) v(clk_ap)

*** control
.control
set num_threads=1
* The transient runs first: a transient after the operating point would start from it even
* with uic. The run ends at 200 us, over three times the slowest settling seen at any corner or
* crossing, and a bias that is not within 5% of its live current by then reads as never settled
* (1000 us), so a late start fails here even where it would meet the 500 us limit.
tran 0.1u 200u uic
op
let ilive = -i(vddb)
set live = "$&ilive"
setplot tran1
let ibias = -i(vddb)
let deviation = abs(ibias / $live - 1)
meas tran tlast when deviation=0.05 cross=LAST
let dend = deviation[length(deviation) - 1]
let iend = ibias[length(ibias) - 1]
let live_na = $live * 1e9
let end_na = iend * 1e9
echo "live_na = $&live_na"
echo "end_na = $&end_na"
* a bias of a few hundred nA; under 100 nA the operating point found no live state
if live_na < 100
  echo "no live operating point"
  let settle_us = 1000
else
if dend > 0.05
  echo "bias current not within 5% of the live operating point at the end of the run"
  let settle_us = 1000
else
  let settle_us = tlast * 1e6
end
end
echo "settle_us = $&settle_us"
.endc
.end
