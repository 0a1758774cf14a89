# Summer

The summer is a CML stage with two tap DACs on its outputs. The main NMOS pair (M1, M2, 16 um, L 0.15) has a 325 ohm res_high_po_2p85 degeneration resistor between split tails of 29 units per side. Each load is three res_high_po_1p41 fingers of 6 um (553 ohm per side). With three slicers (15 fF per side each) and the cw_outp/cw_outn wire estimate (10 fF, about 70 um of met2), the output pole sits at 4.5 GHz at tt.

Both DACs (h2 and sliding) have the same structure:

- 31 binary-weighted cells (1, 2, 4, 8, 16) mirror a local diode. One vbn unit draws 24 uA through a PMOS diode, and PMOS fingers mirrored from it feed the h2 diode (40 uA into 8 cells) and the sliding diode (32 uA into 13 cells).
- Every bit sends its cells either to the DAC tail (enable switch) or to a shared dump pair. The dump pair has its gates at vdd and splits the idle current equally between the loads, so the output common mode does not depend on the code.
- The tail feeds two steering pairs through two sign devices. Pair A (sign 0) draws from outp when d = 1, and pair B (sign 1) draws from outn when d = 1. Because the sign picks the pair, there is no XOR between d and the steering gates. The two pairs also cancel the gate feedthrough of each other.
- d reaches the steering gates through one inverter and a cross-coupled NAND pair. The rising gate always leads the falling one, so the tail always has a path.
- The sign devices take their gates from vcas (about 1.47 V, a weak diode fed from the local bias) instead of vdd. They therefore act as cascodes and hide the cell and switch capacitance from the steering node.

| sign | d | outp - outn relative to code 0 |
|---|---|---|
| 0 | 1 | down by mag x LSB |
| 0 | 0 | up by mag x LSB |
| 1 | 1 | up by mag x LSB |
| 1 | 0 | down by mag x LSB |

## Ports

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | from the CTLE, common mode 1.3 to 1.4 V |
| outp, outn | out | to three slicers |
| h2_d, hs_d | in | CMOS decisions that the taps cancel |
| h2_s, h2_m0..h2_m4 | in | h2 sign and magnitude (m0 is the LSB), static |
| hs_s, hs_m0..hs_m4 | in | sliding tap sign and magnitude, static |
| vbn | in | bias line from cell bias |
| vdd, vss | supply | |

## Results

The figures come from plain ngspice decks with the signoff model headers. Inputs are driven from 50 ohm at 1.35 V common mode, code bits through 1 kohm, and d from a kit inverter (edges 53 to 68 ps at the pin). Each output is loaded with 45 fF. The bias cell makes vbn from 50 uA. The LSB is given both from code 1 and as the full-scale value divided by 31. Settling is the time from the 50% crossing of d to the last exit from a band of 1 LSB around the final value, for a full-scale step (code 31).

| Figure | tt | ss | ff |
|---|---|---|---|
| supply current (mA) | 1.63 | 1.58 | 1.66 |
| output common mode (V) | 1.38 | 1.22 | 1.53 |
| gain at DC / 800 MHz | 1.30 / 1.28 | 1.32 / 1.29 | 1.42 / 1.40 |
| bandwidth (GHz) | 4.5 | 3.6 | 5.5 |
| worst deviation from a line over +-150 mV input (mV) | 0.40 | 0.39 | 0.69 |
| h2 LSB, code 1 / full scale (mV) | 2.42 / 2.37 | 2.90 / 2.77 | 2.01 / 1.98 |
| h2 full scale (mV) | +-73.5 | +-85.9 | +-61.3 |
| sliding LSB, code 1 / full scale (mV) | 0.60 / 0.59 | 0.71 / 0.69 | 0.50 / 0.49 |

The sliding rows of this table are from the first cut, whose sliding diode took 16 uA.
| sliding full scale (mV) | +-18.2 | +-21.5 | +-15.2 |
| common mode shift over all codes (mV) | 0.6 | 1.1 | 1.0 |
| h2 settling, d rise / fall (ps) | 238 / 208 | 337 / 297 | 252 / 164 |
| sliding settling, d rise / fall (ps) | 221 / 194 | 315 / 275 | 235 / 154 |

The sign convention holds at every corner, and moving the input common mode between 1.3 and 1.4 V changes the gain by less than 1% at tt and 2% at ss. The h2 LSB is set to 2.4 mV at tt so that it stays at 2.0 mV at ff, where the loads are 14% low.

Loads that the summer puts on its neighbours:

- inp and inn are about 20 fF each at 800 MHz, so the CTLE sees about 40 fF per side from the two summers.
- A full swing on h2_d or hs_d takes the charge of about 8 fF.
- The summer hangs 59 unit gates on vbn (58 tail units and the local reference).

## Design notes

- Our first drive formed d XOR sign with pass-gate muxes in front of a single steering pair. The gates moved 150 ps after d and crossed low, so the DAC tail collapsed and the h2 step took 420 ps to settle. We moved the sign into the choice of pair and drove the gates from the cross-coupled NAND pair.
- The sliding DAC carries only 24 uA. After each step the cell network (roughly 30 fF) recharged through the steering device with a time constant near 150 ps and left an overshoot of 1 LSB. We put the sign device gates on vcas so that these devices run as cascodes, and the tt settling dropped from 341 ps to 226 ps. A lower vcas (1.2 V) isolates better but starves the enabled cells and compresses the full scale, so vcas is kept near 1.47 V.
- With 0.42 um enable switches, the MSB switch dropped more than 0.1 V, the MSB cells lost current through channel-length modulation, and the full scale compressed by 4%. We widened the h2 switches for bits 3 and 4 and lengthened the cells (L 2 um for h2, 4 um for sliding). The compression is now 1.8% for h2 and 1.4% for the sliding DAC.
- In ngspice, mult and m on the fixed-width res_high_po symbols have no effect, and the value stays that of one finger. The loads are therefore drawn as three separate instances per side.
- The output common mode reaches 1.53 V at ff, which is above the 1.2 to 1.4 V window. The loads are referenced to vdd and the tails are fixed by iref, so vdd (+-5%) and the poly sheet (+-14%) together move the common mode by about +-0.16 V. This is not fixed in the first cut. A fix needs a tail current that tracks the poly resistance.
- At ss the h2 step settles in 337 ps, which leaves little margin to the 350 ps budget. At tt the d inverter and the NAND pair take about 100 ps of the settling time. Larger drive gates would help, but they would raise the d pin load.
- With 16 uA in the sliding diode the sliding DAC reached 18.4 mV at tt and 21.9 mV at ss, but the echo at 3 UI needs about 20 mV at tt and 26 mV at ss at the summer output, so the logic railed the tap and failed (model bench, runs of the model bench at tt and ss before this change). We doubled the sliding diode's feed to 32 uA (M10, four fingers). The model bench measured a sliding LSB of 1.104 mV at tt and 1.122 mV at ss after the change (schematic, `signoff sim signoff/gumtap.toml model` at tt and ss), so 2 LSB stays well under the smallest echo (9.4 mV at 8 UI, tt).
