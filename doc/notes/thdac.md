# Threshold DAC

The thdac sets the threshold of one slicer. It is a 9-bit current-steering DAC that pulls two poly resistors (thp and thn) down from vdd. Every cell is the same device (nfet_01v8, W 0.5, L 4) at 1.2 uA, and bit i has 2^i cells. One vbn unit (M1) sinks 25 uA from a PMOS diode of 8 fingers (W 2, L 2), and 28 fingers of the mirror (M3) feed 88 uA into a diode of 72 cells. The cells therefore run in strong inversion, and each carries about 1/21 of the bias unit. The LSB is 2 R Icell because a step moves one cell from one load to the other.

Each cell has its own switch pair (nfet W 0.42), and a local inverter makes the complement of each bit. A set bit 0 to 7 sends its cells to thn, and a set sign bit b8 sends its 256 cells to thp, so thp - thn = code x LSB in two's complement. One extra cell always goes to thp, which puts code 0 at 0 V instead of half an LSB.

- Each load is two res_high_po_1p41 of L 6 in parallel (about 0.8 kohm), the same finger as the summer's loads, so the LSB and the output common mode follow the summer's poly. They are drawn as separate instances (R1 and R3 on thp, R2 and R4 on thn), see the design notes.
- M5 and M6 (171 cells each) add a fixed current to each load, so the output common mode lands on the summer output common mode at tt.
- There is no hold capacitor. With 0.8 kohm and about 40 fF on each output, the latch's kickback decays in about 30 ps, well inside a UI, so a threshold carries nothing from one decision to the next (see the design notes).
- cw_thp and cw_thn (5 fF each) stand for about 50 um of met2 to the slicer.

| Port | Dir | Meaning |
|---|---|---|
| b0 .. b8 | in | code, two's complement, b8 is the sign; static CMOS levels |
| thp, thn | out | to the threshold pair of one slicer, thp - thn = code x LSB |
| vbn | in | bias line, one unit gate |
| vdd, vss | supply | |

## Results

All figures are from the schematic, with the slicer's half-size pairs. The DC figures come from one operating point per code, with the bias cell making vbn from 50 uA and the bits driven through 1 kohm. The common modes come from a deck that also holds a summer behind the CTLE (code 7, cal_en high, taps at zero), so the two are read in the same run.

| Figure | tt | ss | ff |
|---|---|---|---|
| LSB at the DAC output, codes +-100 (mV) | 1.900 | 2.228 | 1.622 |
| LSB at the slicer input, slicer blocks (mV) | 2.038 | 2.164 | 1.753 |
| Output at code 255 / -256 (mV) | 484.3 / -486.2 | 568.1 / -570.3 | 413.5 / -415.1 |
| Range at the slicer input, code 255 / -256 (mV) | 520 / -522 | 552 / -554 | 447 / -449 |
| INL, largest over 512 codes (LSB) | 0.012 | 0.030 | 0.012 |
| DNL, largest over 512 codes (LSB) | 0.000 | 0.001 | 0.000 |
| Smallest cell vds - vdsat, codes 0, 255 and -256 (mV) | 650 | 462 | 817 |
| Output common mode at code 0 (V) | 1.389 | 1.228 | 1.539 |
| Summer output common mode, same run (V) | 1.364 | 1.242 | 1.511 |
| Supply current at code 0 (mA) | 1.097 | 1.083 | 1.115 |
| Threshold memory, thmem (mV) | 0.94 | 0.16 | 0.16 |

Runs (under thdac/): fixture/CORNER-blocks (lane_bench.slicer_blocks on its own, 200 ohm sources, trips at codes +-100, whose threshold deck gives the DAC LSB), dc/dc-CORNER (operating points and saturation margins, dc/dc.py), dc/sweep-CORNER (all 512 codes, dc/sweep.py), dc/supply-CORNER (the bias cell with and without one thdac), out-thmem-CORNER (signoff sim). The range at the slicer input is the DAC output at the end codes times the ratio of the two LSBs (1.07 at tt, 0.97 at ss, 1.08 at ff). The output rises by one step at every code at every corner, so the DAC is monotonic. The INL and DNL are those of identical cells without mismatch and say only that the cells keep their current at every code.

Headroom is judged on the cells' vds against vdsat. A cell's drain sits one switch Vgs below vdd (0.84 V at ss with the load at the common mode). At code 255 at ss the load that takes the cells falls to 0.94 V, its switches leave saturation and the cell drains drop to 0.80 V, which still leaves 462 mV above vdsat. The INL of 0.03 LSB at ss is that drop through the cells' output conductance.

The LSB follows the poly sheet, because the cell current is a fixed fraction of iref. The LSB at the slicer input is the DAC LSB times the ratio of the slicer's trip to thp - thn, which depends on the slicer's pairs and on the common-mode difference (see the slicer note). It is lowest at ss, where the thdac's common mode sits 14 mV under the summer's. Offset after trim is in the slicer note, because it is a property of the pair.

## Design notes

- The first version had one switch pair per bit. The 256-cell bit then ran its switch at 256 times the current density of the LSB switch, and the different source voltage moved the cell Vds. Through channel-length modulation this gave a DNL of -2.7 LSB at the major carry (code -1 to 0), which is exactly where the offset trim lands. We gave every cell its own switch pair, so every cell sees the same Vds.
- The first cut had 37 kohm loads (two res_high_po_0p69 of L 38.6 per side), 24 nA cells and a 0.5 pF MIM capacitor on each output. The capacitor did not hold the threshold. The gate charge of the threshold pair over a cycle depends on the decision, and on a node whose time constant (20 ns) is far longer than the clock period the threshold at the sampling instant moves by that charge over the capacitance. After 24 cycles of +150 mV at the input the trip sat at -11 mV, after 24 cycles of -150 mV at +14 mV, so an error slicer in traffic and a trim found with cal_en did not agree. A Thevenin stand-in for the DAC showed the threshold's own share of the memory (the change of thp - thn at the sampling instant) at -12 mV with 37 kohm and 0.5 pF, and within 1.2 mV for 1 to 4 kohm with no capacitor. We cut the loads to 1.6 kohm, raised the cell current 20 times to keep the LSB, and removed the capacitors.
- With 1.6 kohm the memory was still 3.3 mV at tt and 9.1 mV at ss (memory bench, runs thmem-fin-tt and thmem-fin-ss). Most of it came from the slicer's pair drains, which did not reset between decisions, so the kick into the threshold carried the last input (see the slicer note). With xa and xb precharged, a development run at ss gave 0.0 mV but tt stayed at 3.1 mV. Halving the loads again to 0.8 kohm, with the cell current doubled, gave 2.03 mV at tt, 0.16 mV at ss and 1.09 mV at ff in the memory bench (runs thmem-final2-CORNER). The kick that a threshold sees scales with the source impedance, so the loads are the knob, and the power is the price.
- With the cell current raised, the old unit device (W 0.5, L 4) moved from weak into strong inversion, which also makes the cell current depend less on temperature. The diode and the mirror were rescaled instead of the cells.
- The slicer's trip moves with the common-mode difference between its two pairs (about 4% of the threshold per 10 mV). M5 and M6 were first sized to put the output common mode on the summer's at tt (1.374 V in run dcth-final2-tt). In the present deck the summer sits at 1.364 V, and the thdac sits 25 mV above it at tt, 14 mV below at ss and 28 mV above at ff (22, -17 and 25 mV with the 22-finger mirror, runs dc/before/dc-CORNER). The thdac is low at ss because its current rises more than the summer's there (both loads are the same poly). The slicer-input LSB above includes these differences. A change in the summer's load current or resistors must be followed here.
- The mirror has 28 fingers. The LSB at the slicer input spreads by a factor of 1.23 from ff to ss, against 1.67 across the window, so the step was set to leave about the same margin at both ends: 0.25 mV above the floor at ff and 0.34 mV under the ceiling at ss, with tt near the middle. The 25 fingers that a 12% rise would give leave ff only about 0.05 mV above the floor. M5 and M6 were cut from 288 to 171 cells with it, so the current in the loads, and with it the common mode, stays within 3 mV of the 22-finger sizing.
- A thdac draws 1.10 mA at tt (run dc/supply-tt, 1.086 mA with the 22-finger mirror): the bias unit, 88 uA in the cell diode, about 620 uA in the cells and 420 uA in the common-mode sinks. The six in the lane take 6.6 mA, about 7.4 pJ/bit at 1.6 Gb/s, where the first cut's took 0.3 mA. The first lane used about 11 pJ/bit of its 28.
- We first drew each load as one resistor instance with mult = 2. In a deck that held only thdacs and the bias cell, ngspice applied the multiplier on the transistors but not on the kit's resistor subcircuit, so the loads were 1.6 kohm with the doubled cell current: the LSB doubled (2.93 mV at the DAC output, codes +-100) and the common mode fell to 0.98 V. In a deck that also held a summer (whose res_high_po_1p41 have mult = 1) the same netlist gave 0.8 kohm. Two separate instances per side give the same result in every deck (1.493 mV and 1.386 V at tt without a summer). Other cells that use mult on the kit's resistors (rx_term, ctle) may depend on the deck in the same way.

## Failures met

- **Slicer-input LSB under the floor at ff.** The slicer's half-size pairs with neutralisation dummies kick less into the thresholds, so the ratio of the trip to thp - thn fell and the data slicers' LSB at ff dropped to 1.362 mV, with a range of about +-349 mV at the slicer input (run neutral/fixture/ff-bothsmall-blocks). The mirror M3 was raised from 22 to 28 fingers and M5 and M6 cut to 171 cells, which gives 1.753 mV and +-447 mV at ff (run fixture/ff-blocks).
