# Digital leaf cells

The lane's digital cells are static CMOS at L = 0.15 with no standard cells. They are the decision latch (mux_latch), the history and capture flop (dff), the sliding tap selector (slide_mux), the clock divider (div) and the per-phase clock buffer (clkbuf). Every cell carries its own wire estimate as a cw_ capacitor.

## Cells

**dff** is a static master-slave flop with transmission gates. The master is open while clk is low and the slave while clk is high. One local inverter makes cb, and the clk pin drives the other gate of each pair directly, so the n side of the slave gate starts moving s1 before cb falls. q comes from an inverter on the slave node, which gives clean edges into the next flop and the slide_mux. Both latches have minimum clocked keepers, so the flop holds at any clock rate.

**mux_latch** has two clocked input stages (one for a, one for b) that drive the latch node l, and an output inverter that drives q. In each stage the data devices sit next to l and wide enable devices sit at the rails, so the data path has no transmission gate. The enables are NAND(sela, clk) and its inverse (and the same for b). sela = fa or (sel and not fb), so fa wins when both force inputs are high. A minimum keeper holds l while clk is low.

| fa | fb | sel | q follows |
|---|---|---|---|
| 1 | x | x | a |
| 0 | 1 | x | b |
| 0 | 0 | 1 | a |
| 0 | 0 | 0 | b |

**slide_mux** decodes s2s1s0 with static NOR gates into six one-hot enables. The enabled transmission gate connects the flop output to node x, and two inverters drive y. Codes 5, 6 and 7 all pick d8.

**div** has four flops of the dff structure on a shared local clock (ckb, cki), so the ck pin sees one inverter. ft toggles and fc takes t, so tb is the complement of t from the same edge. A two-bit Johnson counter (f0, f1) steps only on the edges where t is low, so clk100 rises on the same ck edge as clk400. Every state of the four flops is part of the cycle or leaves it on the first edge, so no reset is needed. clk400, clk400b and clk100 are buffered from the slave nodes, which all carry the same load. The clk400b stage has a stronger n device because its load is twice that of clk400, and this lines up its falling edge with the rise of clk400.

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
| slide_mux | d3 to d8 | in | history positions 3 to 8 |
| | s0, s1, s2 | in | static position code |
| | y | out | selected position |
| div | ck | in | 800 MHz clock from a clkbuf |
| | clk400, clk400b | out | ck/2 and its complement |
| | clk100 | out | ck/8, rises with clk400 |
| clkbuf | in, out | in, out | one clock phase |

Every cell also has vdd and vss.

## Wire estimates and pin loads

| Cell | cw_ | Basis |
|---|---|---|
| dff | cw_q 2 fF | about 15 um of met1 to the next flop and the slide_mux |
| mux_latch | cw_q 5 fF | about 35 um of met2 to the other half, a flop and the summer |
| slide_mux | cw_y 3 fF | about 20 um of met2 to the summer XOR |
| div | cw_clk400b 20 fF | about 130 um of met2 at 0.15 fF/um along ten capture flops |
| clkbuf | cw_out 30 fF | about 200 um of met2 at 0.15 fF/um to 3 slicers, 1 latch and 12 flops |

Pin capacitances at tt come from the charge drawn over one edge through 50 ohm.

| Pin | fF |
|---|---|
| dff clk | 9.3 |
| dff d, master open / closed | 13.8 / 1.6 |
| mux_latch a or b, selected | 7.5 |
| mux_latch sel | 3.0 |
| mux_latch clk | 13.8 |
| slide_mux d, selected / idle | 15.0 / 1.6 |
| div ck | 6.8 |
| clkbuf in | 34.6 |

## Results

The figures come from plain ngspice transients with the signoff model headers (one thread). Clocks and data come from 50 ohm sources with 50 ps ramps, and static inputs come through 1 kohm. Delays run from the 50% point at the cell pin to the 50% point at the output.

- The dff drives 8 fF. Setup and hold were swept in 5 ps steps, and they are the limits where clock to q grows by 10%.
- The mux_latch drives a second mux_latch's sel pin, a dff with its master open (its clock held low) and 3 fF for the summer XOR.
- Every slide_mux input comes from a dff clocked at 800 MHz with 5 fF extra on its q, and y has 5 fF. All eight codes were checked at tt.
- The div gets 800 MHz on ck, clk400 and clk100 each have 50 fF, and clk400b drives ten dff clock pins. Six power-up states were forced with .ic on the eight latch nodes (all low, all high and four seeded random states), and each run is checked from the third ck cycle on. One run also had a clkbuf in front.
- The clkbuf is loaded with 3 x 15 fF, one mux_latch clk and twelve dff clk pins, about 200 fF with its own cw_out.

| Figure | tt | ss | ff |
|---|---|---|---|
| dff clock to q, rise / fall (ps) | 69 / 90 | 88 / 117 | 55 / 70 |
| dff setup, capture 0 / 1 (ps) | 40 / 75 | 50 / 95 | 35 / 60 |
| dff hold, capture 0 / 1 (ps) | 0 / 0 | -15 / 0 | 5 / 0 |
| mux_latch a to q, rise / fall (ps) | 95 / 102 | 123 / 126 | 81 / 87 |
| mux_latch b to q, rise / fall (ps) | 108 / 102 | 145 / 131 | 89 / 83 |
| mux_latch sel to q while clk high (ps) | 314 | 413 | 249 |
| mux_latch sel to internal select (ps) | 169 | 208 | |
| mux_latch clk to q, data waiting (ps) | 165 | 214 | 134 |
| slide_mux d to y, rise / fall (ps) | 137 / 134 | 182 / 176 | 101 / 102 |
| dff clk to slide_mux y (ps) | 231 | 306 | 176 |
| div ck to clk400 (ps) | 291 | 371 | 236 |
| div clk400 to clk400b skew, worst (ps) | 7 | 14 | 3 |
| div clk100 rise to clk400 rise (ps) | 0.6 | 0.9 | 0.4 |
| div clk400 duty | 0.51 | 0.51 | 0.51 |
| clkbuf in to out, rise / fall (ps) | 80 / 84 | 95 / 101 | 63 / 67 |
| clkbuf edge 20-80%, rise / fall (ps) | 49 / 40 | 56 / 51 | 42 / 30 |

The hold time is at most 5 ps after the clock edge, and the shortest clock to q is 55 ps (ff). Data that changes 40 ps after the edge is therefore captured correctly, and a chain of flops on one clock has at least 50 ps of hold margin. All six start states of div divide correctly from the third cycle. The mux_latch force and hold cases pass at every corner.

At tt, clkbuf draws 0.68 mA with its load and div draws 0.34 mA with its outputs loaded. The lane should add the clkbuf delay above to the sampling phase.

## Budgets missed

- mux_latch, a or b to q, is 126 ps (145 ps for b rising) at ss against 120 ps. At tt it is 95 to 108 ps. The worst case is b rising while a is low, because the idle branch's p-side node stays connected to l and adds about 3 fF. The h1 loop at ss is then 200 + 145 = 345 ps against 440 ps.
- mux_latch, sel to q while clk is high, is about 400 ps at ss. This path does not occur in the lane, because sel comes from the other half's latch, which is opaque while this one is open. What counts is that the select decode settles before this latch opens. At ss the other half's q moves up to 345 ps into this latch's low phase, and the decode needs 210 ps, so it is done about 70 ps before the latch opens.
- slide_mux, d to y, is 137 ps at tt and 182 ps at ss against 80 ps. The flop plus mux is 231 ps at tt and 306 ps at ss against 200 ps. At ss this leaves the sliding DAC 320 ps of the UI instead of the 350 ps it needs. We did not find a non-inverting 6:1 structure with two stages and a light selected node that is faster. Wider gates add six drains to x, and clocked input stages put the idle branches' internal nodes on x.

## Design notes

- The first dff, a transmission-gate flop with 0.42 um devices and an output inverter, gave 151 ps clock to q at ss. s1 rises through the slave p device, which waits for cb, and it fights the keeper until cb falls. We sized the local clock inverter and the slave path up (cb 1.5/3, slave gate 2/4, master inverter 1.5/5).
- A dff that took q directly from the slave gate was fast into 8 fF (81 ps at ss). However, q rose in 180 ps (20-80%) at 14 fF because the series p devices are about 10 kohm um each, and the slide_mux behind it became slow. We put the output inverter back.
- A clocked-inverter master input with 0.84 um p devices needed more than 150 ps of setup to capture a 0, because the two series p devices charge m1 slowly. The master now has a transmission gate with a 2 um p device.
- A mux_latch built from an AOI22 and a latch gate took 170 to 200 ps at tt. The series p devices and the two transmission gates sit in series with large nodes. The clocked input stages, with the data devices at l and the wide enables at the rails, brought it down to 95 to 108 ps.
- Some SKY130 model bins are broken. nfet_01v8 at L = 0.15 with W = 6 nf = 4 stops with "u0 not positive" at every corner, and W = 4.5 nf = 4 stops at ss with "Pclm not positive". The same per-finger width at other totals (W = 3 nf = 2) works. Therefore every W and nf combination used in these cells was checked for drive current at tt, ss and ff before the final runs.
- With equal div buffers, clk400b lagged by 52 ps because of its heavier load and the slower rise of the slave node that drives it. Cross-coupled inverters between the two buffer chains cut the skew to 13 ps, but they moved clk400 28 ps away from clk100, so we removed them. A wider n device in the clk400b output stage gives 7 ps at tt and keeps clk100 aligned.
