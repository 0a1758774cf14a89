* summer h2 settling bench
* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vdd 0 bias

* FRONT END
* pads and CTLE with cal_en high, so the summer's main pair sits at its real common mode with a null input
Rinp inp 0 1e9
Rinn inn 0 1e9
Xpadp inp vdd 0 rx_pad
Xpadn inn vdd 0 rx_pad
Xterm inp inn vdd 0 rx_term
Rc0 c0 vdd 1k
Rc1 c1 vdd 1k
Rc2 c2 vdd 1k
Vcal cal_src 0 {vdd}
Rcal cal_src cal_en 1k
Xctle inp inn cp cn c0 c1 c2 cal_en vbn vdd 0 ctle

* H2 DECISION
* h2_d comes from a history flop behind the lane's clock buffer, as in the lane
Vck ckin_src 0 pulse(0 {vdd} 0.6n 50p 50p 0.575n 1.25n)
Rck ckin_src ckin 50
Xck ckin k vdd 0 clkbuf
Vd dsrc 0 pulse(0 {vdd} 4.1n 50p 50p 4.95n 10n)
Rd dsrc dd 50
Xflop dd k h2d vdd 0 dff

* CODES
* h2 at full scale (sign 0, magnitude 31)
Rm h2m vdd 1k
Rs h2s 0 1k
Rz zero 0 1k

* SLIDING TAP
* sign 0 and magnitude 31 for the operating points, off in the transient
Vhsm hsm_src 0 {vdd}
Rhsm hsm_src hsm 1k
Vhsd hsd 0 {vdd}

* DEVICE UNDER TEST
Xsum cp cn outp outn h2d hsd h2s h2m h2m h2m h2m h2m zero hsm hsm hsm hsm hsm vbn vdd 0 summer

* LOAD
* three slicers on each output with their threshold DACs, clock at rest, behind the route of the lane
cw_outp outp 0 10f
cw_outn outn 0 10f
Vslk slk_src 0 0
Rslk slk_src slk 50
Xth1 zero zero zero zero zero zero zero zero zero t1p t1n vbn vdd 0 thdac
Xth2 zero zero zero zero zero zero zero zero zero t2p t2n vbn vdd 0 thdac
Xth3 zero zero zero zero zero zero zero zero zero t3p t3n vbn vdd 0 thdac
Xsl1 outp outn t1p t1n slk q1 q1b vdd 0 slicer
Xsl2 outp outn t2p t2n slk q2 q2b vdd 0 slicer
Xsl3 outp outn t3p t3n slk q3 q3b vdd 0 slicer

* SATURATION SENSES
* Each sense device copies one summer device (size, gate and drain) from the summer's nets, so its
* vds less vdsat is that device's on the schematic and on the extracted layout alike.
Est3d st3d 0 xsum.sp 0 1
Est3g st3g 0 xsum.vtail 0 1
Xst3 st3d st3g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
Est4d st4d 0 xsum.sn 0 1
Xst4 st4d st3g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
Est90d st90d 0 xsum.hs_x4 0 1
Est90g st90g 0 xsum.nbias_hs 0 1
Xst90 st90d st90g 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* OPERATING POINTS
* Sliding tap at +31 with hs_d high and then low, with cal_en high as in the transient and then low.
* Every point prints the output common mode and the saturation margins (vds less vdsat) of both main
* tails and of the sliding DAC's 16-cell bit, read on their sense devices. The full scale is half the step between the two d levels.
op
let vdd_now = v(vdd)
set vdd_value = "$&vdd_now"
foreach cal_level $vdd_value 0
  alter vcal dc = $cal_level
  alter vhsd dc = $vdd_value
  op
  let step_high = v(outp) - v(outn)
  set hs_high = "$&step_high"
  let out_cm_v = (v(outp) + v(outn)) / 2
  let tail_margin_mv = (@m.xst3.msky130_fd_pr__nfet_01v8[vds] - @m.xst3.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  print out_cm_v tail_margin_mv
  let tail_margin_mv = (@m.xst4.msky130_fd_pr__nfet_01v8[vds] - @m.xst4.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let hs_cell_margin_mv = (@m.xst90.msky130_fd_pr__nfet_01v8[vds] - @m.xst90.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  print tail_margin_mv hs_cell_margin_mv
  alter vhsd dc = 0
  op
  let hs_full_scale_mv = abs($hs_high - (v(outp) - v(outn))) * 500
  print hs_full_scale_mv
  let out_cm_v = (v(outp) + v(outn)) / 2
  let tail_margin_mv = (@m.xst3.msky130_fd_pr__nfet_01v8[vds] - @m.xst3.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  print out_cm_v tail_margin_mv
  let tail_margin_mv = (@m.xst4.msky130_fd_pr__nfet_01v8[vds] - @m.xst4.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let hs_cell_margin_mv = (@m.xst90.msky130_fd_pr__nfet_01v8[vds] - @m.xst90.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  print tail_margin_mv hs_cell_margin_mv
end

* TRANSIENT
alter vcal dc = $vdd_value
alter vhsd dc = 0
alter vhsm dc = 0
tran 2p 16n
wrdata summer.txt v(outp) v(outn) v(h2d)
.endc
.end
