# Threshold DAC

The thdac sets the threshold of one slicer. It is a 9-bit current-steering DAC that pulls two poly resistor loads (thp and thn) down from vdd. Every cell is the same device (nfet_01v8, W 0.5, L 4) at 24 nA, and bit i has 2^i cells. One vbn unit (M1) sinks 25 uA from a PMOS diode of 8 fingers (W 2, L 2), and one finger of the mirror feeds 3.1 uA into a diode of 128 cells, so each cell carries 1/1024 of the bias unit. The LSB is 2 R Icell because a step moves one cell from one load to the other.

Each cell has its own switch pair (nfet W 0.42), and a local inverter makes the complement of each bit. A set bit 0 to 7 sends its cells to thn, and a set sign bit b8 sends its 256 cells to thp, so thp - thn = code x LSB in two's complement. One extra cell always goes to thp, which puts code 0 at 0 V instead of half an LSB.

- Loads are two res_high_po_0p69 in series per side (38.6 um each, about 37 kohm in total).
- M5 and M6 (192 cells each) add a fixed current to each load, so the output common mode lands on the summer output common mode at every corner (both are resistor drops of mirrored currents).
- C1 and C2 (cap_mim_m3_1, 16 x 16 um, about 0.5 pF) hold thp and thn against the slicer kickback.

| Port | Dir | Meaning |
|---|---|---|
| b0 .. b8 | in | code, two's complement, b8 is the sign; static CMOS levels |
| thp, thn | out | to the threshold pair of one slicer, thp - thn = code x LSB |
| vbn | in | bias line, one unit gate |
| vdd, vss | supply | |

## Results

The DC transfer was taken over all 512 codes with one operating point per code, with the bias cell making vbn from 50 uA and the bits driven through 1 kohm. The slicer figures come from the slicer bench (see slicer.md), with the slicer inputs driven from 50 ohm at the summer output common mode.

| Figure | tt | ss | ff |
|---|---|---|---|
| LSB at the DAC output (mV) | 1.816 | 2.107 | 1.573 |
| LSB at the slicer input, 50 ohm / 550 ohm input source (mV) | 1.92 / 2.18 | 2.16 / 2.45 | 1.67 / 1.90 |
| Range, code -256 to 255 (mV) | -464.9 to 463.1 | -539.3 to 537.3 | -402.7 to 401.1 |
| Monotonic over 512 codes | yes | yes | yes |
| DNL (LSB) | -0.002 to 0.001 | -0.016 to 0.005 | -0.001 to 0.001 |
| INL, end-point line (LSB) | +-0.07 | +-0.67 | +-0.05 |
| Output common mode (V) | 1.376 | 1.219 | 1.521 |
| Summer output common mode, for reference (V) | 1.377 | 1.222 | 1.528 |
| Supply current (uA) | 49.3 | 48.6 | 50.3 |

Transfer at tt:

| Code | thp (V) | thn (V) | thp - thn (mV) |
|---|---|---|---|
| -256 | 1.1444 | 1.6093 | -464.87 |
| -128 | 1.2601 | 1.4927 | -232.55 |
| -1 | 1.3753 | 1.3772 | -1.82 |
| 0 | 1.3763 | 1.3763 | 0.00 |
| 1 | 1.3772 | 1.3753 | 1.82 |
| 127 | 1.4918 | 1.2610 | 230.73 |
| 255 | 1.6084 | 1.1453 | 463.06 |

The LSB follows the poly sheet (x1.16 at ss, x0.87 at ff), because the cell current is a fixed fraction of iref. The INL at ss comes from the on switches on the low side, which enter triode when that output drops below about 0.95 V.

The LSB at the slicer input is the DAC LSB times the ratio of the slicer trip to thp - thn. That ratio depends on the source impedance of the slicer inputs (1.03 to 1.06 from 50 ohm, 1.17 to 1.21 from 550 ohm and 30 fF, see slicer.md), so the DAC LSB is set to 1.8 mV at tt rather than 2.0 mV. The window of 1.5 to 2.5 mV then holds at every corner for both sources, and the range at the slicer input stays above 400 mV.

## Design notes

- The first version had one switch pair per bit. The 256-cell bit then ran its switch at 256 times the current density of the LSB switch, and the different source voltage moved the cell Vds. Through channel-length modulation this gave a DNL of -2.7 LSB at the major carry (code -1 to 0), which is exactly where the offset trim lands. We gave every cell its own switch pair, so every cell sees the same Vds, and the DNL dropped below 0.02 LSB.
- The slicer's trip moves with the common-mode difference between its two pairs (about 4% of the threshold per 10 mV, see slicer.md). We therefore set the output common mode with M5 and M6 to the summer's output common mode rather than to a round number. A change in the summer's load current or resistors must be followed here.
- Under clocking, the kickback of the threshold pair shifts thp and thn by a few mV in common mode and by about 1 mV differentially at code 100. It settles with the 20 ns time constant of the loads and C1/C2, so a bench must clock the slicer for about 50 ns before it trusts a threshold.
- The power is 25 uA in the reference branch, 3 uA in the cell diode, 12.5 uA in the cells and 9.4 uA in the common-mode sinks.
