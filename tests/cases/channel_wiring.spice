* top level with its blocks as the channel wires them
.subckt channel vdda vssa vddd vssd inp inn trim0 trim1 trim2 trim3 oct0 oct1 rst_n
+ clk_ap clk_an clk_bp clk_bn a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5
Xgm vdda vssa inp inn sap san igm trim0 trim1 trim2 trim3 transconductor
Xaa vdda vssa iaa a0 a1 a2 a3 a4 a5
+ san sap dac
Xba vdda vssa iba b0 b1 b2 b3 b4 b5 san sap dac
XAB vdda vssa iab a0 a1 a2 a3 a4 a5 sbp sbn dac
.ends channel
