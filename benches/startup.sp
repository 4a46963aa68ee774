* startup: bias with its loads, supply ramped from 0 V in 10 us with every node at 0 V

*** options
.option method=gear reltol=1e-4

*** sources
* The bias has a supply pin of its own so that its current can be read. Each supply holds its full
* value for the operating point and ramps from 0 V in the transient.
Vddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})
Vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
XRtrim0 0 trim0 0 sky130_fd_pr__res_high_po_0p35 l=10
XRtrim1 0 trim1 0 sky130_fd_pr__res_high_po_0p35 l=10
XRtrim2 0 trim2 0 sky130_fd_pr__res_high_po_0p35 l=10
XRtrim3 vddb trim3 0 sky130_fd_pr__res_high_po_0p35 l=10
Vin in_src 0 dc 0.6 pwl(0 0 10u 0.6)
XRinp in_src inp 0 sky130_fd_pr__res_high_po_0p35 l=10
XRinn in_src inn 0 sky130_fd_pr__res_high_po_0p35 l=10

*** device under test
Xbias vddb 0 trim0 trim1 trim2 trim3 ipa ipb iab iba iaa igm bias

*** loads
Xpa vdda 0 ipa sap san clk_ap clk_an vco_pair
Xpb vdda 0 ipb sbp sbn clk_bp clk_bn vco_pair
Xgm vdda 0 inp inn sap san igm trim0 trim1 trim2 trim3 transconductor
Xaa vdda 0 iaa 0 0 0 0 0 0 san sap dac
Xba vdda 0 iba 0 0 0 0 0 0 san sap dac
Xab vdda 0 iab 0 0 0 0 0 0 sbp sbn dac

*** live operating point
.nodeset v(xbias.replica)={vdd-0.80} v(xbias.rbottom)={vdd-0.80} v(xbias.copy)=0.56
+ v(xbias.core)=0.35 v(xbias.trimmed)=0.44 v(xbias.master)={vdd-0.80} v(xbias.alive)={vdd}
+ v(xbias.dead)=0

*** saves
.save i(vddb) v(clk_ap)

*** control
.control
set num_threads=1
op
let ilive = -i(vddb)
set live = "$&ilive"
tran 0.1u 1m uic
let ibias = -i(vddb)
let deviation = abs(ibias / $live - 1)
meas tran tlast when deviation=0.05 cross=LAST
let dend = deviation[length(deviation) - 1]
let iend = ibias[length(ibias) - 1]
let live_na = $live * 1e9
let end_na = iend * 1e9
echo "live_na = $&live_na"
echo "end_na = $&end_na"
if dend > 0.05
  echo "bias current not within 5% of the live operating point at the end of the run"
  let settle_us = 1000
else
  let settle_us = tlast * 1e6
end
echo "settle_us = $&settle_us"
.endc
.end
