* rx_lane: pads to the 400 MHz capture
.subckt rx_lane inp inn vdd vss iref rst_n ck0 ck90 ck180 ck270 ctle_c0 ctle_c1 ctle_c2
+ h2_s h2_m0 h2_m1 h2_m2 h2_m3 h2_m4 hs_s hs_m0 hs_m1 hs_m2 hs_m3 hs_m4 hs_pos0 hs_pos1 hs_pos2
+ thr_e_a0 thr_e_a1 thr_e_a2 thr_e_a3 thr_e_a4 thr_e_a5 thr_e_a6 thr_e_a7 thr_e_a8
+ thr_e_b0 thr_e_b1 thr_e_b2 thr_e_b3 thr_e_b4 thr_e_b5 thr_e_b6 thr_e_b7 thr_e_b8
+ thr_e_x0 thr_e_x1 thr_e_x2 thr_e_x3 thr_e_x4 thr_e_x5 thr_e_x6 thr_e_x7 thr_e_x8
+ thr_o_a0 thr_o_a1 thr_o_a2 thr_o_a3 thr_o_a4 thr_o_a5 thr_o_a6 thr_o_a7 thr_o_a8
+ thr_o_b0 thr_o_b1 thr_o_b2 thr_o_b3 thr_o_b4 thr_o_b5 thr_o_b6 thr_o_b7 thr_o_b8
+ thr_o_x0 thr_o_x1 thr_o_x2 thr_o_x3 thr_o_x4 thr_o_x5 thr_o_x6 thr_o_x7 thr_o_x8
+ cal_en cal_fa cal_fb rx_data0 rx_data1 rx_data2 rx_data3 rx_err0 rx_err1 rx_err2 rx_err3 clk400 clk100

* PADS AND TERMINATION
xpadp inp vdd vss rx_pad
xpadn inn vdd vss rx_pad
xterm inp inn vdd vss rx_term
xbias iref vbn vdd vss bias

* CTLE
xctle inp inn cp cn ctle_c0 ctle_c1 ctle_c2 cal_en vbn vdd vss ctle

* CLOCK BUFFERS
* ck270 is buffered into a dummy so that the bench sees four equal phase loads.
xck0 ck0 k0 vdd vss clkbuf
xck90 ck90 k90 vdd vss clkbuf
xck180 ck180 k180 vdd vss clkbuf
xck270 ck270 k270 vdd vss clkbuf

* HALVES
* The even half samples on ck0 and picks its h1 slicer with the odd half's latch, and back.
xeven cp cn k0 dec_o ep2 hs_e
+ h2_s h2_m0 h2_m1 h2_m2 h2_m3 h2_m4 hs_s hs_m0 hs_m1 hs_m2 hs_m3 hs_m4
+ thr_e_a0 thr_e_a1 thr_e_a2 thr_e_a3 thr_e_a4 thr_e_a5 thr_e_a6 thr_e_a7 thr_e_a8 thr_e_b0 thr_e_b1 thr_e_b2 thr_e_b3 thr_e_b4 thr_e_b5 thr_e_b6 thr_e_b7 thr_e_b8 thr_e_x0 thr_e_x1 thr_e_x2 thr_e_x3 thr_e_x4 thr_e_x5 thr_e_x6 thr_e_x7 thr_e_x8
+ cal_fa cal_fb dec_e err_e vbn vdd vss rx_half
xodd cp cn k180 dec_e op2 hs_o
+ h2_s h2_m0 h2_m1 h2_m2 h2_m3 h2_m4 hs_s hs_m0 hs_m1 hs_m2 hs_m3 hs_m4
+ thr_o_a0 thr_o_a1 thr_o_a2 thr_o_a3 thr_o_a4 thr_o_a5 thr_o_a6 thr_o_a7 thr_o_a8 thr_o_b0 thr_o_b1 thr_o_b2 thr_o_b3 thr_o_b4 thr_o_b5 thr_o_b6 thr_o_b7 thr_o_b8 thr_o_x0 thr_o_x1 thr_o_x2 thr_o_x3 thr_o_x4 thr_o_x5 thr_o_x6 thr_o_x7 thr_o_x8
+ cal_fa cal_fb dec_o err_o vbn vdd vss rx_half

* HISTORY CHAINS
* The even chain is clocked by ck180 and the odd chain by ck0. Each chain takes its own half's latch
* at position 2 and the other chain's position 2 at position 3, which avoids racing an open latch.
xep2 dec_e k180 ep2 vdd vss dff
xep3 op2 k180 ep3 vdd vss dff
xep4 ep2 k180 ep4 vdd vss dff
xep5 ep3 k180 ep5 vdd vss dff
xep6 ep4 k180 ep6 vdd vss dff
xop2 dec_o k0 op2 vdd vss dff
xop3 ep2 k0 op3 vdd vss dff
xop4 op2 k0 op4 vdd vss dff
xop5 op3 k0 op5 vdd vss dff
xop6 op4 k0 op6 vdd vss dff

* SLIDING CANDIDATES
* Each slide_mux picks among the inputs of positions 3 to 8, and one flop on the chain's clock makes the
* selected position itself. The mux then works ahead of the clock edge, and only a flop's clock to q
* lies in the 1 UI loop to the summer. Position 3's input is the other chain's position 2, half a
* period old at the edge, which sets the mux's budget.
xslde op2 ep2 ep3 ep4 ep5 ep6 hs_pos0 hs_pos1 hs_pos2 sl_e vdd vss slide_mux
xhse sl_e k180 hs_e vdd vss dff
xsldo ep2 op2 op3 op4 op5 op6 hs_pos0 hs_pos1 hs_pos2 sl_o vdd vss slide_mux
xhso sl_o k0 hs_o vdd vss dff

* ERROR SIGNS
xee2 err_e k180 ee2 vdd vss dff
xoe2 err_o k0 oe2 vdd vss dff
xoe3 ee2 k0 oe3 vdd vss dff
xoe4 oe2 k0 oe4 vdd vss dff
xoe5 oe3 k0 oe5 vdd vss dff

* 400 MHZ CAPTURE
* Launched on the falling edge of clk400 so that the logic captures on its rising edge.
* Bit 0 is the oldest and always an even bit, and rx_err(i) belongs to rx_data(i).
xdiv k90 rst_n clk400 clk400b clk100 vdd vss div
xcd0 op5 clk400b rx_data0 vdd vss dff
xcd1 op4 clk400b rx_data1 vdd vss dff
xcd2 op3 clk400b rx_data2 vdd vss dff
xcd3 op2 clk400b rx_data3 vdd vss dff
xce0 oe5 clk400b rx_err0 vdd vss dff
xce1 oe4 clk400b rx_err1 vdd vss dff
xce2 oe3 clk400b rx_err2 vdd vss dff
xce3 oe2 clk400b rx_err3 vdd vss dff
.ends rx_lane
