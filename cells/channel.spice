* channel: band-pass biquad of two VCO-pair integrators, counters and current DACs
* clk_ap .. clk_bn are the rings' restored clocks, brought out so that benches can take the ring
* edge times from them.
.subckt channel vdda vssa vddd vssd inp inn trim0 trim1 trim2 trim3 oct0 oct1 rst_n
+ clk_ap clk_an clk_bp clk_bn a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5

Xbias vdda vssa trim0 trim1 trim2 trim3 ipa ipb iab iba iaa igm bias

* integrators
Xpa vdda vssa ipa sap san clk_ap clk_an vco_pair
Xpb vdda vssa ipb sbp sbn clk_bp clk_bn vco_pair

* input, damping, loop and forward currents
Xgm vdda vssa inp inn sap san igm trim0 trim1 trim2 trim3 transconductor
Xaa vdda vssa iaa a0 a1 a2 a3 a4 a5 san sap dac
Xba vdda vssa iba b0 b1 b2 b3 b4 b5 san sap dac
Xab vdda vssa iab a0 a1 a2 a3 a4 a5 sbp sbn dac

* counters, difference and clamp
Xlogic vddd vssd rst_n oct0 oct1 clk_ap clk_an clk_bp clk_bn
+ a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5 counter_logic

* estimated wire loads
* summing nodes across the DAC row
Cw_sap sap vssa 20f
Cw_san san vssa 20f
Cw_sbp sbp vssa 20f
Cw_sbn sbn vssa 20f
* select lines from the logic to the DAC row
Cw_a0 a0 vssa 5f
Cw_a1 a1 vssa 5f
Cw_a2 a2 vssa 5f
Cw_a3 a3 vssa 5f
Cw_a4 a4 vssa 5f
Cw_a5 a5 vssa 5f
Cw_b0 b0 vssa 5f
Cw_b1 b1 vssa 5f
Cw_b2 b2 vssa 5f
Cw_b3 b3 vssa 5f
Cw_b4 b4 vssa 5f
Cw_b5 b5 vssa 5f
.ends channel
