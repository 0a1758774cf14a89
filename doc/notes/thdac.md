# Threshold DAC

The thdac sets the threshold of one slicer. It is a 9-bit current-steering DAC that pulls two poly resistors (thp and thn) down from vdd. Every cell is the same device (nfet_01v8, W 0.5, L 4) at 0.95 uA, and bit i has 2^i cells. One vbn unit (M1) sinks 25 uA from a PMOS diode of 8 fingers (W 2, L 2), and 22 fingers of the mirror feed 69 uA into a diode of 72 cells. The cells therefore run in strong inversion, and each carries 1/26 of the bias unit. The LSB is 2 R Icell because a step moves one cell from one load to the other.

Each cell has its own switch pair (nfet W 0.42), and a local inverter makes the complement of each bit. A set bit 0 to 7 sends its cells to thn, and a set sign bit b8 sends its 256 cells to thp, so thp - thn = code x LSB in two's complement. One extra cell always goes to thp, which puts code 0 at 0 V instead of half an LSB.

- Each load is two res_high_po_1p41 of L 6 in parallel (about 0.8 kohm), the same finger as the summer's loads, so the LSB and the output common mode follow the summer's poly. They are drawn as separate instances (R1 and R3 on thp, R2 and R4 on thn), see the design notes.
- M5 and M6 (288 cells each) add a fixed current to each load, so the output common mode lands on the summer output common mode at tt.
- There is no hold capacitor. With 0.8 kohm and about 40 fF on each output, the latch's kickback decays in about 30 ps, well inside a UI, so a threshold carries nothing from one decision to the next (see the design notes).
- cw_thp and cw_thn (5 fF each) stand for about 50 um of met2 to the slicer.

| Port | Dir | Meaning |
|---|---|---|
| b0 .. b8 | in | code, two's complement, b8 is the sign; static CMOS levels |
| thp, thn | out | to the threshold pair of one slicer, thp - thn = code x LSB |
| vbn | in | bias line, one unit gate |
| vdd, vss | supply | |

## Results

All figures are from the schematic. The DC figures come from one operating point per code, with the bias cell making vbn from 50 uA and the bits driven through 1 kohm. The summer's output common mode comes from a summer behind the CTLE with its input nulled, in the same run.

| Figure | tt | ss | ff |
|---|---|---|---|
| LSB at the DAC output, codes +-100 (mV) | 1.493 | 1.750 | 1.276 |
| LSB at the slicer input, lane fixture (mV) | 1.700 | 1.663 | 1.506 |
| Output at code 255 / -256 (mV) | 380.7 / -382.2 | 446.2 / -447.9 | 325.4 / -326.6 |
| Output common mode at code 0 (V) | 1.386 | 1.226 | 1.536 |
| Summer output common mode, same run (V) | 1.374 | 1.256 | 1.520 |

The DAC figures come from runs dcth-final2-CORNER, the slicer-input LSB from the lane bench's slicer_blocks run on its own (runs lanecheck/CORNER). At the slicer input the range is the DAC range times the same ratio (1.14 at tt, 0.95 at ss, 1.18 at ff), about +-435 mV at tt, +-425 mV at ss and +-385 mV at ff. The ratio is lowest at ss, where the thdac's common mode sits 30 mV under the summer's. The ff LSB lies only 0.4% above the 1.5 mV floor, so one more mirror finger (M3 at 23) would centre the window better; it has not been run. Monotonicity over all 512 codes was shown for the first cut's cells with one switch pair each, which this version keeps; a full 512-code sweep of this version was not completed.

The LSB follows the poly sheet, because the cell current is a fixed fraction of iref. The LSB at the slicer input is the DAC LSB times the ratio of the slicer's trip to thp - thn, which the lane bench measures with its own slicer fixture (see the slicer note). Threshold memory and the offset after trim are in the slicer note, because they are properties of the pair.

## Design notes

- The first version had one switch pair per bit. The 256-cell bit then ran its switch at 256 times the current density of the LSB switch, and the different source voltage moved the cell Vds. Through channel-length modulation this gave a DNL of -2.7 LSB at the major carry (code -1 to 0), which is exactly where the offset trim lands. We gave every cell its own switch pair, so every cell sees the same Vds.
- The first cut had 37 kohm loads (two res_high_po_0p69 of L 38.6 per side), 24 nA cells and a 0.5 pF MIM capacitor on each output. The capacitor did not hold the threshold. The gate charge of the threshold pair over a cycle depends on the decision, and on a node whose time constant (20 ns) is far longer than the clock period the threshold at the sampling instant moves by that charge over the capacitance. After 24 cycles of +150 mV at the input the trip sat at -11 mV, after 24 cycles of -150 mV at +14 mV, so an error slicer in traffic and a trim found with cal_en did not agree. A Thevenin stand-in for the DAC showed the threshold's own share of the memory (the change of thp - thn at the sampling instant) at -12 mV with 37 kohm and 0.5 pF, and within 1.2 mV for 1 to 4 kohm with no capacitor. We cut the loads to 1.6 kohm, raised the cell current 20 times to keep the LSB, and removed the capacitors.
- With 1.6 kohm the memory was still 3.3 mV at tt and 9.1 mV at ss (memory bench, runs thmem-fin-tt and thmem-fin-ss). Most of it came from the slicer's pair drains, which did not reset between decisions, so the kick into the threshold carried the last input (see the slicer note). With xa and xb precharged, a development run at ss gave 0.0 mV but tt stayed at 3.1 mV. Halving the loads again to 0.8 kohm, with the cell current doubled, gave 2.03 mV at tt, 0.16 mV at ss and 1.09 mV at ff in the memory bench (runs thmem-final2-CORNER). The kick that a threshold sees scales with the source impedance, so the loads are the knob, and the power is the price.
- With the cell current raised, the old unit device (W 0.5, L 4) moved from weak into strong inversion, which also makes the cell current depend less on temperature. The diode and the mirror were rescaled instead of the cells.
- The slicer's trip moves with the common-mode difference between its two pairs (about 4% of the threshold per 10 mV). The output common mode is set with M5 and M6 to the summer's at tt. It sits 35 mV low at ss, because the thdac's current rises more than the summer's there (both loads are the same poly). A change in the summer's load current or resistors must be followed here.
- A thdac draws 1.09 mA at tt (two thdacs and the bias cell took 2.22 mA from vdd in run q1b): the bias unit, 69 uA in the cell diode, 490 uA in the cells and 550 uA in the common-mode sinks. The six in the lane take 6.5 mA, about 7.3 pJ/bit at 1.6 Gb/s, where the first cut's took 0.3 mA. The first lane used about 11 pJ/bit of its 28.
- We first drew each load as one resistor instance with mult = 2. In a deck that held only thdacs and the bias cell, ngspice applied the multiplier on the transistors but not on the kit's resistor subcircuit, so the loads were 1.6 kohm with the doubled cell current: the LSB doubled (2.93 mV at the DAC output, codes +-100) and the common mode fell to 0.98 V. In a deck that also held a summer the same netlist gave 0.8 kohm. The summer's own wrappers do not let m through, so that deck must also have called the generic res_high_po with m, as the CTLE ahead of the summer does. ngspice passes m through a wrapper only in such a deck (rx_pad notes). Two separate instances per side give the same result in every deck (1.493 mV and 1.386 V at tt without a summer). rx_term and the CTLE put m on the generic res_high_po itself, which holds in every deck (resmult bench, rx_pad notes).

- An attempt against the slicers' kickback halved the slicer's pairs, which lowered the trip's ratio to thp - thn and left the ff LSB at the slicer input at 1.362 mV. The mirror was then raised from 22 to 28 fingers (and the common-mode sinks cut from 288 to 171 cells to keep the load current), which gave 2.038 / 2.164 / 1.753 mV at tt / ss / ff and a range of at least +-447 mV, monotonic over all 512 codes (runs thdac/fixture/CORNER-blocks and thdac/dc/sweep-CORNER, schematic). The attempt was not kept (slicer notes), so the thdac is back at 22 fingers.

