# Summer

The summer is a CML stage with two tap DACs on its outputs. The main NMOS pair (M1, M2, 16 um, L 0.15) has a 325 ohm res_high_po_2p85 degeneration resistor between split tails of 31 units (W 2, L 0.5) per side. Each load is three res_high_po_1p41 fingers of 4.5 um (about 415 ohm per side). With three slicers (15 fF per side each) and the route to them (about 70 um of met2, estimated at 10 fF per side at the level above), the output pole sits at 4.38 GHz at tt on the extracted layout (Load fingers, below). The fingers were 6 um (553 ohm) until the drawn summer went into the lane, and the Results table below is from those loads.

## Tail bias

The tails do not mirror vbn. Their gates sit on vtail, which a replica loop inside the summer sets, so that the drop across the poly loads is a fixed share of vdd at every res corner and the output common mode follows vdd instead of the poly sheet.

- A divider of nine res_high_po_0p69 fingers (25 um each, about 17 uA) puts vref at 7/9 of vdd.
- A replica load of four load fingers in series (12 times one load) carries the current of a replica tail (MRT, 3 units on vtail). A cascode on vbn (MRC, 16 um) holds the replica tail's drain near 0.27 V, close to the 0.3 to 0.6 V of the main tails' drains.
- An error amplifier (MOA and MOB with a PMOS mirror, one vbn unit of tail) compares the replica node rep with vref and drives MP, which feeds the vtail diode MD (two tail units). CC (1.8 pF from pg to vdd) sets the dominant pole.

The loop holds rep within 4 mV of vref. The output common mode sits 14 to 45 mV under vref, because the main tails have more vds than the replica and the DAC current on each side is only roughly in the 31 to 3 ratio. The loop starts by itself: with no tail current rep sits at vdd, which pulls pg down and turns MP on. A 50 mV step on vdd with a 50 ps edge moves vtail with an overshoot of 3 to 9% of its change at tt, ss_cold, ff and ss_hot_rc_low (explore/step), so the loop is well damped.

The local DAC reference (M7) is one tail unit on vtail (21 uA at tt), so every DAC current also scales as vdd over the load poly. The tap LSBs at the output therefore move with vdd and the devices' mirror errors, not with the res corner.

## Tap DACs

Both DACs (h2 and sliding) have the same structure:

- 31 binary-weighted cells (1, 2, 4, 8, 16) mirror a local diode. M7 draws its current through a PMOS diode (M8, three fingers), and PMOS fingers mirrored from it feed the h2 diode (six fingers into 8 cells, about 5.3 uA per cell at tt) and the sliding diode (five fingers into 12 cells, about 2.9 uA per cell at tt). The cells of both DACs are W 2, L 2, which keeps their vdsat near 0.15 to 0.25 V.
- Every bit sends its cells either to the DAC tail (enable switch) or to a shared dump pair. The dump pair has its gates at vdd and splits the idle current equally between the loads, so the output common mode does not depend on the code.
- The tail feeds two steering pairs through two sign devices. Pair A (sign 0) draws from outp when d = 1, and pair B (sign 1) draws from outn when d = 1. Because the sign picks the pair, there is no XOR between d and the steering gates. The two pairs also cancel the gate feedthrough of each other.
- d reaches the steering gates through one inverter and a cross-coupled NAND pair. The rising gate always moves before the falling one, so the tail always has a path. The pfets that pull the rising gate up are 6 um and the NAND stacks 3 um. The cross-coupled pfets never pull a gate in a transition, because each gate rises only through its own pfet on d or db, so they are 1 um keepers.
- The sign devices take their gates from vcas (about 1.43 V at tt, a weak diode fed from the local bias) instead of vdd. They therefore act as cascodes and hide the cell and switch capacitance from the steering node.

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

The summer bench (benches/summer.sp through signoff/summer.toml) holds the summer between the pads, rx_term and the CTLE with cal_en high, loads each output with three slicers and their thdacs, and drives h2_d from a history flop behind the lane's clock buffer. Before its transient it takes four operating points with the sliding tap at +31 (sign 0), hs_d high and low, with cal_en high and then low (CTLE code 7). Each point prints the output common mode and the saturation margin (vds less vdsat) of both main tails (M3, M4) and of the sliding DAC's 16-cell bit (M90). The sliding full scale is half the DC step between hs_d high and low, as the lane's tap steps take it. The margins are read on three sense devices in the bench. Each copies M3, M4 or M90 in size, and its drain and gate follow that device's nets through controlled sources, so the same deck reads the margins on the schematic and on the extracted layout, whose devices are renumbered.

The other figures come from plain ngspice decks with the signoff model headers in the run folder. Inputs are driven from 50 ohm at 1.35 V common mode, and each output is loaded with 45 fF for gain and bandwidth. The supply current, code-1 steps and h2 cell margin come from a deck of the bias cell, pads, rx_term, CTLE and one summer on its own supply. Settling is the time from the 50% crossing of d to the last exit from a band of 1 LSB around the final value, for a full-scale step (code 31). Every figure is from the schematic, in the run folders out-summer-tt, out-summer-ss and out-summer-ff (summer bench), explore/acnew (gain and bandwidth) and explore/dc-final (supply current, code-1 steps and h2 cell margin) of this change. The settling row is from the resized tap drivers (run folder taps2/sim-sch-4), which gave 293.1 / 179.0, 284.4 / 250.2 and 239.0 / 199.9 ps before.

| Figure | tt | ss | ff |
|---|---|---|---|
| supply current (mA) | 1.81 | 1.41 | 2.33 |
| output common mode, summer bench (V) | 1.371 | 1.316 | 1.425 |
| main tail margin, worst of both tails and four points (mV) | 270 | 107 | 449 |
| gain at DC / 800 MHz | 1.32 / 1.30 | 1.30 / 1.27 | 1.37 / 1.36 |
| bandwidth (GHz) | 4.48 | 3.63 | 5.55 |
| h2 LSB, full scale / 31 (mV) | 2.583 | 2.535 | 2.589 |
| h2 16-cell bit margin (mV) | 178 | 147 | 183 |
| sliding full scale (mV) | 44.85 | 44.08 | 44.83 |
| sliding LSB, full scale / 31 / code 1 (mV) | 1.447 / 1.476 | 1.422 / 1.456 | 1.446 / 1.477 |
| sliding 16-cell bit margin (mV) | 215 | 179 | 206 |
| h2 settling, d rise / fall (ps) | 185.4 / 173.6 | 259.6 / 237.2 | 147.9 / 137.6 |

The previous summer gave 1.34 / 1.39 / 1.37 of DC gain and 4.39 / 3.55 / 5.41 GHz of bandwidth in the same gain deck, so the gain and the pole hold. The sliding full scale falls 1.9 to 3.5% short of 31 code-1 steps at every corner and crossing (it was 4.4 to 20.4%). Crossed corners are in the corner notes.

The model bench's block simulations (MODEL_PARAMS_ONLY, schematic, run folders out-model-ss and out-model-ff) find a sliding LSB of 1.423 mV at ss and 1.448 mV at ff, and an h2 LSB of 2.545 and 2.600 mV. With the ss parameter set, cursor 3 with the echo at 3 UI is -32.5 mV at the bring-up code 7 (echo -23.8 mV, tail at 3 UI -10.8 mV), so the 44.1 mV full scale covers it with 11.6 mV to spare. These cursors come from the model's own pulse functions on the saved parameter sets, without a training. At ff the echo at 8 UI is -6.0 mV at its cursor, and sign-sign LMS leaves a residual of 1 LSB (1.45 mV), under a third of the echo.

The lane bench at ss on this summer (run folder out-lane-ss, schematic, with the codes that the RTL trained on the model) reached LOCKED at CTLE code 7, h2 code -16 and sliding code +8 on cursor 4 (the echo's cursor is 5, as in the CI run). It gave 0 PRBS7 errors in 162 bits, an eye of 471.5 mV at the summer output, 16.52 pJ/bit, a model eye 6.98% above the transistor eye, 10 rx_err order errors and a mean pad differential of -5.85 mV. The eye is 25.8 mV under the 497.3 mV of the CI run, because the main cursor at the summer output fell from 355 to 329 mV. The ss tails now carry 500 uA instead of 600 uA, which lowers the DC gain at ss from 1.39 to 1.30.

Loads that the summer puts on its neighbours:

- inp and inn are about 20 fF each at 800 MHz, so the CTLE sees about 40 fF per side from the two summers.
- A full swing on h2_d or hs_d takes the charge of about 33 fF at ss (extracted), of which about 14 fF is the wire from the pin to the driver beside the steering quad.
- The summer hangs two gates on vbn (MRC, 16 um at L 0.15, and MOT, one unit), where it hung 59 unit gates before.

## Layout

The summer's top cell is drawn by layout/summer.tcl from the kit's device generators, and `make layout` writes build/layout/summer.gds for signoff. The script sources layout/summer_taps.tcl, places one summer_taps at the origin and reads its pins from `taps_pin`, so the top cell follows the taps cell when those pins move. The drawn summer is 116.4 um wide and 107.5 um tall (12,513 um2). summer_taps takes the lower 113.1 by 62.7 um of it.

### Floorplan

summer_taps sits at the bottom with the 14 digital inputs on its lower edge. Everything else is placed in a band above it:

- A metal1 vss rail runs across the full width just above the taps cell. It joins the taps' vss rail through a trunk on the left edge, and the guard rings of the bottom row are tied to it along their lower side. The taps' vdd rail is reached from above by metal1 stubs.
- The bottom row holds, from left to right, the cascode MRC, the amplifier tail MOT, the amplifier pair MOA/MOB, the PMOS row (MOPA, MOPB, MP), MRT with MD, and the main tails M3/M4 as one row of 64 fingers. MRT and MD sit beside the main tails, so the vtail gate strap runs straight from one row into the other, and the taps' vtail pin joins it between them.
- Over the main tails are the degeneration resistor and the input pair, with the two output columns to the right of the pair. Above them one resistor array holds the replica load and the six load fingers, with a vdd rail over it.
- The compensation MIM (CC, 30 by 30 um) takes the top left corner, with the vref divider under it. The MIM uses only metal3 and up, so the divider's poly and metal1 fit beneath it. A metal4 spine beside the MIM takes vdd from the taps' rail to the rails over the MIM and over the loads.
- inp, inn and vbn enter on the left edge on metal2. inp and inn run along a channel between the bottom row and the MIM with a vss line on each side, which keeps their coupling to each other and to the replica's lines low and equal (18.1 and 17.3 fF, 2.6 fF between them). outp and outn come up from summer_taps on two metal4 columns 2.4 um apart, outn over the pair's outn drains and outp over its outp drains, and land on the pair's drain tracks and the load tracks. They leave on the right edge on metal2, outp at the height of the pair and outn at the height of the loads, 6.75 um apart.

Within the rows, metal1 carries the device straps, metal2 the tracks along a row, metal3 the columns between rows and metal4 the vdd spine and the output columns.

### Matching

- Main tails: 64 fingers of W 2, L 0.5 share one diffusion with vss sources. The drains alternate between sp and sn and the two end drains serve one finger each, so each side gets 31 fingers and the two centroids lie 0.03 um apart. The outermost fingers are dummies with gate, source and drain on the end drain's net, which LVS drops.
- Input pair: two fingers of M1, four of M2 and two of M1 (ABBA), in three guard rings that share their inner sides. A dummy finger on sp closes each end.
- Loads: one array of twelve res_high_po_1p41 bodies holds a dummy, RR4, RR3, RR2, RR1, the loads in the order outp, outn, outn, outp, outp, outn, and a second dummy. The centroids of the two loads lie 0.63 um apart. The replica load shares the array, so its sheet resistance tracks the loads'. Both dummies are tied to the ring (vss).
- Divider: nine res_high_po_0p69 bodies between two dummies in one ring.
- Replica rows: each row ends in a dummy finger tied to its outer strip. MRC's two units of 8 um are drawn as four fingers of 4 um.
- Every transistor row has its own guard ring, a p-tap ring on vss for the NMOS rows and an n-tap ring on vdd in the PMOS row's well. The rings of the pair, RDEG and the loads are tied to the vss line beside the inputs.

### Wiring capacitance

The extracted netlist (parasitics "c") holds 1,125 fF of wiring in all, most of it in the taps' DAC and logic. The nets of the signal path, including their share inside summer_taps (run folder lay2/signoff-1):

| Net | Wiring (fF) | Largest parts (fF) |
|---|---|---|
| outp | 21.8 | vss 6.7, outn 5.7, sn 3.0, hs_ta 0.8, h2_ta 0.8 |
| outn | 23.2 | vss 7.5, outp 5.7, sp 3.1, h2_tb 1.2, dump 1.0 |
| sp | 28.0 | vss 13.2, sn 5.6, vtail 4.3, outn 3.1 |
| sn | 26.0 | vss 11.8, sp 5.6, vtail 4.0, outp 3.0 |
| vtail | 43.3 | vss 27.0, sp 4.3, vdd 4.3, sn 4.0 |

The schematic carried 10 fF on each output for the route to the slicers, and that estimate now belongs to the level above. Of the output wiring, 8.5 fF (outp) and 9.7 fF (outn) lie in summer_taps, where each output joins two quads and the dump pair along a track under the switch row. The top cell holds the rest. About 3.4 fF of it is the 45 um run from the loads or the pair to the right edge, which is the first part of the route to the slicers. About 3 fF is the drain strips of the input pair beside their own source strips, and another 1.3 fF the same inside the quads and the dump pair, which no routing changes.

We compared the extracted summer with the schematic in the gain deck of the results above (50 ohm sources, 1.35 V common mode, all taps at code 0), with 55 fF on each output (three slicers and the 10 fF route). The extracted netlist is the one that signoff simulates (run folder lay2/ac/after, on the netlist of lay2/signoff-1). The earlier layout gave 3.25, 2.64 and 4.01 GHz in the same deck (run folders acfinal/ac55 and lay2/ac/before).

| 55 fF per output | tt | ss | ff |
|---|---|---|---|
| bandwidth, schematic (GHz) | 4.48 | 3.63 | 5.55 |
| bandwidth, extracted (GHz) | 3.35 | 2.72 | 4.13 |
| gain at 800 MHz, schematic | 1.302 | 1.265 | 1.360 |
| gain at 800 MHz, extracted | 1.303 | 1.256 | 1.370 |
| DC gain, schematic / extracted | 1.324 / 1.344 | 1.303 / 1.319 | 1.375 / 1.398 |

The drawn wiring lowers the output pole by 25% at every corner. At 800 MHz, the Nyquist frequency, the gain moves by 1% at most, and the DC gain rises by 1.5%.

### Schematic and extraction

The summer bench on the extracted netlist (run folder lay2/signoff-1, the signoff run of signoff/summer.toml on the final layout) against the schematic with the same tap drivers (run folder taps2/sim-sch-4, settling) and the Results table above (LSBs and full scale). The h2 LSB is from the earlier layout (run folder full1/summer). Every other extracted row is the same to the last digit on both layouts.

| Figure | tt | ss | ff |
|---|---|---|---|
| h2 settling, schematic, rise / fall (ps) | 185.4 / 173.6 | 259.6 / 237.2 | 147.9 / 137.6 |
| h2 settling, extracted, rise / fall (ps) | 246.3 / 281.7 | 343.2 / 357.4 | 187.7 / 228.6 |
| h2 LSB, schematic / extracted (mV) | 2.583 / 2.607 | 2.535 / 2.557 | 2.589 / 2.585 |
| sliding full scale, schematic / extracted (mV) | 44.85 / 45.27 | 44.08 / 44.45 | 44.83 / 44.75 |
| main tail margin, extracted, lowest (mV) | 272.5 | 106.3 | 456.6 |
| output common mode, extracted (V) | 1.366 to 1.367 | 1.313 to 1.315 | 1.424 to 1.425 |
| sliding 16-cell bit margin, extracted, lowest (mV) | 220.6 | 186.7 | 210.9 |

The LSBs and the full scale move by 1% at most, because they are set by DC currents into the loads. The settling moves the most, by 40 to 120 ps, and the output pole (25% lower, table above) takes most of that. The operating point does not move. The h2 row is met at every corner with 42 ps to spare at ss. Against the earlier layout the rising step settles 22 to 28 ps sooner at every corner, and the falling one 9.5 ps sooner at ss but 5 and 10 ps later at tt and ff.

### Back in the lane

We ran signoff/gumtap.toml whole with the summer's layout key, so that every lane and model bench simulated the extracted summer and every other leaf as its schematic (run folder full1/gumtap, on the layout before the steering gates and outputs were redrawn, see Steering gates and outputs below). The lane rows hold at every corner:

| Lane bench, extracted summer | tt | ss | ff |
|---|---|---|---|
| PRBS7 errors (bits compared) | 0 (162) | 0 (162) | 0 (162) |
| eye height at the summer output (mV) | 432.2 | 433.1 | 321.4 |
| model eye against the transistor eye (%) | 4.71 | 5.10 | 7.88 |
| energy (pJ/bit) | 18.8 | 16.7 | 21.2 |
| CTLE code, h2 code, sliding code and position | 7, -8, -7, 5 | 5, -7, -6, 5 | 7, 1, -4, 5 |
| rx_err order errors (bits) | 15 | 3 | 4 |

The eye at ss with the extracted summer is 433.1 mV against the 40 mV that the specification asks. The model bench chose bring-up code 5 at ss on the extracted summer, where it chose 6 on the schematic.

Two other rows failed in that run, and the summer was redrawn and its loads shortened before the lane took it (Steering gates and outputs, Load fingers):

- The sliding candidate margin fell to 38.5, -74.8 and 178 ps at tt, ss and ff (worst of positions 3 and 8, extracted), from 243 ps at ss on the schematic with the same tap drivers (run folder hsfix/sch-ss). Probes at ss (position 3, hs_d rising, run folder hsfix/p-ext against hsfix/p-sch) show two causes. The retiming flop drives the larger driver input and the wire up the taps cell, so hs_o rises in 166 ps instead of 110 ps and hs_gn crosses 213 ps after it instead of 125 ps. The output then leaves the 1 sliding LSB band (1.45 mV) only 522 ps after hs_o instead of 254 ps, because hs_tail and hs_x4 creep back by 7 and 6 mV over 600 ps after the step. A second probe of the same runs (run folders hsfix/p-ext2 and hsfix/p-sch2) finds the source of that creep in the sign cascode's gate. On the extracted summer hs_ca dips by 20 mV (1483 to 1463 mV) 300 ps after hs_o and takes about 400 ps to return, vcas moves by 4 mV and returns over about 600 ps, and the dump node swings by 7 mV. On the schematic hs_ca moves by 4 mV and is back within 200 ps, and vcas and dump move by less than 0.5 mV. hs_ca is held only by a 0.84 um pfet from vcas, and vcas is a weak diode behind C3, so the charge that the drawn wiring couples into them from the steering and driver lines leaves slowly, and the cascode's current and the tail follow. The sliding cells carry 2.9 uA each, about half the h2 cells' current, so their tail and cell nodes also recover more slowly than the h2 DAC's. Copies of the extracted ss deck with the wire capacitors of chosen nets scaled (run folder cure) then showed that the steering gate lines were the main load. Halving the wiring of hs_gn, hs_gp, hs_np and hs_nn moved position 3 from -57 / -43 ps (rise / fall) to +33 / +125 ps, and halving the cell nodes as well gave +98 / +140 ps. More capacitance on hs_ca, hs_cb or vcas, a stronger vcas or wider driver devices did not help. The slow steering edges kick the tail and cell nodes at each step, and those recover over about 500 ps. With the steering gates and outputs redrawn (below) the margin is 241, 80.3 and 313 ps at tt, ss and ff on the slide_mux bench with the extracted summer (run folders lay2/sm-tt-3, lay2/sm-ss-3 and lay2/sm-ff-3).
- At ff one of the six echo placements missed (cursor_hits 5, model bench). The lower output pole raises the positive tail at 3 UI after the CTLE from 4.3 to 7.6 mV at code 7 (budget 3.0 mV), and with the echo at 8 UI (-6.0 mV at its cursor) the logic placed the tap at cursor 3. This is the ff tail budget that signoff/pending already lists, made worse by the drawn wiring. The redraw raises the output pole by 3% only, so we expect this miss to remain.

Less wiring on the steering gates, with faster edges, cleared the sliding candidate margin, and the 4.5 um load fingers brought the output pole back near the schematic's. signoff/gumtap.toml now carries the summer's layout key, so every bench that contains a summer simulates its extracted netlist. The fresh-clone CI run on 2ab6c63 met every lane and model row on it:

| Lane bench, extracted summer with 4.5 um loads | tt | ss | ff |
|---|---|---|---|
| PRBS7 errors (bits compared) | 0 (162) | 0 (162) | 0 (162) |
| eye height at the summer output (mV) | 365.0 | 371.4 | 281.8 |
| model eye against the transistor eye (%) | 4.04 | 4.61 | 3.16 |
| energy (pJ/bit) | 19.88 | 17.44 | 22.62 |
| CTLE code, h2 code, sliding code and position | 7, -7, -6, 5 | 5, -6, -5, 5 | 7, -1, -4, 5 |
| rx_err order errors (bits) | 11 | 2 | 3 |
| echo placements (model bench, of 6) | 6 | 6 | 6 |
| sliding candidate margin, worst (ps) | 256.0 | 117.3 | 338.0 |

The eyes are 12 to 16% under those of the earlier layout, in line with the summer's lower gain, and the energy rises by 0.7 to 1.4 pJ/bit with the summer's current. At ff the tail at 3 UI is 3.62 mV at code 7 (budget 2.54 mV), and the echo at 8 UI is placed. In the same run the slicer bench gave no figure for ff sample 3, because the lower gain had narrowed its ramp at the summer output (slicer notes, Ramp span on the extracted summer).

### Tap drivers

The first drawn summer_taps put each DAC's inverter and NAND driver in the logic row at its bottom edge, about 40 um under the steering quad. The steering gates carried 21 to 22 fF of wiring each (8.6 fF to vdd, 7.3 fF to vss, 3.6 fF to each other), so at ss h2_gp crossed 50% 233 ps after h2_d (116 ps on the schematic) and h2_gn 422 ps after it (194 ps). The extracted h2 step settled in 830 ps (rise) and 671 ps (fall) at ss, against 284 and 250 ps on the schematic.

We made three changes:

- Each driver now sits in the switch row between the enable switches and the sign cascodes, so only h2_d (from its flop) and the static code lines run up the cell. The gp and gn wiring fell to 11 to 13 fF, and this step alone gave 499 and 417 ps at ss (run folder taps2/sim-ss-1).
- The tracks of gp and gn are never neighbours where they overlap, nor are those of a DAC tail and the dump line, or of ca and cb. The d columns keep two free column positions on each side, the other switching columns and the ca and cb columns one. h2_tail went from 18.9 to 16.7 fF, h2_d from 18.6 to 12.6 fF, and the coupling between h2_ca and h2_cb from 9.7 to 5.4 fF.
- The drivers were resized as described under Tap DACs (M52 to M61 and M99 to M108). On the same wiring, sizing alone levelled off near 400 ps at ss, because d and the gates carry the added device load.

| Extracted, summer bench | tt | ss | ff |
|---|---|---|---|
| h2 settling, d rise / fall (ps) | 274.7 / 276.5 | 366.0 / 366.9 | 215.8 / 218.6 |

The other summer rows hold at every corner (run folder taps2/sim-5). At ss (d rising) the probes give h2_gp at 127 ps, h2_gn at 199 ps and the output zero crossing at 213 ps after h2_d. The output overshoot is 1.3 mV, h2_tail rises to 484 mV while both gates are high and dips to 433 mV from 452 mV, and h2_x4 dips to 362 mV from 373 mV. The rest of the gap to the schematic is mainly the output pole. In copies of the ss deck, removing the output wiring from the extracted netlist lowers the figure by about 55 ps, and removing the gp and gn wiring by about 25 ps. Splitting each 6 um pfet into two 3 um devices, which keeps the switch row at the height of the sign cascodes, gave 414 ps at ss and was dropped (run folder taps2/sim-ss-5). The redraw below splits them again, together with the other changes that it needs to pay off.

### Steering gates and outputs

The drivers above still left the steering gates at 12 to 16 fF each, and the sliding candidate margin at -74.8 ps at ss (Back in the lane). We redrew the switch row and its two channels so that the gate lines and the outputs carry less wiring:

- gp stays in the channel above the switch row and gn in the channel under it, so neither needs a metal4 column and the two never run side by side. The drain strips on gp are contacted at their top end. The devices gated by gn (the middle pair of each quad and the two cross-coupled devices gated by gn) are drawn with their gate contact at the bottom. A stub that passes a gate contact steps 0.2 um sideways, out of its device.
- The driver devices on gp and gn sit between the sign cascodes and the rest of the driver, the pfets first and the cross-coupled nfets next to them. Each lower NAND device sits beside its upper one, so np and nn are a device long.
- The 6 um pfets, the inverter devices and the 4 um sign cascodes of the h2 DAC are drawn as two parallel halves that face each other on their drains. The switch row is then 3.81 um high instead of 6.81 um, which shortens every stub and column across it. The schematic is unchanged, and LVS adds the halves.
- In every channel the tracks are packed by rank, nearest their row first: the steering gates, the NAND stacks, the outputs, the tails and cell nodes, then d and db. A steering gate has no track beside it where it overlaps another segment, and outp and outn are never neighbours.
- The outputs leave their track under the switch row on metal4 columns that run through the top of summer_taps and on through the top cell to the pair and the loads. The metal2 jogs between the taps pins and the metal3 columns beside the pair are gone.

The common-centroid order of the cells, the dummies and the quads' order are unchanged. Wiring per net before and after the redraw (sum of the wire capacitors of each net in the extracted summer, run folders lay2/sm-ss-0 and lay2/signoff-1):

| Net | Before (fF) | After (fF) |
|---|---|---|
| hs_gn / hs_gp | 13.1 / 15.6 | 8.4 / 8.1 |
| hs_gn to hs_gp | 2.4 | 0.57 |
| hs_np / hs_nn | 6.7 / 5.6 | 3.1 / 3.5 |
| h2_gn / h2_gp | 13.5 / 12.2 | 8.8 / 8.7 |
| h2_gn to h2_gp | 2.4 | 0.61 |
| h2_np / h2_nn | 5.8 / 6.2 | 3.2 / 3.4 |
| hs_d / hs_db | 13.8 / 11.6 | 13.6 / 9.1 |
| h2_d / h2_db | 12.6 / 9.9 | 14.3 / 9.8 |
| hs_x4 / hs_x3 / hs_x0 | 28.9 / 18.9 / 12.0 | 23.9 / 17.7 / 11.9 |
| hs_tail / hs_ta / hs_tb | 14.8 / 5.6 / 3.0 | 13.0 / 4.6 / 3.7 |
| h2_x4 / h2_x3 / h2_tail | 28.3 / 20.6 / 16.7 | 24.3 / 18.6 / 16.7 |
| hs_ca / hs_cb / vcas | 22.5 / 22.3 / 34.8 | 19.6 / 17.9 / 30.9 |
| outp / outn | 24.5 / 23.8 | 21.8 / 23.2 |
| outp to outn | 6.8 | 5.7 |
| dump | 33.8 | 28.2 |
| all wiring | 1,170 | 1,125 |

Of the 8.4 fF left on hs_gn, about 1.7 fF is the drain strips of its 3 um devices beside their own source strips. The tail and cell nodes are as short as the order of the cells lets them be. hs_tail still runs about 36 um from the sign cascodes past the driver to the enable switches, and the x3 and x4 tracks span both cell rows.

Sliding candidate margin on the slide_mux bench with the extracted summer (worst of positions 3 and 8, both edges, at least 0 ps):

| Sliding candidate margin (ps) | tt | ss | ff |
|---|---|---|---|
| earlier layout | 38.5 | -74.8 | 178 |
| redrawn, position 3 rise / fall | 281.1 / 246.2 | 114.3 / 127.7 | 368.0 / 323.1 |
| redrawn, position 8 rise / fall | 256.2 / 241.0 | 80.3 / 127.7 | 353.1 / 313.0 |
| redrawn, worst | 241.0 | 80.3 | 313.0 |

The earlier figures at tt and ff are from the lane run (full1/gumtap), the one at ss is repeated in run folder lay2/sm-ss-0. The redrawn figures are from run folders lay2/sm-tt-3, lay2/sm-ss-3 and lay2/sm-ff-3. On the way, with gp and gn both in the channel above the row (drains contacted from above, no columns), the margin at ss was 25.3 ps (lay2/sm-ss-1). Moving gn under the row gave 75.3 ps (lay2/sm-ss-2), and the output columns then 80.3 ps.

The outputs came down much less than the gate lines. Most of what is left is fixed by the floorplan and the devices: the run from the loads or the pair to the right edge (3.4 fF each), the drain strips beside their own source strips in the pair, the quads and the dump pair (about 4.3 fF each), and the track that joins both quads and the dump pair under the switch row. The output pole rose by 3% (table under Wiring capacitance), so the ff echo placement that missed in the lane run is expected to miss still.

### Load fingers

With the redrawn gates the extracted summer still had its output pole 25% under the schematic's, and on the earlier layout that cost one echo placement at ff (Back in the lane). The output wiring is mostly fixed by the floorplan, so we shortened the load fingers from 6 um to 4.5 um instead, in the schematic and the layout together. The replica load is four of the same fingers, so the loop raises every tail and DAC current by the same 1/0.75. The output common mode and both LSBs stay where they were, because each is a current times a load finger. The pole rises by the ratio of the loads, and the gain falls by less, because the pair is degenerated.

| Extracted, 55 fF per output | tt | ss | ff |
|---|---|---|---|
| bandwidth, 6 um fingers (GHz) | 3.35 | 2.72 | 4.13 |
| bandwidth, 4.5 um fingers (GHz) | 4.38 | 3.62 | 5.34 |
| DC gain, 6 um / 4.5 um | 1.344 / 1.130 | 1.319 / 1.114 | 1.398 / 1.167 |
| gain at 800 MHz, 6 um / 4.5 um | 1.303 / 1.106 | 1.256 / 1.078 | 1.370 / 1.152 |
| summer and bias cell supply current, 6 um / 4.5 um (mA) | 1.87 / 2.35 | 1.49 / 1.86 | 2.34 / 2.93 |

The 6 um gain and bandwidth are from lay2/ac/after. The rest is from run folders rload/drawn and rload/cur, on the netlist that signoff extracted from each layout (lay2/signoff-1 and rload/summer-signoff). On the schematic with 4.5 um fingers the pole is 5.75, 4.74 and 7.05 GHz (rload/sch, 55 fF). A 5.1 um finger, tried by editing the resistors of the extracted netlist, gave 3.19 and 4.77 GHz at ss and ff (rload/e51-ss and e51-ff). The ff pole with 4.5 um fingers is within 4% of the 5.55 GHz that the schematic gave with 6 um fingers, where every echo was placed.

The summer now draws about 2.29, 1.80 and 2.87 mA at tt, ss and ff (the figures above less about 60 uA for the bias cell), so it is over the plan's 2.5 mA budget at ff. Energy per bit is judged on the whole lane (README).

The summer bench on the extracted netlist with the 4.5 um fingers (run folder rload/summer-signoff, SIGNOFF PASS of signoff/summer.toml):

| Extracted, 4.5 um fingers | tt | ss | ff |
|---|---|---|---|
| h2 settling, rise / fall (ps) | 234.3 / 245.7 | 321.2 / 327.4 | 171.7 / 196.6 |
| h2 LSB (mV) | 2.642 | 2.541 | 2.635 |
| main tail margin, lowest (mV) | 224.8 | 56.7 | 413.5 |
| output common mode (V) | 1.363 to 1.364 | 1.315 to 1.318 | 1.421 |
| sliding full scale (mV) | 45.98 | 44.43 | 45.81 |
| sliding 16-cell bit margin, lowest (mV) | 208.5 | 120.2 | 231.4 |

The larger currents settle the h2 step 12 to 30 ps sooner. They also take about 50 mV from the main tails' margin at ss and 60 mV from the sliding 16-cell bit's, because the pair's gate-source voltage and the cells' vdsat grow. Both rows are still met, but the crossed corners were not rerun with these loads, and ss_hot_rc_low left the sliding 16-cell bit only 94 mV on the 6 um loads (corner notes).

## Design notes

- Our first drive formed d XOR sign with pass-gate muxes in front of a single steering pair. The gates moved 150 ps after d and crossed low, so the DAC tail collapsed and the h2 step took 420 ps to settle. We moved the sign into the choice of pair and drove the gates from the cross-coupled NAND pair.
- The sliding DAC carried only 24 uA in its first cut. After each step the cell network (roughly 30 fF) recharged through the steering device with a time constant near 150 ps and left an overshoot of 1 LSB. We put the sign device gates on vcas so that these devices run as cascodes, and the tt settling dropped from 341 ps to 226 ps. A lower vcas (1.2 V) isolates better but starves the enabled cells and compresses the full scale, so vcas is kept near 1.45 V.
- In ngspice, mult and m on the fixed-width res_high_po symbols have no effect, and the value stays that of one finger. The loads, the replica load and the divider are therefore drawn as separate instances.
- With 16 uA in the sliding diode the sliding DAC reached 18.4 mV at tt and 21.9 mV at ss, but the echo at 3 UI needs about 20 mV at tt and 26 mV at ss at the summer output, so the logic railed the tap and failed (model bench). We doubled the sliding diode's feed to 32 uA.
- The doubled feed ran about 2.5 uA through cells of W 0.42 and L 4, whose vdsat of 0.3 to 0.5 V was more than the headroom under the DAC tail, and the 0.42 um switch of the 16-cell bit dropped 0.1 to 0.16 V. The 16-cell bit sat 24 to 252 mV below saturation at every corner, and the full scale fell 4 to 20% short of 31 code-1 steps (34.8 mV at ss, 26.5 mV at ss_hot_rc_low). We redrew the sliding cells at W 2, L 2 (vdsat near 0.15 V), widened the enable switches of bits 3 and 4 to 0.84 and 1.68 um, and raised the feed to five fingers into 12 cells. The 16-cell bit now keeps 94 to 215 mV of margin.
- The loads were referenced to vdd and the tails were fixed by iref, so vdd (+-5%) and the poly sheet (+-14%) together moved the output common mode by about +-0.16 V, to 1.513 V at ff. At ss the main tails (W 1, L 0.5) sat 25 mV below saturation. The replica loop above replaced the vbn mirror, and the tails were redrawn at W 2 for a lower vdsat.

## Failures met

- The error amplifier's PMOS mirror and MP were first drawn at W 2 and 4 um, L 0.5. In this kit a pfet of W 1, L 0.5 carries only about 8 uA at 1.26 V of source-gate voltage, so the mirror diode pulled oa to 0.56 V and the input pair into triode, and pg sat at the bottom of its range with MP delivering 28 uA. rep stayed 0.2 V above vref and the output common mode went to 1.53 V at tt. The mirror is now 8 um and MP 16 um, both at L 0.25.
- The replica cascode was first 2 um wide. Its source sat at 0.09 V, so the replica tail ran in triode, the loop raised vtail until each main tail carried 1.3 mA, and the output common mode fell to 0.95 V at tt and 0.82 V at ff. At 16 um the replica tail's drain sits at 0.21 to 0.31 V.
- With vref at 3/4 of vdd the summer drew 2.56 mA at ff, over the 2.5 mA budget. vref went to 7/9 of vdd, which cut the ff current to 2.33 mA and raised the common mode by about 45 mV. The h2 feed went from five to six fingers and the sliding feed from four fingers into 11 cells to five into 12, to hold both LSBs.
- The larger h2 feed left the h2 16-cell bit 19 mV below saturation at ss_hot_rc_low. The h2 cells were redrawn at W 2 (from W 1), which gives 61 mV there.
- The slicer bench at ff, with this summer in front of the slicer, lost 3 of its 20 samples to a false operating point from true gmin stepping, with vbn and the CTLE outputs near 0 V (corner notes). Source stepping failed there too, and the bench now starts from nodesets at the tt point on every node and checks its operating point (slicer notes). The loop itself has no second state: a power-up from 0 V reaches the same point.
- The first layout runs broke the kit's rules. Via pads were narrower than both decks' enclosure, short metal1 and metal3 pads missed the minimum area, the metal3 tracks under via2 pads notched, and taps in the DAC rows lay more than 15 um apart (LU.2, LU.3). The pads were widened, the tracks made 0.38 um wide with a minimum length, and taps placed every 14 um or less.
- LVS first found sn split in two, because the via on RDEG's top head sat off the sn track, and inp shorted to vss, because a ring tie crossed a gate via stack. The track was extended over the head and the tie now starts at the ring.
- The first extraction coupled outp to outn by 7.0 fF and inp to inn by 8.2 fF in the top cell. Separating the output exits and running vss lines beside the inputs brought them to 3.8 and 2.6 fF.
