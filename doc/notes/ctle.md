# CTLE

The CTLE is a source-degenerated NMOS pair with poly resistor loads. The input pair (M1, M2) is nfet_01v8_lvt, W = 320 um and L = 0.3 um, and each side has its own tail from vbn. Every tail is 120 stacks of two unit devices (nfet_01v8, W = 1, L = 0.5), which gives about 1.3 mA per side. The sources are joined by R3 (737 ohm) and by three binary banks of MIM capacitors (1, 2 and 4 units of 288 fF, 11.8 by 11.8 um). Each bank has an nfet switch (W = 14 um per unit) at both plates, so it stays symmetric when it is off. The unit is sized for ff, where the low R and C put the zero highest, so that code 7 still brings the tail at 3 UI into its budget there (Tail at 3 UI at ff). At tt and ss the bring-up code is lower. The boost code c2c1c0 selects the banks, and code 7 gives the most capacitance and the most boost. The loads (R1, R2) are 290 ohm, which puts the output common mode near 1.4 V at tt.

The pair is inverting (inp drives outn), so outp - outn follows inp - inn.

## Calibration

When cal_en is high, M5 and M6 (lvt, W = 40 um) have their gates at vdd and pull the sources up to about 0.95 V. The input pair is then cut off and each tail current flows through its own load, so both outputs stay near the normal common mode (1.36 V against 1.42 V at tt). A transmission gate (M13, M14) shorts outp to outn. The remaining path from the pads is capacitive (Cgd and off-state Cgs of M1 into outn), and C4 and C5 (150 fF, inp to outp and inn to outn) cancel it. In normal operation these two capacitors add a little in-phase feedforward and cost about 0.2 dB of boost.

## Results

We ran the committed benches with the model headers of each corner. Each bench takes less than a second. Every figure below without a run named, and the boost of every code further down, comes from the runs recorded with the lane skeleton (commit 5ec7a73, no run folder named). The boost and return loss rows marked CI are the newest figures, from the fresh-clone CI runs on 01b4f7b and 1847d45 (README). They agree with the reference runs at the locked corners in the corner notes (run folders out-ctle-CORNER and out-input-CORNER under crossed), which give 11.77, 11.02 and 10.87 dB and -23.07, -17.79 and -19.79 dB. The bench for cal_en drives 300 mVppd at the pads (600 mVppd from a 100 ohm source) at code 7 and reports the peak-to-peak differential output.

| Figure | tt | ss | ff |
|---|---|---|---|
| boost_db, code 7 (dB), lane skeleton (5ec7a73) | 11.64 | 10.86 | 10.84 |
| boost_db, code 7 (dB), CI on 01b4f7b and 1847d45 | 11.8 | 11.0 | 10.9 |
| boost_db, code 7 (dB), 288 fF unit (run folders tail/a1/ctle-CORNER) | 13.09 | 11.95 | 12.57 |
| DC gain (dB) | -3.70 | -2.76 | -3.98 |
| return_loss_db, 1 to 800 MHz (dB), lane skeleton (5ec7a73) | -22.9 | -17.7 | -19.8 |
| return_loss_db, 1 to 800 MHz (dB), CI on 01b4f7b and 1847d45 | -23.1 | -17.8 | -19.8 |
| return_loss_db, 1 to 800 MHz (dB), 288 fF unit (run folders tail/a1/input-CORNER) | -22.95 | -17.57 | -19.85 |
| Output common mode (V) | 1.42 | 1.26 | 1.57 |
| CTLE supply current (mA) | 2.65 | 2.57 | 2.68 |
| Input common mode from rx_term (V) | 1.10 | 1.05 | 1.16 |
| Input offset sigma, 30 mismatch samples (mV) | 2.4 | 2.2 | |
| cal_en residual, 800 MHz sine (mVpp) | 0.9 | 2.8 | 1.6 |
| cal_en residual, 1.6 Gb/s 1010 with 100 ps edges (mVpp) | 5.1 | 8.8 | 7.2 |
| Output for the same 1010 input, cal_en low (mVpp) | 900 | 900 | 840 |

The residual with cal_en high is made of short spikes at the input edges, and its mean is below 0.1 mV at every corner. Offsets are referred to the input through the DC gain.

Boost (dB) for every code. The rows marked 288 fF are the ctle bench deck with the code pins tied to each code (run folder tail/a1/codes), and the others are the 206 fF unit of the lane skeleton.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, 288 fF | -0.1 | 4.2 | 7.0 | 9.0 | 10.4 | 11.5 | 12.4 | 13.0 |
| ss, 288 fF | 0.0 | 4.4 | 7.0 | 8.7 | 9.9 | 10.7 | 11.4 | 11.9 |
| ff, 288 fF | -0.2 | 3.1 | 5.8 | 7.9 | 9.5 | 10.7 | 11.7 | 12.5 |
| tt, 206 fF | -0.1 | 3.1 | 5.6 | 7.4 | 8.9 | 10.0 | 10.9 | 11.6 |
| ss, 206 fF | 0.0 | 3.5 | 5.8 | 7.4 | 8.6 | 9.5 | 10.3 | 10.9 |
| ff, 206 fF | -0.2 | 2.1 | 4.4 | 6.2 | 7.7 | 8.9 | 10.0 | 10.8 |

Two of the current summer schematics plus 10 fF of wire in place of the 60 fF loads change the code 7 boost by less than 0.1 dB.

## Tail at 3 UI at ff

The residual tail at 3 UI after the CTLE must stay under half the echo at 8 UI, both taken at the bring-up code on the model's cursors (model notes, Bring-up CTLE code). With the 206 fF unit the tail was in budget at tt (code 7, -1.29 against 3.86 mV) and ss (code 5, -0.95 against 4.44 mV). At ff it was positive at every code and 3.62 mV against 2.54 mV at code 7, so the model fell back to code 7 with tail_in_budget = 0. Our parameter run at ff (run folder tail/model-ff, extracted summer, other leaves schematic) repeated the CI run on e7360d1 to the last digit.

### Where the tail comes from

We worked on the parameter sets of the CI run on e7360d1 in Python before any new transistor run. The transfer of every code was fitted with one CTLE stage, (1 + s tau)/(1 + s tau/A) with tau = Rs (n Cu + Cp) for code n, on the ratio of each code's transfer to that of code 7 up to 3 GHz. The rms error of the fit is 3.4 to 4.0%.

| Fitted stage | tt | ss | ff |
|---|---|---|---|
| Rs Cu (ps) | 113.9 | 122.5 | 89.9 |
| Rs Cp (ps) | 145.8 | 183.5 | 58.4 |
| A, pole over zero | 8.5 | 7.0 | 6.25 |
| zero at code 7 (MHz) | 169 | 153 | 231 |

The zero at ff lies 37% above the one at tt, because R3 (621 against 736 ohm) and the MIM unit (0.87 of tt) are both low there. Below the zero the CTLE does not lift the channel's slow loss, which is what remains at 3 UI as a positive tail. At ff one code step moves the tail by only 1.4 mV, against 2.4 mV at tt, and code 7 is the top of the range.

We then replaced one piece of the ff front end at code 7 by tt's and kept the ff channel port:

| Front end at ff, code 7 | Tail at 3 UI (mV) | Budget (mV) | Main cursor (mV) |
|---|---|---|---|
| as simulated | 3.62 | 2.54 | 193.4 |
| CTLE stage of tt | 1.03 | 3.46 | 239.8 |
| pad impedance of tt (100 ohm instead of 84) | 3.88 | 3.31 | 211.9 |
| CTLE stage of ff, the rest from tt (summer and output poles), at ff's DC gain | 2.13 | 2.02 | 177.3 |

- The CTLE stage alone brings the tail into budget.
- rx_term's 84 ohm at ff costs budget, not tail. The echo at 8 UI is 1.31% of the main cursor there, against 1.56% behind 100 ohm.
- The faster summer and output poles at ff lower the tail and the budget together, so they are not the cause.

No code rule can cure this, because no code was in budget at ff. A rule that weighs the tail against the eye still picks one of the eight codes, and the cure needs a larger degeneration capacitance at ff than code 7 had.

### Attempt 1, a larger capacitor unit (kept)

The fitted stage with every unit scaled by 1.4 predicted code 7 at ff at 0.72 against 3.18 mV, with tt at code 6 and ss at code 4 (analysis run folder tail/analysis). We drew the unit 11.8 by 11.8 um, 288 fF at tt and 1.40 times the old one, and widened each switch from 10 to 14 um to keep the switch's own pole where it was. The banks then give Rs C at code 7 of 1.09 ns at ff, about what code 7 gave at tt before (1.06 ns).

Model figures from a parameter run at each corner (run folders tail/a1/model-CORNER, extracted summer, other leaves schematic), with the CI run on e7360d1 in parentheses:

| Figure | tt | ss | ff |
|---|---|---|---|
| CTLE boost at code 7 (dB), ctle bench, schematic | 13.09 (11.57) | 11.95 (10.76) | 12.57 (10.72) |
| bring-up CTLE code | 5 (7) | 4 (5) | 7 (7) |
| tail at 3 UI / budget at that code (mV) | -1.17 / 3.87 (-1.29 / 3.86) | -3.29 / 4.70 (-0.95 / 4.44) | -0.54 / 3.24 (3.62 / 2.54) |
| trained eye at that code (mV) | 388.0 (388.5) | 411.8 (394.6) | 356.1 (289.9) |
| tail at 3 UI, codes 0 to 7 (mV) | 12.23, 10.56, 8.21, 5.39, 2.24, -1.17, -4.86, -8.82 | 14.89, 11.57, 7.22, 2.17, -3.29, -9.28, -15.63, -22.20 | 10.74, 10.02, 8.88, 7.41, 5.64, 3.71, 1.63, -0.54 |
| budget, codes 0 to 7 (mV) | 1.01, 1.64, 2.25, 2.83, 3.35, 3.87, 4.30, 4.62 | 1.59, 2.48, 3.27, 3.97, 4.70, 5.19, 5.27, 5.91 | 0.64, 1.01, 1.40, 1.83, 2.21, 2.52, 2.95, 3.24 |
| trained eye, codes 0 to 7 (mV) | 110.6, 169.8, 219.0, 279.7, 337.3, 388.0, 423.4, 452.7 | 139.9, 218.8, 293.8, 362.7, 411.8, 454.6, 505.0, 546.1 | 91.6, 130.1, 168.5, 202.9, 242.3, 286.7, 329.9, 356.1 |
| echoes at 3 to 8 UI placed on their cursor by the Python LMS | 6 | 6 | 6 |
| channel without echo, Python LMS score against its floor of 1952 | 946, off | 1270, off | 218, off |

- Two codes are in budget at every corner (4 and 5 at tt, 3 and 4 at ss, 6 and 7 at ff), so a small shift of the front end does not leave a corner without one.
- The transistor front end moved further than the fitted stage predicted. The wider switches add capacitance of their own, and the fit puts part of the banks' effect into Cp.
- tt and ss now bring up on lower codes. The tt eye is unchanged and the ss and ff eyes grow.
- The Python placements are in run folder tail/a1/sweep (`model/code_sweep.py` on the three parameter files). The smallest winner over runner-up is at ss with the echo at 5 UI (2816 against 2422 counts, against a margin of 64).

The model bench then trained the real RTL on the model at every corner (run folders tail/a1/full-CORNER, model with the real RTL, block figures from the extracted summer and the other leaves' schematics):

| Figure | tt, code 5 | ss, code 4 | ff, code 7 |
|---|---|---|---|
| placed cursor for the echo at 3 to 8 UI | 3, 4, 5, 6, 7, 8 | 3, 4, 5, 6, 7, 8 | 3, 4, 5, 6, 7, 8 |
| cursor_hits (of 6) | 6 | 6 | 6 |
| settle_ui, worst placement | 80,384 | 80,640 | 80,384 |
| channel without echo | LOCKED, tap off (STATUS bit 10) | LOCKED, tap off (STATUS bit 10) | LOCKED, tap off (STATUS bit 10) |
| ambiguous_misses (of 3) | 0 | 0 | 0 |
| PRBS7 eye of the trained codes, with / without the sliding tap (mV) | 387.96 / 382.89 | 411.81 / 411.55 | 356.06 / 351.85 |
| largest level code | 103.8 | 155.0 | 83.1 |

The lane bench ran at every corner (run folders tail/a1/lane-CORNER, extracted summer, other leaves schematic), with the CI run on e7360d1 in parentheses. At each corner the RTL trained at the bring-up code and locked after 105,296 UI with the sliding tap on the echo's cursor (5).

| Lane | tt, code 5 | ss, code 4 | ff, code 7 |
|---|---|---|---|
| PRBS7 errors (bits compared) | 0 (162) | 0 (162) | 0 (162) |
| eye height at the slicer clock edges (mV) | 380.2 (382.7) | 414.4 (392.8) | 356.0 (284.7) |
| model eye against the transistor eye (%) | 0.50 (-0.73) | -0.24 (0.28) | 2.95 (2.12) |
| energy (pJ/bit) | 19.89 (19.88) | 17.41 (17.42) | 22.58 (22.61) |
| mean pad differential (mV) | -5.39 (-5.39) | -5.83 (-5.85) | -4.89 (-4.93) |
| main cursor / h1 in the model (mV) | 224.9 / -3.2 (224.9 / -2.7) | 251.2 / 18.7 (238.4 / 22.1) | 209.2 / -13.7 (173.8 / 1.1) |
| trained level less the summer's own level, even / odd (mV) | 5.1 / 11.5 (4.8 / 9.6) | 5.1 / 14.1 (3.1 / 14.1) | 3.7 / 12.0 (5.9 / 11.3) |
| rx_err and bit-0 order errors (bits) | 7 (3) | 2 (2) | 2 (0) |

- Every row of the lane that was met is still met at every corner.
- lane_bus_order was already missed at tt and ss. It now counts 7, 2 and 2 bits against 3, 2 and 0. Its cause is the error slicer's trip moving with the previous bit (slicer and lane notes), and the odd level's gap to the summer's own level grew by 1.9 mV at tt and 0.7 mV at ff. We have not taken the counts apart further.
- The cal_en residuals, the offset samples and the crossed corners (corner notes) were not rerun with the 288 fF unit. The banks carry no DC current, so the DC rows of the Results table stand.

## Benches

- benches/ctle.sp drives rx_term from a 100 ohm differential source through 100 nF and takes the gain from the CTLE input pins to its outputs, so the source and the coupling do not enter the figure. The bias comes from the bias cell with 50 uA into iref.
- benches/input.sp looks into two rx_pad cells, rx_term and the CTLE input, all powered and biased. The port is 100 ohm differential behind 1 uF blocking capacitors, and SDD11 is 2 Vd - 1 for a 1 V source. The worst value over 1 MHz to 800 MHz is taken, with 800 MHz itself included.
- benches/resmult.sp reads the loads and R3 by DC and the banks at 1 MHz with the pair off, to show that their multipliers apply (rx_pad notes). The loads are 289.5, 347.2 and 241.4 ohm at tt, ss and ff, and bank c0 is 285.6, 323.6 and 250.2 fF with the 288 fF unit (run folders tail/a1/resmult-CORNER, schematic), with c1 and c2 at 2 and 4 times that. R3 reads 736, 872 and 621 ohm.
- At code 7 every bank is on, so a permutation of c0, c1 and c2 does not change boost_db. A fault must leave a bank on a wrong level to be seen. With the 288 fF unit, the largest bank alone switched by cal_en still leaves 7.95 dB at ff (9.07 dB at tt), so the ctle_bank fault now switches the two largest banks by cal_en, which leaves 4.24, 4.48 and 3.10 dB at tt, ss and ff (run folders tail/fault1 and tail/fault2, schematic).

## Design issues

- Tail headroom at ss. With a plain nfet_01v8 pair (W = 40 um) the sources sat at 0.24 V and the tails were in triode. An lvt pair of W = 80 um raised them to 0.39 V at tt but only to 0.32 V at ss, where the input common mode follows vdd down to 1.05 V. The output conductance of the tails there (1.5 mS per side) shunted R3, and the ss boost was 8.5 dB. We widened the pair further, and the stacked tails later added output resistance. The ss boost is now 11.0 dB in the CI runs on 01b4f7b and 1847d45 (10.86 dB in the runs of the lane skeleton).
- Offset. The first sizing had an input offset sigma of about 5 mV. With separate tails, any tail mismatch flows through the pair and appears at the input as the current error times Rs / 2. The loads (W = 2, L = 6, four fingers) added about 0.6 % of resistor mismatch. We stacked the tail units in pairs (four times the gate area at the same current density, 4 % less current), enlarged the loads to W = 4, L = 13 and lengthened the pair to L = 0.3. The sigma is now 2.4 mV, against the 3 mV budget.
- Feedthrough in calibration. Without C4 and C5 the 1010 input left 22 to 45 mVpp at the outputs. A larger transmission gate helped little, because the residual is capacitive current that passes straight through M5 and M6. The cancelling capacitors were swept, and 150 fF gives the lowest residual across the corners.
- Tail at 3 UI at ff. With the 206 fF unit the zero at ff sat 37% above tt's, and even code 7 left a positive tail of 3.62 mV against a budget of 2.54 mV. The unit is now 288 fF, so ff reaches its budget at code 7 and tt and ss bring up on lower codes (Tail at 3 UI at ff).
