* device multiplier bench
* SUPPLY
Vdd vdd 0 {vdd}

* GENERIC POLY FINGER
* rx_term's finger (W 2.85, L 4), alone and as 12 in parallel
Vr1 nr1 0 1
XR1 nr1 0 0 sky130_fd_pr__res_high_po w=2.85 l=4
Vr12 nr12 0 1
XR12 nr12 0 0 sky130_fd_pr__res_high_po w=2.85 l=4 mult=12 m=12

* the same finger one level down, with the multiplier on the outer instance
* It takes m only because this deck also calls the generic device with m (mult_drop.sp).
.subckt resmult_finger a b
XR a b 0 sky130_fd_pr__res_high_po w=2.85 l=4
.ends
Vrn nrn 0 1
XRN nrn 0 resmult_finger m=12

* the CTLE's load finger (W 4, L 13), alone
Vrl nrl 0 1
XRL nrl 0 0 sky130_fd_pr__res_high_po w=4 l=13

* FIXED-WIDTH WRAPPER
* bias cell's finger (0p69, L 20), alone and as 2 in parallel
* As above, m reaches the wrapper's finger only because of the direct calls in this deck.
Vw1 nw1 0 1
XW1 nw1 0 0 sky130_fd_pr__res_high_po_0p69 l=20
Vw2 nw2 0 1
XW2 nw2 0 0 sky130_fd_pr__res_high_po_0p69 l=20 mult=2 m=2

* MIM CAPACITOR
* rx_term's plate (25 x 25 um), alone and as 4 in parallel
Vc1 nc1 0 dc 0 ac 1
XC1 nc1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mf=1
Vc4 nc4 0 dc 0 ac 1
XC4 nc4 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 mf=4 m=4

* RX_TERM
* 1 mA pushed from inn into inp, so the centre tap carries no current
Idiff inn inp 1m
Xterm inp inn vdd 0 rx_term

* CTLE WITH ITS PAIR OFF
* tails, pair and calibration switches off, so only the poly sits on each node
Vbn vbn 0 0
Vcip cinp 0 0
Vcin cinn 0 0
Vcal cal_en 0 0
Vk0 c0 0 0
Vk1 c1 0 0
Vk2 c2 0 0
Xctle cinp cinn coutp coutn c0 c1 c2 cal_en vbn vdd 0 ctle
Vlp coutp 0 {vdd - 1}
Vln coutn 0 {vdd - 1}
* the degeneration nodes are forced through their flattened names
Vsp xctle.sp 0 dc 1 ac 1
Vsn xctle.sn 0 dc 0 ac 0

.control
set num_threads=1

* DC RESISTANCES
op
let r_single_ohm = -1 / i(Vr1)
let r_m12_ohm = -1 / i(Vr12)
let r_m12_ratio = 12 * r_m12_ohm / r_single_ohm
let r_nested_m12_ohm = -1 / i(Vrn)
let r_nested_m12_ratio = 12 * r_nested_m12_ohm / r_single_ohm
let r_load_single_ohm = -1 / i(Vrl)
let r_wrap_single_ohm = -1 / i(Vw1)
let r_wrap_m2_ohm = -1 / i(Vw2)
let r_wrap_m2_ratio = 2 * r_wrap_m2_ohm / r_wrap_single_ohm
let rterm_diff_ohm = (v(inp) - v(inn)) / 1e-3
let rterm_ratio = 12 * rterm_diff_ohm / (2 * r_single_ohm)
let rterm_cm_v = (v(inp) + v(inn)) / 2
let ctle_loadp_ohm = 1 / i(Vlp)
let ctle_loadn_ohm = 1 / i(Vln)
let ctle_load_ratio = 2 * (ctle_loadp_ohm + ctle_loadn_ohm) / r_load_single_ohm
let ctle_deg_code0_ohm = -1 / i(Vsp)
echo "r_single_ohm = $&r_single_ohm"
echo "r_m12_ohm = $&r_m12_ohm"
echo "r_m12_ratio = $&r_m12_ratio"
echo "r_nested_m12_ohm = $&r_nested_m12_ohm"
echo "r_nested_m12_ratio = $&r_nested_m12_ratio"
echo "r_wrap_single_ohm = $&r_wrap_single_ohm"
echo "r_wrap_m2_ohm = $&r_wrap_m2_ohm"
echo "r_wrap_m2_ratio = $&r_wrap_m2_ratio"
echo "rterm_diff_ohm = $&rterm_diff_ohm"
echo "rterm_ratio = $&rterm_ratio"
echo "rterm_cm_v = $&rterm_cm_v"
echo "r_load_single_ohm = $&r_load_single_ohm"
echo "ctle_loadp_ohm = $&ctle_loadp_ohm"
echo "ctle_loadn_ohm = $&ctle_loadn_ohm"
echo "ctle_load_ratio = $&ctle_load_ratio"
echo "ctle_deg_code0_ohm = $&ctle_deg_code0_ohm"

* DEGENERATION AT CODE 7
let vsup = v(vdd)
set vsup = "$&vsup"
alter Vk0 dc = $vsup
alter Vk1 dc = $vsup
alter Vk2 dc = $vsup
op
let ctle_deg_code7_ohm = -1 / i(Vsp)
echo "ctle_deg_code7_ohm = $&ctle_deg_code7_ohm"

* CAPACITANCES AT 1 MHZ
* the degeneration nodes go to 0 V, so the bank switches are fully on
alter Vsp dc = 0
ac lin 1 1e6 1e6
let c_single_pf = imag(-i(Vc1)) / (2 * pi * 1e6) * 1e12
let c_m4_pf = imag(-i(Vc4)) / (2 * pi * 1e6) * 1e12
let c_m4_ratio = c_m4_pf / (4 * c_single_pf)
let ctle_code7_ff = imag(i(Vsn)) / (2 * pi * 1e6) * 1e15
echo "c_single_pf = $&c_single_pf"
echo "c_m4_pf = $&c_m4_pf"
echo "c_m4_ratio = $&c_m4_ratio"
echo "ctle_code7_ff = $&ctle_code7_ff"

* BOOST BANKS ONE AT A TIME
alter Vk0 dc = 0
alter Vk1 dc = 0
alter Vk2 dc = 0
ac lin 1 1e6 1e6
let c_code0 = imag(i(Vsn)) / (2 * pi * 1e6) * 1e15
set c_code0 = "$&c_code0"
alter Vk0 dc = $vsup
ac lin 1 1e6 1e6
let c_code1 = imag(i(Vsn)) / (2 * pi * 1e6) * 1e15
set c_code1 = "$&c_code1"
alter Vk0 dc = 0
alter Vk1 dc = $vsup
ac lin 1 1e6 1e6
let c_code2 = imag(i(Vsn)) / (2 * pi * 1e6) * 1e15
set c_code2 = "$&c_code2"
alter Vk1 dc = 0
alter Vk2 dc = $vsup
ac lin 1 1e6 1e6
let c_code4 = imag(i(Vsn)) / (2 * pi * 1e6) * 1e15
set c_code4 = "$&c_code4"
let ctle_bank1_ff = $c_code1 - $c_code0
let ctle_bank2_ratio = ($c_code2 - $c_code0) / ctle_bank1_ff
let ctle_bank4_ratio = ($c_code4 - $c_code0) / ctle_bank1_ff
echo "ctle_bank1_ff = $&ctle_bank1_ff"
echo "ctle_bank2_ratio = $&ctle_bank2_ratio"
echo "ctle_bank4_ratio = $&ctle_bank4_ratio"
.endc
.end
