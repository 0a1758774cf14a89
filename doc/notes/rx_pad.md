# rx_pad

Each pad has an N+ to p-well diode from vss (D1) and a P+ to n-well diode to vdd (D2), both 2 x 25 um stripes, plus cw_pad for the pad metal. The estimate for cw_pad (80 fF) covers a 50 x 50 um met5 pad, its via stack, and the route to the clamps and to rx_term. At 1.1 V the pad totals 200 fF at tt, 219 fF at ss and 180 fF at ff, because the junction capacitance follows the corner.

| Part | Model | Capacitance at tt (fF) |
|---|---|---|
| D1 | diode_pw2nd_05v5_esd, area 50, perimeter 54 | 71 |
| D2 | diode_pd2nw_05v5_esd, area 50, perimeter 54 | 49 |
| cw_pad | estimate | 80 |

## Diode model

We first used the plain diode_pd2nw_05v5 model. Its series resistance is rs_int = 600e-12 ohm, and the instance area divides it further, so about 1e-11 ohm sits between the pad and the internal anode node. That conductance of about 1e11 S makes round-off errors of microamps in KCL at the pad. The rx_term centre tap read 0.95 V instead of 1.10 V in the operating point, and transient runs with the pads stopped on "timestep too small". The plain diode_pw2nd_05v5 model has the same resistance, but it sits on the vss side, where it does no harm. The kit's _esd variants are the same junctions with rs_int set to zero and a 1.1 ohm series resistor, and with them the operating point and every transient run are clean. Note that the _esd variants scale the area capacitance by 1.54, and the diode areas were sized down to match.

## Termination

rx_term ties each pad to a centre tap through 12 fingers of the generic res_high_po (W 2.85, L 4) in parallel, drawn as one instance with m = 12. R3 and R4 (35 and 55 kohm) hold the centre tap near 1.1 V, and C1 (four 25 x 25 um MIM plates, m = 4) makes it an AC ground for the common mode.

## Device multipliers

ngspice hands an instance's m down into a subcircuit only when some instance line in the deck calls that subcircuit with m written out. An m that arrives from a level above does not count. The generic res_high_po and cap_mim_m3_1 hold only primitive devices, so m written on them always applies. The fixed-width res_high_po_0p69 to _5p73 are wrappers that call the generic res_high_po without m, and a subcircuit of our own around a generic device is the same case. There, m on the outer instance applies only if the deck also calls the generic device with m somewhere else, for example through an rx_term or a CTLE. One such instance is enough, even with its ports left open, while a definition that is never instantiated does not count. This explains the thdac loads that changed with the deck (thdac notes). A scratch copy of the old thdac (1p41 loads with m = 2) and the bias cell gives a common mode of 0.980 V alone and 1.386 V at tt once an rx_term is added to the deck.

rx_term and the CTLE write m on the generic devices themselves (rx_term R1 and R2 with m = 12 and C1 with m = 4, CTLE loads R1 and R2 with m = 4, boost banks C2 and C3 with m = 2 and 4), so their multipliers hold in every deck. No schematic puts m on a wrapper or on an instance of a subcircuit of its own, and the hand-written levels in spice/ carry no m. Fingers of a wrapper must be drawn as separate instances, as in the thdac and the summer.

We check this with two benches:

- benches/resmult.sp holds single and multiplied fingers of the generic devices, the nested case and a wrapper with m = 2, next to a real rx_term and CTLE. rx_term gets 1 mA from inn into inp, so no current flows in the centre tap. The CTLE has its tails, pair and calibration switches off, each output is held 1 V below vdd, and the degeneration nodes are forced through their flattened names (xctle.sp, xctle.sn). The banks are read one at a time at 1 MHz with the degeneration nodes at 0 V, so their switches are fully on. Because this deck calls the generic devices with m directly, the nested finger and the wrapper take their multiplier here as well.
- benches/mult_drop.sp holds only the wrapper and the nested cases, with no direct call. There the multiplier is dropped. This is a property of the simulator, so it has no row.

The rx_term_resistance row takes 80 to 120 ohm. The poly moves the cell by -14.0% and +13.2% at the res corners at 27 C (scratch runs), and its body's temperature coefficient adds +5.0% at 125 C (ss) and -2.3% at -40 C (ff), so 100 ohm with +-20% holds the cell at every corner. A lost multiplier would give about 1.2 kohm. One finger fewer gives 129 ohm at ss and one more gives 77 ohm at ff, so the row catches a wrong finger count as well. The ratio rows hold each multiplied device to 1% of m times its single finger.

| Figure (bench) | tt | ss | ff |
|---|---|---|---|
| Generic finger W 2.85, L 4, alone (ohm) | 598.83 | 711.32 | 503.16 |
| Same finger with m = 12 (ohm) | 49.902 | 59.277 | 41.930 |
| m = 12 finger x 12 over the single finger (resmult) | 1.000 | 1.000 | 1.000 |
| Nested finger, m = 12 outside, x 12 over the single finger (resmult) | 1.000 | 1.000 | 1.000 |
| Nested finger, same ratio (mult_drop) | 12.00 | 12.00 | 12.00 |
| res_high_po_0p69, L 20, alone (ohm) | 9945.2 | 11797 | 8386.8 |
| res_high_po_0p69 with m = 2, x 2 over alone (resmult) | 1.000 | 1.000 | 1.000 |
| res_high_po_0p69 with m = 2, x 2 over alone (mult_drop) | 2.000 | 2.000 | 2.000 |
| MIM plate 25 x 25 um, alone (pF) | 1.2651 | 1.4212 | 1.1174 |
| MIM plate with m = 4 over 4 plates (resmult) | 1.000 | 1.000 | 1.000 |
| Nested MIM plate with m = 4 outside, over 4 plates (mult_drop) | 0.250 | 0.250 | 0.250 |
| rx_term DC resistance, inp to inn (ohm) | 99.80 | 118.55 | 83.86 |
| rx_term pad common mode (V) | 1.102 | 1.047 | 1.157 |
| CTLE load, each side (ohm) | 289.54 | 347.21 | 241.38 |
| CTLE load x 4 over one finger W 4, L 13 | 1.000 | 1.000 | 1.000 |
| CTLE degeneration R3, codes 0 and 7 (ohm) | 736.29 | 871.64 | 620.55 |
| CTLE bank c0 (fF) | 206.05 | 234.11 | 179.96 |
| CTLE banks c1 and c2 over bank c0 | 2.000, 4.000 | 1.999, 4.000 | 2.000, 4.000 |
| CTLE bridge capacitance at code 7 (fF) | 1442.3 | 1638.4 | 1259.7 |

All figures are from the schematic, runs resmult/out-resmult-CORNER and resmult/out-mult_drop-CORNER. The CTLE load ratio is within 0.001% of 1, so the off transistors on its outputs do not load the measure. R3 has no multiplier and the banks are capacitors, so the degeneration's DC resistance is the same at every code.
