# Crossed corners

The locked corners tie process, supply, temperature and the passives together: ss runs at 1.71 V and 125 C with res and cap high, ff at 1.89 V and -40 C with res and cap low. The specification's range (1.8 V within 5%, -40 to 125 C) allows other combinations, and a receiver can meet its worst case at one of them. We ran the shortest bench of each block once at six crossed corners, outside CI, on the schematic netlists of every leaf. The summer has since been drawn and extracted (summer notes, Layout), and every bench that contains a summer now simulates its extracted netlist. The snapshot in Results was made on the schematic. The summer bench ran on the extracted summer in The extracted summer at the crossings, and the lane and model benches in The lane and model benches at the crossings.

| Corner | Process | vdd (V) | Temperature (C) | res and cap | Question |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | slow devices at high threshold with little headroom |
| ff_hot_low | ff | 1.71 | 125 | low | fast devices with the lowest supply and load resistors |
| ff_rc_high | ff | 1.8 | 27 | high | passives against transistors |
| ss_rc_low | ss | 1.8 | 27 | low | passives against transistors |
| ss_hot_rc_low | ss | 1.71 | 125 | low | the ss corner with the passives swapped |
| ff_cold_rc_high | ff | 1.89 | -40 | high | the ff corner with the passives swapped |

The corners were added in a private signoff configuration that includes the project's configuration and adds these six [[corner]] entries, and a second one that does the same for the summer's configuration. Each bench was run once with `signoff sim CONFIG BENCH --corner CORNER -j 1` at each corner, at most three simulations at a time. The short benches were rerun at the locked corners in the same way for reference. Every run used one snapshot of the netlists (`make netlist` and `make fixtures` on the final slicer, thdac, dff, slide_mux, div and summer), and each run's folder is named out-BENCH-CORNER under crossed. An earlier snapshot of the same crossings, taken while the slicer, thdac, dff, slide_mux, div and the summer's sliding DAC were still being redesigned, is superseded by the figures below.

The summer was redesigned after this snapshot, with a replica tail bias and new sliding cells (summer notes). Its rows below come from the new summer: the summer bench through the same private configuration (run folders out-summer-CORNER of that change), and the summer's dc figures from a deck of the same content in that change's run folder (explore/dc-final). The CTLE, pad and bias rows of dc are from the snapshot above, because those cells did not change. The slicer, thmem and slide_mux benches have a summer in front of the cell they test, and their rows are still from the previous summer. slide_mux was rerun on the new summer at every corner, thmem at four corners and the slicer at tt, ss, ff, ss_cold and ff_rc_high (below).

## Benches

- ctle, input, slicer, thmem, slide_mux and div are the project's benches. The slicer ran the row's 20 mismatch samples at every crossing, and div runs its eight reset starts in one transient.
- summer is the drawn summer's own bench, run through a second private configuration that includes the summer's configuration and adds the same corners.
- dc is a private deck in the run folder (benches/dc.sp there), not part of the project. It holds the bias cell, both pads, rx_term, the CTLE and one summer with each supply on its own source. The tap steps are taken as in the lane bench's tap step runs (cal_en high, full scale, d high and low), and once more at code 1 to show how far the full scale falls short of 31 code-1 steps. One operating point in normal operation follows (cal_en low, CTLE code 7, both DACs at full scale with d low), which gives the bias line, the common modes, the supply currents and the saturation margin (vds less vdsat) of the summer's main tail, the upper device of each CTLE tail stack and the MSB cell of each DAC. The lower device of each CTLE stack shares vbn with the upper one and sits in triode by design, so its margin is not listed.

## Results

Every figure is from the schematic, in the run folder out-BENCH-CORNER (for example out-summer-ss_cold). The slicer and divider figures at the locked corners are not from this snapshot. The slicer's come from the fresh-clone CI runs on the previous summer (the last on 369485f), and the divider's from the runs in the digital notes. On the present summer the fresh-clone CI runs on 01b4f7b and 1847d45 give a slicer offset of 8.6, 8.4 and 10.3 mV (1847d45, 19 of 20 samples at ff) and a threshold memory of 1.6, 0.8 and 1.4 mV at tt, ss and ff. The CTLE boost and return loss at the locked corners are the reference runs of this snapshot (run folders out-ctle-CORNER and out-input-CORNER), and they agree with the fresh-clone CI runs on 01b4f7b and 1847d45 as the README gives them (11.8, 11.0 and 10.9 dB, -23.1, -17.8 and -19.8 dB). The CTLE notes' 11.64, 10.86 and 10.84 dB and -22.9, -17.7 and -19.8 dB come from the runs recorded with the lane skeleton (commit 5ec7a73).

| Figure (bench) | Limit | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| CTLE boost at code 7, dB (ctle) | >= 7 (>= 8 budget) | 11.77 | 11.02 | 10.87 | 12.62 | 9.94 | 12.97 | 10.34 | 9.44 | 13.46 |
| CTLE gain at 1 kHz, dB (ctle) | -6 to 0 budget | -3.71 | -2.69 | -3.99 | -3.11 | -3.94 | -3.60 | -3.86 | -3.41 | -3.62 |
| Return loss to 800 MHz, dB (input) | <= -10 | -23.07 | -17.79 | -19.79 | -20.94 | -21.50 | -19.75 | -20.08 | -21.17 | -21.01 |
| h2 settling, worst edge, ps (summer) | <= 400 (350 budget) | 293.1 | 284.4 | 239.0 | 333.0 | 300.0 | 250.3 | 317.7 | 274.4 | 247.0 |
| h2 LSB, mV (summer) | 2 to 4 budget | 2.583 | 2.535 | 2.589 | 2.390 | 2.392 | 2.502 | 2.634 | 2.480 | 2.606 |
| Summer main tail margin, worst of 8, mV (summer) | >= 0 (project row) | 270 | 107 | 449 | 160 | 235 | 302 | 241 | 139 | 401 |
| Summer output common mode, lowest and highest of 4, V (summer) | 1.2 to 1.5 (project row) | 1.371 | 1.316, 1.318 | 1.425 | 1.313, 1.315 | 1.307 | 1.372, 1.373 | 1.367 | 1.310, 1.311 | 1.431, 1.432 |
| Sliding full scale, worst of 2, mV (summer) | >= 36 (project row) | 44.85 | 44.08 | 44.83 | 41.34 | 41.72 | 43.41 | 45.74 | 43.36 | 45.02 |
| Sliding 16-cell bit margin, worst of 4, mV (summer) | >= 0 (project row) | 215 | 179 | 206 | 155 | 189 | 195 | 178 | 94 | 178 |
| Slicer offset after trim, worst of 20 samples, mV (slicer) | <= 12 | 8.04 | 8.35 | 5.91 | 12.39 | 6.00 | 11.56 | 6.40 | 7.86 | 9.53 |
| Threshold memory, mV (thmem) | -3 to 3 | 1.41 | 1.09 | 0.16 | 0.47 | 0.31 | 1.88 | 2.97 | 1.09 | 0.16 |
| Candidate margin, worst, ps (slide_mux) | >= 0 | 341.1 | 227.7 | 410.5 | 275.1 | 339.7 | 368.4 | 294.5 | 242.7 | 383.0 |
| Retiming slack, worst, ps (slide_mux) | >= 200 | 395.4 | 317.5 | 450.9 | 333.0 | 404.1 | 428.9 | 353.8 | 317.5 | 450.9 |
| slide_mux delay, worst, ps (slide_mux) | <= 80 budget at ss | 131.0 | 175.3 | 97.4 | 181.6 | 120.0 | 107.9 | 158.8 | 175.3 | 97.4 |
| Word phase errors, of 8 starts (div) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| First clk100 period, every start, ns (div) | 9.9 to 10.1 | 10.000 | 10.000 | 10.000 | 10.000 | 10.000 | 10.000 | 10.000 | 10.000 | 10.000 |
| rst_n sampling after the ck90 pin, ps (div) | none | 148 | 188 | 119 | 176 | 146 | 131 | 168 | 188 | 119 |
| h2 LSB, mV (dc) | 2 to 4 budget | 2.594 | 2.545 | 2.601 | 2.399 | 2.402 | 2.514 | 2.644 | 2.489 | 2.619 |
| Sliding LSB, full scale / 31, mV (dc) | 1.6 at ff | 1.448 | 1.423 | 1.448 | 1.334 | 1.347 | 1.403 | 1.476 | 1.400 | 1.455 |
| Sliding full scale below 31 code-1 steps, % (dc) | none | 1.9 | 2.3 | 2.0 | 2.2 | 2.2 | 1.9 | 2.4 | 3.5 | 2.0 |
| vbn, V (dc) | alive | 0.966 | 1.007 | 0.935 | 0.998 | 0.935 | 0.933 | 1.000 | 1.007 | 0.935 |
| Pad common mode, V (dc) | about 1.1 | 1.102 | 1.047 | 1.157 | 1.047 | 1.047 | 1.102 | 1.102 | 1.047 | 1.157 |
| CTLE output common mode, V (dc) | 1.3 to 1.4 (summer input) | 1.416 | 1.266 | 1.566 | 1.290 | 1.370 | 1.361 | 1.474 | 1.377 | 1.458 |
| CTLE supply current, mA (dc) | 3 budget | 2.65 | 2.56 | 2.69 | 2.63 | 2.59 | 2.66 | 2.64 | 2.56 | 2.69 |
| Summer supply current, mA (dc) | 2.5 budget | 1.81 | 1.41 | 2.33 | 1.53 | 1.88 | 1.58 | 2.15 | 1.89 | 1.74 |
| CTLE upper tail device margin, mV (dc) | > 0 | 145 | 21 | 252 | 92 | 93 | 177 | 113 | 22 | 250 |
| h2 MSB cell margin, worst, mV (dc) | > 0 | 178 | 147 | 183 | 133 | 140 | 164 | 147 | 61 | 165 |

## The extracted summer at the crossings

The drawn summer with its 4.5 um load fingers (summer notes, Load fingers) ran its own bench on its extracted netlist at the six crossings (run folder xsum/out, through a private configuration that adds the crossings to signoff/summer.toml). Every summer row is met:

| Extracted summer | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|
| h2 settling, worst edge (ps) | 314.4 | 235.3 | 245.9 | 269.0 | 295.2 | 242.6 |
| main tail margin, lowest (mV) | 124.9 | 183.9 | 266.2 | 183.0 | 76.4 | 371.7 |
| output common mode (V) | 1.313 to 1.315 | 1.301 to 1.302 | 1.369 to 1.370 | 1.353 to 1.354 | 1.303 to 1.305 | 1.429 to 1.430 |
| sliding full scale, lowest (mV) | 41.79 | 42.35 | 44.26 | 46.92 | 43.17 | 45.87 |
| sliding 16-cell bit margin, lowest (mV) | 168.4 | 137.7 | 223.1 | 112.2 | 16.6 | 205.7 |

The sliding 16-cell bit keeps only 16.6 mV at ss_hot_rc_low, against 94 mV on the schematic with 6 um loads, because its cells now carry a third more current. The lane and model benches ran at the crossings on this summer later (next section).

## The lane and model benches at the crossings

`make crossed` runs the project's own benches at the six crossings through signoff/crossed/gumtap.toml, which includes signoff/gumtap.toml and adds the six corners. The file sits outside signoff/*.toml, so `make signoff` and CI never run it. BENCHES, CORNERS and JOBS choose the benches, the crossings and how many runs go at a time, and every run has one ngspice thread. The target writes every figure of every run into signoff/crossed/record.md, with the commit that was simulated, whether the tree had uncommitted changes and the run folder, and judges each figure against the rows of signoff/gumtap.limits.toml and the project rows of signoff/gumtap.toml. A row is held at a crossing when it holds at every locked corner. The rows held at one locked corner only (the typical PRBS rows, energy at tt and the eye at ss) are listed there for reference and are not misses. A run that fails, or a figure that a row needs and that is missing or garbled, is a miss.

The lane and model benches ran at all six crossings on commit 2231957 with no uncommitted changes, two runs at a time (run folder crossed/lane-model). The summer is its extracted netlist with 4.5 um load fingers and every other leaf is its schematic. The lane bench took 20 to 24 minutes a crossing and the model bench 5 to 10. As at the locked corners, the lane bench trains the real RTL on the link model (PRBS31, seed 1, echo at 5 UI), loads the codes into the transistor lane and compares 162 PRBS7 bits after 16 settling bits. Eye heights and levels are from the extracted lane, the model eye and the last four rows of each table from the model.

### ss_cold (ss, 1.71 V, -40 C, res and cap high)

| Figure | Limit | Value |
|---|---|---|
| PRBS7 errors at 1.6 Gb/s (bits compared) | 0 (at least 127) | 0 (162) |
| Eye height at the summer output, at the slicer clock edges (mV) | 40 (stretch at every corner) | 460.9 |
| Model eye for the same codes and instants (mV), against the transistor eye (%) | 20 | 454.9, -1.31 |
| Energy of the analog lane with clock buffers (pJ/bit) | 28 at tt (reference) | 17.38 |
| rx_err and bit-0 order errors (bits) | 0 (project row) | 12 |
| Sliding position placed by the logic, echo's cursor | equal (project row) | 5, 5 |
| Training | LOCKED | LOCKED (cause 0) after 105,296 UI, sliding tap placed |
| Trained level less the summer output's own level, even / odd half (mV) |  | -1.4 / 11.2 |
| Echo placements of 3 to 8 UI on which the model's tap lands | 6 | 6 |
| UI until every tap is within 2 LSB of final, worst placement | 200,000 | 83,968 |
| Trainings that end other than they must (of 3) | 0 (project row) | 0 |
| Bring-up CTLE code, tail at 3 UI against its budget (mV) | tail under budget (project) | 6, -2.68 / 5.15 |

Misses: lane_bus_order (12 bits against 0).

### ff_hot_low (ff, 1.71 V, 125 C, res and cap low)

| Figure | Limit | Value |
|---|---|---|
| PRBS7 errors at 1.6 Gb/s (bits compared) | 0 (at least 127) | 0 (162) |
| Eye height at the summer output, at the slicer clock edges (mV) | 40 (stretch at every corner) | 264.0 |
| Model eye for the same codes and instants (mV), against the transistor eye (%) | 20 | 267.3, 1.24 |
| Energy of the analog lane with clock buffers (pJ/bit) | 28 at tt (reference) | 19.04 |
| rx_err and bit-0 order errors (bits) | 0 (project row) | 0 |
| Sliding position placed by the logic, echo's cursor | equal (project row) | 5, 5 |
| Training | LOCKED | LOCKED (cause 0) after 105,296 UI, sliding tap placed |
| Trained level less the summer output's own level, even / odd half (mV) |  | 2.7 / 9.6 |
| Echo placements of 3 to 8 UI on which the model's tap lands | 6 | 6 |
| UI until every tap is within 2 LSB of final, worst placement | 200,000 | 80,640 |
| Trainings that end other than they must (of 3) | 0 (project row) | 0 |
| Bring-up CTLE code, tail at 3 UI against its budget (mV) | tail under budget (project) | 7, 1.89 / 2.32 |

Misses: none.

### ff_rc_high (ff, 1.8 V, 27 C, res and cap high)

| Figure | Limit | Value |
|---|---|---|
| PRBS7 errors at 1.6 Gb/s (bits compared) | 0 (at least 127) | 0 (162) |
| Eye height at the summer output, at the slicer clock edges (mV) | 40 (stretch at every corner) | 448.6 |
| Model eye for the same codes and instants (mV), against the transistor eye (%) | 20 | 446.9, -0.38 |
| Energy of the analog lane with clock buffers (pJ/bit) | 28 at tt (reference) | 19.14 |
| rx_err and bit-0 order errors (bits) | 0 (project row) | 6 |
| Sliding position placed by the logic, echo's cursor | equal (project row) | 5, 5 |
| Training | LOCKED | LOCKED (cause 0) after 105,296 UI, sliding tap placed |
| Trained level less the summer output's own level, even / odd half (mV) |  | 6.0 / 12.6 |
| Echo placements of 3 to 8 UI on which the model's tap lands | 6 | 6 |
| UI until every tap is within 2 LSB of final, worst placement | 200,000 | 80,640 |
| Trainings that end other than they must (of 3) | 0 (project row) | 0 |
| Bring-up CTLE code, tail at 3 UI against its budget (mV) | tail under budget (project) | 6, -3.98 / 5.11 |

Misses: lane_bus_order (6 bits against 0).

### ss_rc_low (ss, 1.8 V, 27 C, res and cap low)

Neither bench gave a figure. Both stopped in the error-slicer search of their block simulations with "pass 3, half 1: the trip is not monotonic: 10", before the training (model notes, Failures met). The record therefore lists every lane and model row at ss_rc_low as a miss: PRBS7 errors and bits, model eye agreement, bus order, pad balance, tap on the echo, echo placements, settling and search cases.

### ss_hot_rc_low (ss, 1.71 V, 125 C, res and cap low)

| Figure | Limit | Value |
|---|---|---|
| PRBS7 errors at 1.6 Gb/s (bits compared) | 0 (at least 127) | 0 (162) |
| Eye height at the summer output, at the slicer clock edges (mV) | 40 (stretch at every corner) | 264.7 |
| Model eye for the same codes and instants (mV), against the transistor eye (%) | 20 | 271.6, 2.60 |
| Energy of the analog lane with clock buffers (pJ/bit) | 28 at tt (reference) | 18.88 |
| rx_err and bit-0 order errors (bits) | 0 (project row) | 1 |
| Sliding position placed by the logic, echo's cursor | equal (project row) | 5, 5 |
| Training | LOCKED | LOCKED (cause 0) after 105,296 UI, sliding tap placed |
| Trained level less the summer output's own level, even / odd half (mV) |  | 1.3 / 8.5 |
| Echo placements of 3 to 8 UI on which the model's tap lands | 6 | 6 |
| UI until every tap is within 2 LSB of final, worst placement | 200,000 | 80,640 |
| Trainings that end other than they must (of 3) | 0 (project row) | 0 |
| Bring-up CTLE code, tail at 3 UI against its budget (mV) | tail under budget (project) | 7, 2.62 / 2.32 |

Misses: lane_bus_order (1 bit against 0). The tail at 3 UI is over its budget at every CTLE code (10.76 mV against 0.76 mV at code 0, 2.62 mV against 2.32 mV at code 7), so the model falls back to code 7 and prints tail_in_budget = 0, as at ff. No row of the record holds this figure.

### ff_cold_rc_high (ff, 1.89 V, -40 C, res and cap high)

| Figure | Limit | Value |
|---|---|---|
| PRBS7 errors at 1.6 Gb/s (bits compared) | 0 (at least 127) | 0 (162) |
| Eye height at the summer output, at the slicer clock edges (mV) | 40 (stretch at every corner) | 477.5 |
| Model eye for the same codes and instants (mV), against the transistor eye (%) | 20 | 481.9, 0.93 |
| Energy of the analog lane with clock buffers (pJ/bit) | 28 at tt (reference) | 20.74 |
| rx_err and bit-0 order errors (bits) | 0 (project row) | 4 |
| Sliding position placed by the logic, echo's cursor | equal (project row) | 5, 5 |
| Training | LOCKED | LOCKED (cause 0) after 105,296 UI, sliding tap placed |
| Trained level less the summer output's own level, even / odd half (mV) |  | 5.9 / 16.2 |
| Echo placements of 3 to 8 UI on which the model's tap lands | 6 | 6 |
| UI until every tap is within 2 LSB of final, worst placement | 200,000 | 80,640 |
| Trainings that end other than they must (of 3) | 0 (project row) | 0 |
| Bring-up CTLE code, tail at 3 UI against its budget (mV) | tail under budget (project) | 6, -3.16 / 5.41 |

Misses: lane_bus_order (4 bits against 0).

### The short benches at the crossings

thmem ran at all six crossings through `make crossed` on commit 487f11f with no uncommitted changes (run folder crossed/thmem, extracted summer with 4.5 um load fingers, other leaves schematic). Every run meets the threshold_memory row of -3 to 3 mV:

| thmem, extracted summer | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|
| Trip after +150 mV history (mV) | 10.23 | 10.23 | 10.23 | 13.52 | 10.70 | 9.92 |
| Trip after -150 mV history (mV) | 9.14 | 10.55 | 9.30 | 13.52 | 10.08 | 11.64 |
| Threshold memory (mV) | 1.09 | 0.31 | 0.94 | 0.00 | 0.63 | 1.72 |

The slicer bench ran its 20 mismatch samples through `make crossed` on commit 65806da with no uncommitted changes at the four crossings where the drawn summer's slicer had not been rerun (run folder crossed/slicer, extracted summer, other leaves schematic). At ff_hot_low every sample gives a figure and the worst offset after trim is 3.05 mV (sample 6, samples from 0.22 mV), well inside the 12 mV row. At ss_rc_low, ss_hot_rc_low and ff_cold_rc_high every sample stopped at the deck's operating-point check ("false operating point"), so the record lists all 60 samples as misses. The points look real: the replica loop sits within 13.2 mV of vref and vbn between 0.92 and 1.02 V in every sample. It is the tail window that rejects them, because the deck picks it from the supply alone (0.84 to 0.90 V at 1.8 V, 0.81 to 0.87 V at 1.71 V, 0.86 to 0.91 V at 1.89 V), and at these crossings vtail sits at 0.912 to 0.927 V, 0.880 to 0.896 V and 0.849 to 0.860 V.

| vtail of the summer in the slicer bench (V) | Window at this supply (V) | Samples voided |
|---|---|---|
| ff_hot_low, 0.824 to 0.838 | 0.81 to 0.87 | 0 of 20 |
| ss_rc_low, 0.912 to 0.927 | 0.84 to 0.90 | 20 of 20 |
| ss_hot_rc_low, 0.880 to 0.896 | 0.81 to 0.87 | 20 of 20 |
| ff_cold_rc_high, 0.849 to 0.860 | 0.86 to 0.91 | 20 of 20 |

To see what the slicer does there, we ran the same bench once more at these three crossings from a private copy of the tree in which every supply's tail window was widened to 0.80 to 0.95 V, so that a railed loop is still caught by the loop and bias windows (run folder crossed/slicerwin-out, the change in crossed/slicerwin.diff, `signoff sim` with the crossed configuration, not through `make crossed` and not in the record). Every sample gave a figure and none had a trip outside its ramp. The worst offsets after trim are 7.69 mV at ss_rc_low (sample 19), 5.06 mV at ss_hot_rc_low (sample 8) and 7.93 mV at ff_cold_rc_high (sample 3), all under the 12 mV row. These are diagnostic figures of a changed check, so the row stays open at these crossings until the bench's own window holds there.

### What the lane and model benches show at the crossings

- Where the benches ran, the lane is error-free over its 162 bits, the training locks with the sliding tap on the echo's cursor, the model places all six echoes and settles within 83,968 UI, and both search cases end as they must. The model eye is within 2.6% of the transistor eye everywhere.
- The eye is smallest at the two hot crossings with res and cap low (264.0 mV at ff_hot_low, 264.7 mV at ss_hot_rc_low), below the 284.7 mV of the locked ff corner, because the main cursor at the summer output falls to 159 and 163 mV there. The cold crossings and ff_rc_high give 448.6 to 477.5 mV, above every locked corner.
- Energy stays between 17.38 and 20.74 pJ/bit, under the 28 pJ/bit held at tt.
- The bus-order count misses at four of the five crossings that ran (12, 6, 4 and 1 bits), against 3, 2 and 0 bits at tt, ss and ff. This is the open row lane_bus_order, and the crossings make it worse, most at ss_cold. We did not separate how much of it comes from the error slicer's trip after a 1 (7.6 mV above its trip after a 0 at code 100 at ss_cold, 10.4 and 11.5 mV at ff_rc_high and ff_cold_rc_high) and how much from the summer output's slope after the clock edge.
- The bring-up code is 6 at the cold crossings and ff_rc_high, where the tail at 3 UI is negative, and 7 at the hot ones. At ss_hot_rc_low the tail is over its budget at every code (open row tail_budget).

## What the crossings show

In the schematic snapshot every specification row is met at every crossing, except the slicer offset at ss_cold, which misses by 0.39 mV in one of 20 samples, within the bench's resolution (below). Every budget of the plan that misses at a crossing misses at a locked corner too. On the previous summer h2 settling missed at two crossings only.

- h2 settling is slowest at ss_cold (333.0 ps) and ss_rc_low (317.7 ps), both on the rising step, against 284.4 ps at the locked ss, and meets the plan's 350 ps budget everywhere. The previous summer gave 355.0 and 351.7 ps at these crossings. We did not separate which change of the new summer (the h2 cells at W 2, vcas near 1.43 V, the tail bias) gained the 22 to 34 ps. The slow corners are the ss ones at -40 and 27 C, where the threshold is highest. The hot ss corners (ss, ss_hot_rc_low) are faster although their mobility is lower, which points at the overdrive of the DAC's steering and sign devices rather than at the load's RC.
- The slicer offset is worst at ss_cold (12.39 mV) and ff_rc_high (11.56 mV, with a second sample at 11.06 mV), and ff_cold_rc_high gives 9.53 mV. In each of these samples one slicer trips 9 to 12 mV below the null after at least one history, while the other two slicers stay within about 6 mV. The trip is the mean of two ramp levels about 6 mV apart at the summer output, so each figure is known to about +-3 mV, and the bench cannot tell 12.4 mV from 10 mV. On the new summer the slicer gives 3.93 mV at tt, 8.12 mV at ss, 10.17 mV at ss_cold and 8.58 mV at ff_rc_high (run folders out-slicer-CORNER of that change), so the ss_cold miss below is not repeated, and the ff figure is in the failures below.
- Threshold memory is met everywhere. The worst crossing is ss_rc_low (2.97 mV, trips 8.52 and 11.48 mV), which is at the limit within the bench's resolution of 0.16 mV per trip, while the locked corners give at most 1.41 mV (tt). On the new summer thmem gives 1.56 mV at tt, 0.78 mV at ss, 1.87 mV at ss_rc_low and 0.94 mV at ff_rc_high (run folders out-thmem-CORNER of that change). The four crossings left were run later on the same summer's schematic, still with its 6 um load fingers (run folders xthmem/CORNER): 0.47 mV at ss_cold, 0.16 mV at ff_hot_low, 0.47 mV at ss_hot_rc_low and 0.16 mV at ff_cold_rc_high, so thmem on the new summer is met at all six crossings. On the extracted summer with 4.5 um load fingers it is met at all six as well, worst at ff_cold_rc_high (1.72 mV, The short benches at the crossings).
- The CTLE boost is lowest at ss_hot_rc_low (9.44 dB) and ff_hot_low (9.94 dB), about 1 dB under the lowest locked corner. Both are hot with res and cap low, and the loss is in the gain at 800 MHz. The CTLE and input cells did not change since the earlier snapshot, and their figures repeat it to the last digit.
- slide_mux meets both rows everywhere, with the least candidate margin at ss (227.7 ps) and the least retiming slack at ss and ss_hot_rc_low (317.5 ps). On the new summer (run folders out-slide_mux-CORNER of that change) the candidate margin moved by -10 to +52 ps against the previous summer, and the slack and delay repeat to the last digit. Its delay misses the plan's 80 ps at ss at every corner, worst at ss_cold (181.6 ps against 175.3 ps at ss), as the digital notes show at the locked corners.
- The divider starts every one of its eight releases on the right word phase with a 10.000 ns first period at every corner run.
- The sliding DAC's full scale falls 1.9 to 3.5% short of 31 code-1 steps, and its 16-cell bit keeps 94 mV (ss_hot_rc_low) to 215 mV (tt) of margin. The full scale is lowest at ss_cold (41.34 mV) and ff_hot_low (41.72 mV), both at 1.71 V, against the 35.2 mV of cursor 3 with the echo at 3 UI at ss. The previous summer fell 4 to 20% short, its 16-cell bit sat below saturation everywhere, and its full scale was 26.5 mV at ss_hot_rc_low (summer notes).
- The return loss, the CTLE's common mode, supply current and tail margin, and the summer's tail margin and supply current are worst at a locked corner. The summer's common mode, its h2 LSB and the cell margins of both DACs are worst at crossings (1.307 V at ff_hot_low and 1.432 V at ff_cold_rc_high, 2.390 mV at ss_cold and 2.634 mV at ss_rc_low, 94 and 61 mV at ss_hot_rc_low), all inside their limits. The summer's currents now follow vdd over the load poly, so its extremes come from vdd and temperature more than from the locked pairing of process and passives.

## Misses

At the crossings:

- slicer at ss_cold: 12.39 mV in sample 19 against the 12 mV row (the other 19 samples give 4.07 to 6.79 mV). Slicer X of that sample was trimmed to code 15 against a summer null of 13.7 mV and trips 12.39 mV (after +150 mV) and 9.31 mV (after -150 mV) below the null, while A and B trip within 6.6 mV. The sample was rerun by hand from its own deck (run folders diag19, diag19_noprbs, diag19_nocal and diag19_fine under crossed). Without the PRBS during the trim the same codes came out and X gave 9.30 mV. With cal_en low and no traffic during the trim, the sample gave 5.85 mV. With the ramp steps halved and the ramps centred 10 mV below the null, X tripped at -5.37 and -3.90 mV. The figure therefore moves with the ramp by more than its margin to the row, and this miss is at the bench's resolution rather than a proven loss of trim. The trim (cal_en high) against the traffic that follows is still not separated from the ramp's own dynamics, as the slicer notes say.
- slicer at ff_rc_high, for reference: 11.56 mV in sample 6 meets the row by 0.44 mV with the same pattern (slicer B at -11.56 and -9.31 mV, A and X within 1.4 mV), so the same resolution applies.
- dc at ss_cold, ss_rc_low and ff_cold_rc_high: CTLE output common mode 1.290, 1.474 and 1.458 V, outside the 1.3 to 1.4 V where the summer's gain was checked. That range is not a budget.
- slide_mux at every ss crossing: delay 158.8 to 181.6 ps against the plan's 80 ps at ss.
- lane at ss_cold, ff_rc_high, ss_hot_rc_low and ff_cold_rc_high on the extracted summer: 12, 6, 1 and 4 rx_err and bit-0 order errors against the lane_bus_order row's 0 (run folder crossed/lane-model).
- lane and model at ss_rc_low on the extracted summer: both benches stopped in their block simulations, so every lane and model row is a miss there (Failures met).
- slicer at ss_rc_low, ss_hot_rc_low and ff_cold_rc_high on the extracted summer: every sample voided by the deck's tail window, so the slicer_offset row has no figure there (run folder crossed/slicer).
- model at ss_hot_rc_low on the extracted summer: the tail at 3 UI is over its budget at every CTLE code (2.62 mV against 2.32 mV at code 7), as at the locked ff corner.

The previous summer also missed the plan's 350 ps h2 settling at ss_cold and ss_rc_low, its output common mode at ff (1.513 V, above the slicers' input range), its main tail's saturation at ss (-25 mV), the 2 mV h2 LSB at ff (1.943 mV) and the saturation of its sliding 16-cell bit at every corner. The new summer meets all of these.

At the locked corners, for reference (not caused by a crossing):

- dc at ss: the CTLE's upper tail devices keep 21 mV (22 mV at ss_hot_rc_low).
- slide_mux at ss: delay 175.3 ps against the plan's 80 ps.

## Not run

- The lane and model benches ran at every crossing on the extracted summer, but at ss_rc_low both stopped in their block simulations, so that crossing has no lane or model figure (The lane and model benches at the crossings).
- On the new summer the slicer bench was rerun only at tt, ss, ff, ss_cold and ff_rc_high. On the extracted summer with 4.5 um load fingers it ran at ff_hot_low, and at ss_rc_low, ss_hot_rc_low and ff_cold_rc_high its operating-point check voided every sample, so the slicer row has no figure at those three crossings on this summer. thmem ran at every locked corner and crossing, and again at every crossing on the extracted summer with 4.5 um load fingers.
- The slicer and the divider were not rerun at the locked corners, because their figures there come from the fresh-clone CI run and the digital notes.

## Failures met

- The slicer bench voided every sample at ss_rc_low, ss_hot_rc_low and ff_cold_rc_high at its operating-point check, because its window on the summer's vtail is chosen by the supply alone and holds at the locked corner of that supply only. A crossing needs its own window. One way is a window per corner that the configuration passes to the deck as a parameter, checked against the summer bench's operating point at that corner, with the supply's window kept as the default for the locked corners.
- The lane and model benches at ss_rc_low stopped in the third halves run of the error-slicer search ("the trip is not monotonic: 10"). The error slicer of half 0 at code 60 after a 1 decided 1 at 156.61 mV and 0 at 158.18 mV of summer output, so near its trip its decision depends on its earlier ones over more than one search step. The search stops on such a result by design. The fix, a trip read so that it does not depend on the order of the tests, is described in the model notes (Failures met) and is not made yet.
- The first dc deck kept its tap steps in vectors, which each op run left behind in its own plot, so the later lines found nothing and ngspice stopped. The steps are now carried in control variables.
- The slicer bench at ff on the new summer lost 3 of its 20 samples (9, 13 and 19) with "a trip lies outside its ramp". Dynamic gmin stepping failed in every ff sample, and in these three true gmin stepping settled on a false point with the CTLE outputs at 0.12 V and the summer's replica node at 0.04 V. vbn and the CTLE then recovered only during the trim, so the trim railed (codes up to 256) and the summer output did not follow the runs (5 mV for a run of 150 mV). Sample 9 rerun from its own deck with source stepping (gminsteps=0) found the real point (CTLE outputs 1.56 V, replica node 1.47 V) and gave 5.92 mV (run folder diag9). The slicer bench now uses source stepping. Its ff rerun (out-slicer2-ff) measured samples 1 to 12 (1.00 to 10.80 mV), but in sample 13 source stepping failed too and the transient's own operating point had not converged after 13 minutes, so the run was stopped and samples 13 to 20 were not run. The slicer row at ff on the new summer is therefore open: the operating point of the slicer deck at ff needs a start that converges in every sample (for example the lane's power-up with nodesets).
