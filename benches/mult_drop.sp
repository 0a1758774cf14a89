* device multiplier bench without a direct multiplied device
* This deck must never call the generic res_high_po or cap_mim_m3_1 with m,
* because one such call lets m through the wrapper and the nested subcircuits below.

* FIXED-WIDTH WRAPPER
* bias cell's finger (0p69, L 20), alone and as 2 in parallel
Vw1 nw1 0 1
XW1 nw1 0 0 sky130_fd_pr__res_high_po_0p69 l=20
Vw2 nw2 0 1
XW2 nw2 0 0 sky130_fd_pr__res_high_po_0p69 l=20 mult=2 m=2

* GENERIC DEVICES ONE LEVEL DOWN
* rx_term's finger and plate, with the multiplier on the outer instance
.subckt mult_drop_finger a b
XR a b 0 sky130_fd_pr__res_high_po w=2.85 l=4
.ends
.subckt mult_drop_plate a b
XC a b sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends
Vrn1 nrn1 0 1
XRN1 nrn1 0 mult_drop_finger
Vrn12 nrn12 0 1
XRN12 nrn12 0 mult_drop_finger m=12
Vcn1 ncn1 0 dc 0 ac 1
XCN1 ncn1 0 mult_drop_plate
Vcn4 ncn4 0 dc 0 ac 1
XCN4 ncn4 0 mult_drop_plate m=4

.control
set num_threads=1

* DC RESISTANCES
op
let r_wrap_single_ohm = -1 / i(Vw1)
let r_wrap_m2_ohm = -1 / i(Vw2)
let r_wrap_m2_ratio = 2 * r_wrap_m2_ohm / r_wrap_single_ohm
let r_nested_single_ohm = -1 / i(Vrn1)
let r_nested_m12_ohm = -1 / i(Vrn12)
let r_nested_m12_ratio = 12 * r_nested_m12_ohm / r_nested_single_ohm
echo "r_wrap_single_ohm = $&r_wrap_single_ohm"
echo "r_wrap_m2_ohm = $&r_wrap_m2_ohm"
echo "r_wrap_m2_ratio = $&r_wrap_m2_ratio"
echo "r_nested_single_ohm = $&r_nested_single_ohm"
echo "r_nested_m12_ohm = $&r_nested_m12_ohm"
echo "r_nested_m12_ratio = $&r_nested_m12_ratio"

* CAPACITANCES AT 1 MHZ
ac lin 1 1e6 1e6
let c_nested_single_pf = imag(-i(Vcn1)) / (2 * pi * 1e6) * 1e12
let c_nested_m4_pf = imag(-i(Vcn4)) / (2 * pi * 1e6) * 1e12
let c_nested_m4_ratio = c_nested_m4_pf / (4 * c_nested_single_pf)
echo "c_nested_single_pf = $&c_nested_single_pf"
echo "c_nested_m4_pf = $&c_nested_m4_pf"
echo "c_nested_m4_ratio = $&c_nested_m4_ratio"
.endc
.end
