# Digital leaf cells

The lane's digital cells are static CMOS at L = 0.15 with no standard cells. They are the decision latch (mux_latch), the history and capture flop (dff), the position selector (slide_mux), the clock divider with its reset synchroniser (div) and the per-phase clock buffer (clkbuf). Every cell carries its own wire estimate as a cw_ capacitor, and every device has its sizing reason beside it in the schematic.

## Cells

**dff** is a static master-slave flop with transmission gates. d goes through one small inverter before the master gate, so the chain, the slide_mux and the capture never see the master's large inverter. The master holds m1 with a minimum clocked keeper and drives the slave gate through two inverters (a small one for the keeper and a 5/2 um stage for s1). The master is open while clk is low and the slave while clk is high. One local inverter makes cb, and the clk pin drives the other gate of each pair directly, so the n side of the slave gate starts moving s1 before cb falls. q comes from an inverter on the slave node.

**mux_latch** has two clocked input stages (one for a, one for b) that drive the latch node l, and an output inverter that drives q. In each stage the data devices sit next to l and wide enable devices sit at the rails, so the data path has no transmission gate. The enables are NAND(sela, clk) and its inverse (and the same for b). sela = fa or (sel and not fb), so fa wins when both force inputs are high. A minimum keeper holds l while clk is low.

The two-finger devices of mux_latch and slide_mux are drawn as pairs of single fingers (mult=2) with the junction areas of a shared drain, so that each finger is simulated as the device it stands for (Multi-finger devices).

| fa | fb | sel | q follows |
|---|---|---|---|
| 1 | x | x | a |
| 0 | 1 | x | b |
| 0 | 0 | 1 | a |
| 0 | 0 | 0 | b |

**slide_mux** decodes s2s1s0 with static NOR gates into six one-hot enables. The enabled transmission gate connects its input to node x, and two inverters drive y. Codes 5, 6 and 7 all pick d8.

**div** has four flops of the dff structure on a shared local clock (ckb, cki), so the ck pin sees one inverter. ft toggles and fc takes t, so tb is the complement of t from the same edge. A two-bit Johnson counter (f0, f1) steps only on the edges where t is low, so clk100 rises on the same ck edge as clk400. clk400, clk400b and clk100 are buffered from the slave nodes, which all carry the same load. The clk400b stage has a stronger n device because its load is twice that of clk400, and this lines up its falling edge with the rise of clk400.

The divider's reset comes from rst_n through a two-flop synchroniser on the same local clock. Both synchroniser flops clear at once when rst_n falls, and their output (rs, rsn) forces the four divider flops through a NAND or NOR in place of the master and output inverters. In reset, clk400 and clk100 are low and clk400b is high. After rst_n rises, the first synchroniser flop takes it on the next ck edge, the second on the edge after, and rs falls shortly after that second edge while the divider's masters are closed. The reset state (t = 0, tb = 1, j0 = 1, j1 = 0) is one that the flops hold by themselves, so the release makes no glitch, and the divider's first edge is the third ck edge after the release. On that edge clk400 and clk100 both rise, and each then runs a full period. The word phase is therefore fixed by the ck edge on which rst_n is taken.

Note that clk100 stops while rst_n is low. The logic must therefore drive rst_n from its own asynchronous reset, never from a state that needs clk100 to leave reset.

**clkbuf** is two inverters (8/20 um and 16/40 um). Its first stage puts 35 fF on the 50 ohm source, which costs about 2 ps.

## Ports

| Cell | Port | Dir | Meaning |
|---|---|---|---|
| mux_latch | a, b | in | slicer A and B decisions |
| | sel | in | the other half's latest decision |
| | clk | in | this half's clock, transparent while high |
| | fa, fb | in | static force to a or to b |
| | q | out | decision |
| dff | d, clk, q | in, in, out | rising-edge flop |
| slide_mux | d3 to d8 | in | inputs of history positions 3 to 8 |
| | s0, s1, s2 | in | static position code |
| | y | out | selected input |
| div | ck | in | 800 MHz clock from a clkbuf |
| | rst_n | in | asynchronous reset, active low, released on a ck edge inside |
| | clk400, clk400b | out | ck/2 and its complement |
| | clk100 | out | ck/8, rises with clk400 |
| clkbuf | in, out | in, out | one clock phase |

Every cell also has vdd and vss.

## History chains and sliding candidates

Each chain holds positions 2 to 6 (rx_lane, ep2 to ep6 on ck180 and op2 to op6 on ck0). The sliding tap does not read a position directly. Each half's slide_mux picks among the inputs of positions 3 to 8 (the other chain's position 2, then its own positions 2 to 6), and one dff on the chain's clock turns the selected input into the selected position. The summer's hs_d is that flop's q, so only a flop's clock to q lies in the 1 UI loop from the chain's clock edge to the summer's sampling edge. The mux works ahead of the edge instead. Its worst input is position 3, the other chain's position 2, which changes half a period before the edge.

The capture flops and the chain flops see only the dff's input inverter, so the chain nets carry no heavy flop load. The position map that the model reads (hs_pos to history position and sign) is unchanged, because slide_mux input dk still becomes position k at the summer.

rx_lane's ports, in order: inp inn vdd vss iref rst_n ck0 ck90 ck180 ck270, then the static codes (ctle_c, h2, hs, hs_pos, thr_e_a/b/x, thr_o_a/b/x), cal_en cal_fa cal_fb, rx_data0 to 3, rx_err0 to 3, clk400 and clk100.

## Wire estimates and pin loads

| Cell | cw_ | Basis |
|---|---|---|
| dff | cw_q 2 fF | about 15 um of met1 to the next flop and the slide_mux |
| mux_latch | cw_q 5 fF | about 35 um of met2 to the other half, a flop and the summer |
| slide_mux | cw_y 3 fF | about 20 um of met2 to its retiming flop |
| div | cw_clk400b 20 fF | about 130 um of met2 at 0.15 fF/um along eight capture flops |
| clkbuf | cw_out 30 fF | about 200 um of met2 at 0.15 fF/um to 3 slicers, 1 latch and up to 11 flops |

Pin capacitances come from the charge drawn over one edge through 50 ohm. The dff d pin was measured at ss in the dffc runs (see Results), and the others at tt on the first-cut cells. The mux_latch a and b pins were not measured again after the data devices were resized for the ss budget. Their gate width went from 6.1 to 6.0 um (p 4.5 to 4.0 um, n 1.6 to 2.0 um), so the table value still holds to within a few percent. The dff clk pin has not been measured again since its master gate's p device went from 2 to 1.2 um, so it is now somewhat below the first-cut value.

| Pin | fF |
|---|---|
| dff clk | 9.3 |
| dff d, clock low / high, ss | 2.6 / 2.7 |
| mux_latch a or b, selected | 7.5 |
| mux_latch sel | 3.0 |
| mux_latch clk | 13.8 |
| slide_mux d, selected / idle | 15.0 / 1.6 |
| div ck | 6.8 |
| clkbuf in | 34.6 |

## Results

Every figure below, except the first-cut table, comes from the schematics through the signoff model header and its start-up file (ngbehavior=hsa), one thread. Clocks and data come from 50 ohm sources with 50 ps ramps, and static inputs come through 1 kohm.

### Divider reset

The div bench (benches/div.sp) runs eight starts side by side, each a clkbuf and div with clk400b driving eight capture flops and 50 fF on clk400 and clk100. In each start the divider runs from its own power-up state, rst_n falls at a different phase between 1.0 and 3.6 ns, and rst_n rises five periods after the first ck90 edge at 0.3 to 0.95 of a period after a ck90 edge. A start counts as a word phase error when clk100 does not rise on the third ck90 edge after the release, when it does not rise with clk400 (within 50 ps), when its first period is off 10 ns by more than 0.1 ns, or when any output moves while rst_n is low.

| Figure | tt | ss | ff |
|---|---|---|---|
| word_phase_errors (of 8 starts) | 0 | 0 | 0 |
| first_period_ns, every start | 10.000 | 10.000 | 10.000 |
| sync_sample_ps, ck90 pin to the synchroniser's clock | 148 | 188 | 119 |

Runs: digital/out-div-tt, out-div-ss and out-div-ff (signoff sim, schematic).

### Sliding candidate

The slide_mux bench (benches/slide_mux.sp) builds both chains, the error flops, the divider with its capture flops, both slide_muxes with their retiming flops and the odd summer, all as in the lane, with the three slicers on the summer's outputs. The odd summer runs with h2 off and the sliding tap at +31. The slicers' own clock rests, so that their kickback does not enter the settling, and the sampling edge is taken from the k180 buffer output that clocks them in the lane. The two halves' slicers and latches load k0 and k180 as clock-pin capacitances (3 x 15 fF and 13.8 fF). Both latch outputs change every 2.5 ns, so each position holds every value for two periods.

- candidate_margin_ps is the time from the last exit of the summer output from its final value +-1 sliding LSB to the next k180 edge, for a rise and a fall of hs_d. The slicer's own delay after its clock pin is extra margin that the figure does not take.
- slide_mux_delay_ps is the selected input to y, 50% to 50%.
- slide_mux_slack_ps is the time from y to the retiming flop's clock pin, which must cover the flop's setup.

| Figure, positions 3 and 8, rise and fall | tt | ss | ff |
|---|---|---|---|
| candidate_margin_ps, worst (CI on 01b4f7b and 1847d45) | 341 | 228 | 410 |
| candidate_margin_ps, worst, previous summer (CI on 369485f) | 296 | 238 | 358 |
| slide_mux_delay_ps, worst | 131 | 175 | 97 |
| slide_mux_slack_ps, worst | 395 | 317 | 451 |

Runs: digital/out-slide_mux-tt, -ss and -ff (signoff sim, schematic). The candidate margins are those of the fresh-clone CI runs on 01b4f7b and 1847d45, on the present summer. The two fresh-clone CI runs on the previous summer (on 369485f) gave 296, 238 and 358 ps, and the runs named here, on earlier cells, gave 266, 168 and 333 ps.

### Position map

The posmap bench (model/position_bench.py) runs the model's own position-map deck (blocks.position_map) at each corner, so a decode error in slide_mux shows up without the long model bench. It first runs the lane bench's tap steps for the CTLE's output common mode, then puts a summer at sliding code +31 behind slide_mux with its inputs at that common mode. For each hs_pos every history input is raised alone, and the input that moves the summer output is the selected cursor, with the sign of the move. position_map_errors counts the hs_pos codes whose entry is not cursor hs_pos + 3 with a positive sign (project row sliding_position_map).

| Figure | tt | ss | ff |
|---|---|---|---|
| position_0_cursor to position_5_cursor | 3 to 8 | 3 to 8 | 3 to 8 |
| position_map_errors | 0 | 0 | 0 |
| step of the selected input (mV) | -68.0 | -69.1 | -56.9 |
| largest step of an unselected input (mV) | below 0.001 | below 0.001 | below 0.001 |
| CTLE common mode (V) | 1.401 | 1.242 | 1.553 |
| wall time of one run (s) | 7.0 | 6.6 | 11.4 |

Runs: posmap/out-tt, out-ss and out-ff (signoff sim, schematic).

The fault entry slide_mux_decode (tests/faults/slide_mux_decode.patch) enables each selection gate with the decode of the next cursor, so hs_pos k selects cursor k + 2 and hs_pos 0 selects cursor 8. On a patched copy of the schematics the bench printed the map 8, 3, 4, 5, 6, 7 at ss and position_map_errors = 6, so the row fails (posmap/out-fault-ss, schematic). Only ss was run with the fault.

### dff

The dffc runs (digital/scratch, dffchar2.py, schematic), on the dff before its sizing for the ss budget, put 26 flops on one clkbuf, about the lane's load, and each flop drives 8 fF and the d pin of a second flop. Clock to q runs from the 50% point at the flop's clk pin. Setup is where clock to q grows by 10%, and the capture limit is the latest d edge that is still taken on that clock edge, both before the clk pin.

| Figure | tt | ss | ff |
|---|---|---|---|
| clock to q, rise / fall (ps) | 90 / 112 | 125 / 149 | 68 / 85 |
| setup, capture 1 / 0 (ps) | 157 / 137 | 196 / 176 | 121 / 121 |
| capture limit, capture 1 / 0 (ps) | 77 / 117 | 96 / 136 | 61 / 101 |
| d pin, clock low / high (fF) | 2.6 / 2.6 | 2.6 / 2.7 | 2.6 / 2.6 |

No d edge later than the capture limit is taken, and the shortest clock to q is 68 ps at ff, so flops in a chain on one clock cannot race. Because the master regenerates after a late d, clock to q grows slowly from the setup point to the capture limit instead of failing at once. A mux_latch driving a history flop (h1char.py at ss, a dff d pin, a mux_latch sel pin and 15 fF on the flop's q, both flops on one heavily loaded clkbuf) shows what this means for the h1 path. With the first dff the latch's a input could change up to 560 ps after the ck180 pin edge and still be taken, with q 118 ps later than for early data. With the present dff the limit is 600 ps, and for a change at 540 ps q is 20 ps later than with the first dff.

The first mux runs (muxchar.py, schematic) gave a or b to q of 95 / 88, 129 / 111 and 73 / 71 ps (rise / fall) at tt, ss and ff.

### Leaf budgets at ss

The leaf runs (leaves/char, char.py, schematic) measure mux_latch and dff at each corner's supply and temperature through the signoff header. The mux_latch drives the lane's load (a dff d pin, a mux_latch sel pin and its 5 fF wire). For a or b to q, clk is held high and the input under test is forced. For clk to q, the data changes while clk is low. The dff deck puts 26 flops on one clkbuf driven from a 50 ohm source. Each flop drives 8 fF and the d pin of an unclocked flop, and its d toggles every cycle. Clock to q runs from the 50% point at the clk pin. The deck reproduces the first mux runs to within 1 ps at every corner. Its dff figures are within 3 ps of the dffc runs at tt and ff and 5 to 9 ps below them at ss, because it does not copy their load arrangement exactly.

We gave mux_latch wider n data devices (1.6 to 2.0 um) and n enables (3.0 to 4.0 um) and trimmed the p data devices (4.5 to 4.0 um), so the slow rising q now pulls l down through a stronger stack while the a and b pins keep their gate width. In dff the n device of q went from 1.5 to 2.6 um and the master's n driver of m2 from 1.5 to 2.0 um. Neither change touches a clk pin, so the clock buffers carry the same load.

| Figure (rise / fall, ps) | Cell | tt | ss | ff |
|---|---|---|---|---|
| mux_latch a or b to q | before | 95.4 / 87.7 | 128.6 / 111.0 | 73.5 / 70.6 |
| | paired fingers only | 95.4 / 87.7 | 130.1 / 112.0 | not run |
| | sized | 79.7 / 91.7 | 106.6 / 116.8 | 62.2 / 73.6 |
| mux_latch clk to q, data waiting | before | 165.5 / 141.6 | 223.9 / 186.5 | 126.3 / 110.1 |
| | paired fingers only | not run | 225.2 / 187.4 | not run |
| | sized | 155.0 / 144.5 | 207.8 / 190.7 | 119.5 / 112.3 |
| dff clock to q | before | 89.5 / 109.1 | 115.6 / 144.5 | 68.4 / 82.8 |
| | sized | 92.4 / 98.7 | 118.8 / 129.2 | 71.1 / 75.2 |

The average supply current of the mux deck (the latch clocked at 400 MHz with data changing every other cycle, plus its loads) rises from 55.2 to 56.4 uA at ss (2.2%), and that of the dff deck (clkbuf and 52 flops, d toggling every cycle) from 2501 to 2597 uA at ss (3.8%). In the lane at ss the energy went from 17.42 to 17.47 pJ/bit (lane-ss and lane-ss-2 below).

The sized cells were checked in the slide_mux, thmem, div and slicer benches at tt, ss and ff and in the lane at ss (all signoff sim, schematic). The model bench, the lane at tt and ff and lane_2g were not run with them.

| Figure | tt | ss | ff | CI run on da1ef12 (tt / ss / ff) |
|---|---|---|---|---|
| candidate_margin_ps, worst | 261.2 | 116.35 | 362.99 | 256.04 / 117.34 / 337.97 |
| slide_mux_slack_ps, worst | 407.6 | 337.33 | 462.48 | 395.45 / 317.48 / 450.91 |
| slide_mux_delay_ps, worst | 131.5 | 177.2 | 96.0 | 131.0 / 175.3 / 97.4 |
| threshold_memory (mV) | 0.31 | 0.47 | 0.63 | 0.16 / 0.16 / 0.16 |
| word_phase_errors | 0 | 0 | 0 | 0 / 0 / 0 |
| sync_sample_ps | 148.79 | 188.11 | 119.76 | the same |

Runs: leaves/size1/slide_mux-CORNER, thmem-CORNER and div-CORNER. The thmem bench resolves trips in steps of about 0.16 mV, and the memory moved by one to three such steps (at ff the two trips rose by 1.4 and 0.9 mV). The lane at ss (leaves/lane-ss-2) gave prbs_errors 0 of 162 bits, eye height 395.8 mV (392.8 mV in the CI run), model agreement 0.16% (0.28%), pad balance -5.856 mV (-5.854 mV) and bus_order_errors 0 (2). The bring-up code, the sliding position and the trained levels are unchanged, while the trained h1 threshold codes came out at plus and minus 19 against 21 to 23 in the CI run.

The slicer bench loads each slicer with a mux_latch. With the sized cells its worst offset after trim over the 20 samples is 5.46, 6.42 and 6.31 mV at tt, ss and ff (6.67, 6.16 and 10.75 mV in the CI run), against 12 mV (leaves/size1/slicer-tt, slicer-ss and slicer-ff). The CI run's decks of ff samples 3, 8 and 10 and tt sample 3, rerun with the sized cells swapped in (leaves/slicer), gave the same offsets as the bench, 5.62, 4.86, 6.13 and 3.78 mV (10.75, 9.50, 8.52 and 6.67 mV in the CI run). The single trips moved by up to 7.3 mV in both directions, at tt as well as at ff. The slicer notes report trips at ff that move by up to 9 mV with the ramp's levels alone, so these runs show that the rows still hold, not that the offsets improved.

### Cells not changed since the first cut

clkbuf has kept its devices. These first-cut figures (plain ngspice decks, schematic) were not run again:

| Figure | tt | ss | ff |
|---|---|---|---|
| clkbuf in to out, rise / fall (ps) | 80 / 84 | 95 / 101 | 63 / 67 |
| clkbuf edge 20-80%, rise / fall (ps) | 49 / 40 | 56 / 51 | 42 / 30 |

### Multi-finger devices

Every device with nf above 1 in clkbuf, ctle, div, mux_latch, slide_mux and summer was compared with nf single fingers of W/nf, at |vgs| and |vds| of (0.9, 0.9), (1.8, 0.1), (1.8, 1.8), (0.6, 1.8) and (1.2, 0.4) V. The table gives the worst difference of the multi-finger device's drain current per cell, over all points and over the points with |vgs| of 0.9 V and above.

| Cell | tt | ss, all / 0.9 V and above | ff, all / 0.9 V and above |
|---|---|---|---|
| clkbuf | 0.00% | +10.1% / +4.4% | -15.1% / -4.9% |
| ctle | 0.01% | +3.9% / +1.8% | -6.2% / -1.7% |
| div | 0.00% | +8.2% / +3.6% | -12.3% / -4.1% |
| mux_latch | 0.00% | +18.0% / +7.8% | -24.2% / -8.8% |
| slide_mux | 0.00% | +37.1% / +15.2% | -41.7% / -16.0% |
| summer | 0.00% | +3.9% / +1.8% | -6.2% / -1.6% |

Runs: digital/nf (nf_check.py, one operating point per device and bias through the signoff header of each corner, nf_tt.txt, nf_ss.txt, nf_ff.txt).

At tt the two agree exactly, so the model bin follows W/nf. At the corners a multi-finger device moves less than its single fingers would, most near threshold and most for narrow fingers (slide_mux's 0.5 um n gates). The cause is in the kit's continuous models: each device's threshold shift (delvto) is scaled by a narrow-width factor of the instance's W, and for a multi-finger device that is the total width, not the finger's. A multi-finger device therefore read up to 15% strong at ss and 16% weak at ff in strong inversion, which is optimistic for delay at ss.

The two-finger devices of mux_latch (ten) and slide_mux (twelve) are now drawn as single fingers of W/2 with mult=2, which the symbol passes to the instance as m. Their junction areas are those of the two-finger device with its shared drain, so only the corner shift changes. One operating point per device and bias (the five biases above, leaves/nf, nf_m_check.py) put every mult=2 device within 0.0001% of two separate single-finger instances at tt, ss and ff, while the two-finger devices that they replace differed by up to +36.9% at ss and -41.7% at ff. The other cells' multi-finger devices (clkbuf, ctle, div and summer) are not redrawn.

The redraw was checked before the sizing below (leaves/nf1, signoff sim, schematic). position_map_errors is 0 at every corner with the map 3 to 8. The slide_mux bench gave the CI run's figures exactly at tt. At ss, slide_mux_delay_ps grew by 1.3 to 1.6 ps and slide_mux_slack_ps fell by 1.0 to 1.5 ps, and every candidate_margin_ps stayed within 0.01 ps. At ff the delay fell by 0.7 to 0.9 ps. The lane at ss (leaves/lane-ss) gave prbs_errors 0 of 162 bits, eye height 395.5 mV, energy 17.42 pJ/bit and model agreement -0.67%. The div bench holds none of the redrawn cells and was not run for it. The slide_mux decode fault, carried over to the redrawn gates, still gives the map 8, 3, 4, 5, 6, 7 and position_map_errors = 6 at ss (leaves/fault-posmap-ss).

### Bench run time

The div and slide_mux benches are two of the longer jobs in CI, so their solver settings were tuned on copies of the decks of the fresh-clone CI run at tt. Each trial ran on one thread under signoff's start-up file, two at a time on the loaded machine. The CPU time is the analysis time that ngspice reports (rusage).

| Bench at tt | Settings | CPU before (s) | CPU after (s) | Figures |
|---|---|---|---|---|
| div | KLU, bypass, 12 ps maximum step (was sparse, 5 ps) | 690 | 150 | word_phase_errors and every first_period_ns as before; sync_sample_ps 148.79 against 148.47 |
| slide_mux | KLU (was sparse), 5 ps step kept | 176 | 143 | every printed figure as before |

At ss and ff the 12 ps deck (146 s and 196 s) was compared with the CI run's logs. word_phase_errors stays 0, sync_sample_ps moves from 187.80 to 188.11 ps (ss) and from 119.16 to 119.76 ps (ff), and every edge time is within 0.8 ps (ss) and 1.4 ps (ff) of the 5 ps run. first_period_ns moves in its last printed digit, because it prints as 10 only while two crossings 10 ns apart differ by less than a few femtoseconds from 10 ns. The CI run itself printed 9.99999 for three starts at ss, where the 12 ps deck prints 10 for all eight, and at ff two starts now print 9.99999.

Other settings that were tried:

- div with KLU and a 20 ps step took 130 s, but moved the first clk100 rise by 3 ps and sync_sample_ps by 1.2 ps, and three starts printed first_period_ns = 9.99999. With 50 ps and bypass (94 s) sync_sample_ps moved by 3.5 ps.
- KLU alone keeps every div figure as printed (341 s), and KLU with bypass at 5 ps (300 s) turned three first_period_ns into 9.99999. With bypass, 10 ps took 186 s and 15 ps 134 s, and 15 ps also printed 9.99999 for three starts at tt.
- slide_mux with KLU and bypass took 135 s, but moved one candidate_margin_ps from 296 to 351 ps, and KLU with a 10 ps step moved it by 4 ps at position 3. The figure ends where the summer output last leaves the 1 LSB band, so a change of a fraction of an LSB in the output can move that crossing by tens of picoseconds.
- Starting the slide_mux clocks and patterns 1.25 ns earlier, with KLU, left every figure within 0.01 ps, but the run took 152 s against 143 s, within the scatter of the loaded machine.

Runs: decktime/trials/div-base, div-klu-bp-12p, div-klu-bp-12p-ss, div-klu-bp-12p-ff, slide_mux-base and smux-klu (trials), decktime/out-div-tt2 and out-slide_mux-tt1 (signoff sim, schematic).

Both benches were later shortened where nothing is measured. In the fresh-clone CI run on da1ef12 they took 317 s (div) and 369 s (slide_mux) of CPU over the three corners, under eight jobs at a time.

- div spent its first 3.5 ns before any rst_n fell and ended 0.8 ns after the last clk100 rise that it reads. The whole reset schedule now starts two ck90 periods (2.5 ns) earlier, so every fall and release keeps its phase to ck90, and the run ends at 21.25 ns instead of 24 ns. The last second clk100 rise is at 20.68 ns (ss).
- slide_mux ran both positions to 14.5 ns, while the last settling window that it reads closes at 12 ns for position 3 and 13.25 ns for position 8 at every corner. Each run now ends half a period after its window, at 12.5 ns and 13.75 ns. A window that would pass the end sets both margins of that position to -1000 ps with a message, so the row fails instead of reading a window cut short. A copy of the tt deck that ended position 3 at 11.9 ns printed the message and -1000 ps for both margins (run folder decks/exp/smux-guard). Up to its end the transient is the one it was, so every figure is printed exactly as before.

| Figure | tt | ss | ff |
|---|---|---|---|
| div word_phase_errors, CI run / new deck | 0 / 0 | 0 / 0 | 0 / 0 |
| div first_period_ns of the eight starts, CI run | 10.0 | 10.0 | 9.99999 to 10.0 |
| div first_period_ns of the eight starts, new deck | 10.0 | 10.0 to 10.0001 | 9.99999 to 10.0 |
| div sync_sample_ps, CI run / new deck | 148.79 / 148.54 | 188.11 / 188.08 | 119.76 / 119.60 |
| div edge times less the 2.5 ns shift, largest move (ps) | 0.06 | 0.05 | 0.01 |
| slide_mux, every printed figure | as in CI | as in CI | as in CI |
| slide_mux candidate_margin_ps, worst, CI run and new deck | 256.04 | 117.34 | 337.97 |
| div accepted time points, CI run / new deck | 2,362 / 2,102 | 2,324 / 2,068 | 2,386 / 2,125 |
| slide_mux accepted time points of both runs, CI run / new deck | 6,262 / 5,662 | 6,262 / 5,662 | 6,262 / 5,662 |
| div CPU (s), CI run under load | 90 | 83 | 143 |
| div CPU (s), old deck / new deck, one job | 91 / 88 | 69 / 78 | 99 / 85 |
| slide_mux CPU (s), CI run under load | 144 | 108 | 116 |
| slide_mux CPU (s), old deck / new deck, one job | 118 / 92 | 71 / 81 | 91 / 88 |

The div figures move by less than the 1.5 ps to which the 12 ps step holds an edge. first_period_ns moves in its last printed digit as before (above). The CPU times are user time from /usr/bin/time around signoff sim, one job at a time on a machine that carried other jobs (load 6 to 8 on 8 cores). Identical runs there scattered by up to 30%, more than these changes save, so the accepted time points measure the work that went (11% for div and 10% for slide_mux).

Runs: decks/div-tt, div-ss, div-ff, slide_mux-tt, slide_mux-ss and slide_mux-ff (signoff sim on the new decks), decks/base-div-CORNER and base-slide_mux-CORNER (signoff sim on the decks before the change), all with the extracted summer in slide_mux and the schematics elsewhere.

## Budgets missed

- mux_latch, a or b to q, now meets its 120 ps at ss (116.8 ps falling, Leaf budgets at ss). Before the sizing it took 130.1 ps rising.
- slide_mux, d to y, is 175 ps at ss against the old 80 ps. With the retiming flop the slide_mux is no longer in the 1 UI loop, and its budget becomes the half period from position 3's input to the retiming edge less the flop's setup (slide_mux_slack_ps above).
- dff, clock to q, is 129.2 ps falling at ss against 120 ps in the leaf runs (144.5 ps before the sizing, 149 ps in the dffc runs), measured from a clk pin that carries 26 flops. The first cut's 117 ps came from a 50 ohm source on the clk pin and is not comparable.

## Design notes

- The first dff, a transmission-gate flop with 0.42 um devices and an output inverter, gave 151 ps clock to q at ss. s1 rises through the slave p device, which waits for cb, and it fights the keeper until cb falls. We sized the local clock inverter and the slave path up (cb 1.5/3, slave gate 2/4, master inverter 1.5/5).
- A dff that took q directly from the slave node was fast into 8 fF (81 ps at ss). However, q rose in 180 ps (20-80%) at 14 fF because the series p devices are about 10 kohm um each, and the slide_mux behind it became slow. We put the output inverter back.
- A clocked-inverter master input with 0.84 um p devices needed more than 150 ps of setup to capture a 0, because the two series p devices charge m1 slowly.
- The first dff put its 5/1.5 um master inverter on d through the master gate (13.8 fF with the master open). The capture flops then loaded op3 to op5 of the odd chain by 13.8 fF each, which left the odd sliding loop at ss with almost no margin (Design review, review of the first lane). The input inverter takes the d pin down to 2.7 fF in both clock phases, and the retiming flop takes the slide_mux out of the loop.
- A mux_latch built from an AOI22 and a latch gate took 170 to 200 ps at tt. The series p devices and the two transmission gates sit in series with large nodes. The clocked input stages, with the data devices at l and the wide enables at the rails, brought it down to 95 to 108 ps.
- The first div had no reset. It started in one of eight word alignments, and from one state its first clk100 period was 2.5 ns (Design review, review of the first lane). The two-flop synchroniser and the reset gates fixed both.
- The first div bench saved every vector with a 2 ps step. It used 2.7 GB and had not finished at tt after 11 minutes. With a 5 ps maximum step and only the measured nets saved, it took about 10 minutes at tt and 20 at ss on a loaded machine, and KLU with a 12 ps step has since cut that by a factor of 4.6 (Bench run time).
- A slide_mux bench with the odd slicers clocked put their kickback on the summer output, larger than one sliding LSB, right at the sampling edge, so the settling time always ended after the edge. The slicers now rest, and the sampling edge comes from k180.
- Scratch decks run without signoff's start-up file (ngbehavior=hsa) gave multi-finger currents up to 76% away from nf single fingers even at tt. Every figure in this note comes from decks with the start-up file.
- Some SKY130 model bins are broken. nfet_01v8 at L = 0.15 with W = 6 nf = 4 stops with "u0 not positive" at every corner, and W = 4.5 nf = 4 stops at ss with "Pclm not positive". The same per-finger width at other totals (W = 3 nf = 2) works.
- Attempt at the multi-finger bins, kept. In the kit's continuous models a multi-finger device takes the corner's threshold shift of its total width, so a two-finger device was up to 37% stronger at ss than its two fingers. We drew the two-finger devices of mux_latch and slide_mux as mult=2 pairs of single fingers (Multi-finger devices).
- Attempt at the ss budgets of mux_latch and dff, kept. At ss the rising q of mux_latch (130.1 ps) was the slow edge, because l falls through two n devices in series against the drains of the wide p data devices. Sweeps of single changes on the paired-finger cell, with the ss models but at 1.8 V and 27 C, gave -12 ps for wider n data devices, -6 ps for wider n enables, -8 ps for narrower p data devices and nothing for a wider output p device. The combination that keeps the a and b gate width (n data 2.0 um, n enable 4.0 um, p data 4.0 um) brought it to 106.6 / 116.8 ps at ss. For the dff's falling q, a wider q n device gave -11 ps, a faster cb with a larger clk pin and a wider slave gate gave nothing, and the m2 n driver took back the rise that the larger s1 load cost. The dff still misses 120 ps by 9 ps. The next step would be a stronger slave path, which loads the clk pin and so the clock buffers.
- With equal div buffers, clk400b lagged by 52 ps because of its heavier load and the slower rise of the slave node that drives it. Cross-coupled inverters between the two buffer chains cut the skew to 13 ps, but they moved clk400 28 ps away from clk100, so we removed them. A wider n device in the clk400b output stage lines the edges up and keeps clk100 aligned.
