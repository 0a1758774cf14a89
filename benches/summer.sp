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
Rcal cal_en vdd 1k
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
* h2 at full scale (sign 0, magnitude 31), sliding tap off
Rm h2m vdd 1k
Rs h2s 0 1k
Rz zero 0 1k

* DEVICE UNDER TEST
Xsum cp cn outp outn h2d zero h2s h2m h2m h2m h2m h2m zero zero zero zero zero zero vbn vdd 0 summer

* LOAD
* three slicers on each output with their threshold DACs, clock at rest
Vslk slk_src 0 0
Rslk slk_src slk 50
Xth1 zero zero zero zero zero zero zero zero zero t1p t1n vbn vdd 0 thdac
Xth2 zero zero zero zero zero zero zero zero zero t2p t2n vbn vdd 0 thdac
Xth3 zero zero zero zero zero zero zero zero zero t3p t3n vbn vdd 0 thdac
Xsl1 outp outn t1p t1n slk q1 q1b vdd 0 slicer
Xsl2 outp outn t2p t2n slk q2 q2b vdd 0 slicer
Xsl3 outp outn t3p t3n slk q3 q3b vdd 0 slicer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 2p 16n
wrdata summer.txt v(outp) v(outn) v(h2d)
.endc
.end
