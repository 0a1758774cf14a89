# rx_pad

Each pad has an N+ to p-well diode from vss (D1) and a P+ to n-well diode to vdd (D2), both 2 x 25 um stripes, plus cw_pad for the pad metal. The estimate for cw_pad (80 fF) covers a 50 x 50 um met5 pad, its via stack, and the route to the clamps and to rx_term. At 1.1 V the pad totals 200 fF at tt, 219 fF at ss and 180 fF at ff, because the junction capacitance follows the corner.

| Part | Model | Capacitance at tt (fF) |
|---|---|---|
| D1 | diode_pw2nd_05v5_esd, area 50, perimeter 54 | 71 |
| D2 | diode_pd2nw_05v5_esd, area 50, perimeter 54 | 49 |
| cw_pad | estimate | 80 |

## Diode model

We first used the plain diode_pd2nw_05v5 model. Its series resistance is rs_int = 600e-12 ohm, and the instance area divides it further, so about 1e-11 ohm sits between the pad and the internal anode node. That conductance of about 1e11 S makes round-off errors of microamps in KCL at the pad. The rx_term centre tap read 0.95 V instead of 1.10 V in the operating point, and transient runs with the pads stopped on "timestep too small". The plain diode_pw2nd_05v5 model has the same resistance, but it sits on the vss side, where it does no harm. The kit's _esd variants are the same junctions with rs_int set to zero and a 1.1 ohm series resistor, and with them the operating point and every transient run are clean. Note that the _esd variants scale the area capacitance by 1.54, and the diode areas were sized down to match.
