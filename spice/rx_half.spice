* rx_half: one half-rate slice (summer, threshold DACs, data and error slicers, h1 mux latch)
.subckt rx_half inp inn clk sel h2_d hs_d
+ h2_s h2_m0 h2_m1 h2_m2 h2_m3 h2_m4 hs_s hs_m0 hs_m1 hs_m2 hs_m3 hs_m4
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8
+ tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 tx8 fa fb dec err vbn vdd vss

* SUMMER
xsum inp inn sump sumn h2_d hs_d h2_s h2_m0 h2_m1 h2_m2 h2_m3 h2_m4
+ hs_s hs_m0 hs_m1 hs_m2 hs_m3 hs_m4 vbn vdd vss summer

* ROUTE TO THE SLICERS
* estimate: about 70 um of met2 from the drawn summer to three slicers
cw_sump sump vss 10f
cw_sumn sumn vss 10f

* THRESHOLDS
xtha ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 thap than vbn vdd vss thdac
xthb tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 thbp thbn vbn vdd vss thdac
xthx tx0 tx1 tx2 tx3 tx4 tx5 tx6 tx7 tx8 thxp thxn vbn vdd vss thdac

* SLICERS
xsla sump sumn thap than clk qa qab vdd vss slicer
xslb sump sumn thbp thbn clk qb qbb vdd vss slicer
xslx sump sumn thxp thxn clk err errb vdd vss slicer

* UNROLLED H1
xmux qa qb sel clk fa fb dec vdd vss mux_latch
.ends rx_half
