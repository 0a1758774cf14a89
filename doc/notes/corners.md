# Crossed corners

The locked corners tie process, supply, temperature and the passives together: ss runs at 1.71 V and 125 C with res and cap high, ff at 1.89 V and -40 C with res and cap low. The specification's range (1.8 V within 5%, -40 to 125 C) allows other combinations, and a receiver can meet its worst case at one of them. We ran the shortest bench of each block once at six crossed corners, outside CI, on the schematic netlists of every leaf (no layout is drawn yet).

| Corner | Process | vdd (V) | Temperature (C) | res and cap | Question |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high | slow devices at high threshold with little headroom |
| ff_hot_low | ff | 1.71 | 125 | low | fast devices with the lowest supply and load resistors |
| ff_rc_high | ff | 1.8 | 27 | high | passives against transistors |
| ss_rc_low | ss | 1.8 | 27 | low | passives against transistors |
| ss_hot_rc_low | ss | 1.71 | 125 | low | the ss corner with the passives swapped |
| ff_cold_rc_high | ff | 1.89 | -40 | high | the ff corner with the passives swapped |

The corners were added in a private signoff configuration that includes the project's configuration and adds these six [[corner]] entries, and each bench was run once with `signoff sim` at each corner, one simulation at a time. The locked corners were rerun in the same way for reference. All runs of one bench used the same snapshot of the netlists, so its columns are comparable.

## Benches

- ctle and input are the project's benches (CTLE boost at code 7, loaded by both summers, and the input return loss with pads and ESD).
- summer is the drawn summer's own bench (full-scale h2 step from a history flop, three slicers with their thdacs on each output). It was run through a second private configuration that includes the summer's configuration and adds the same corners.
- slicer is the project's slicer bench, run with 2 mismatch samples per corner (the row's 20 samples were not run), and thmem is the slicer threshold memory bench, added to the private configuration because the project's configuration has no entry for it yet. Both ran on the slicer, thdac and flop netlists of a later snapshot than the other benches, while those blocks were still being redesigned, so their figures hold only for that snapshot.
- slide_mux is the project's sliding candidate bench. It stops at every corner on a measurement window that runs past the end of the simulation (below), so only the figures it printed for position 3 are given.
- The DC run calls tap_steps() of the lane bench (pads, rx_term, CTLE with cal_en high, one summer at full-scale codes), and then takes one operating point in normal operation (cal_en low, code 7, both DACs at full scale with d low). It prints the bias line, the common modes, the supply current of each block and the saturation margin (vds less vdsat) of the tails, so that a dead bias or a stage near a rail shows. The script is not part of the project.

## Results

Every figure is from the schematic. Each cell names its run as bench and corner (for example "ctle at ss_cold" is the ctle bench at ss_cold).

| Figure (bench) | Limit | tt | ss | ff | ss_cold | ff_hot_low | ff_rc_high | ss_rc_low | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| CTLE boost at code 7, dB (ctle) | >= 7 (>= 8 budget) | 11.77 | 11.02 | 10.87 | 12.62 | 9.94 | 12.97 | 10.34 | 9.44 | 13.46 |
| CTLE gain at 1 kHz, dB (ctle) | -6 to 0 budget | -3.71 | -2.69 | -3.99 | -3.11 | -3.94 | -3.60 | -3.86 | -3.41 | -3.62 |
| Return loss to 800 MHz, dB (input) | <= -10 | -23.07 | -17.79 | -19.79 | -20.94 | -21.50 | -19.75 | -20.08 | -21.17 | -21.01 |
| h2 settling, worst edge, ps (summer) | <= 400 (350 budget) | 301.6 | 287.3 | 245.3 | 351.7 | 312.5 | 256.7 | 350.4 | 267.4 | 241.3 |
| h2 LSB, mV (DC) | 2 to 4 budget | 2.385 | 2.813 | 1.944 | 2.486 | 2.143 | 2.634 | 2.058 | 2.136 | 2.546 |
| Sliding LSB, mV (DC) | none | 0.593 | 0.706 | 0.484 | 0.619 | 0.535 | 0.656 | 0.511 | 0.535 | 0.634 |
| vbn, V (DC) | alive | 0.966 | 1.007 | 0.935 | 0.998 | 0.935 | 0.934 | 1.000 | 1.007 | 0.935 |
| Pad common mode, V (DC) | about 1.1 | 1.102 | 1.047 | 1.157 | 1.047 | 1.047 | 1.102 | 1.102 | 1.047 | 1.157 |
| CTLE output common mode, V (DC) | 1.3 to 1.4 (summer input) | 1.416 | 1.266 | 1.566 | 1.290 | 1.370 | 1.361 | 1.474 | 1.377 | 1.458 |
| Summer output common mode, V (DC) | 1.2 to 1.4 (summer), 1.2 to 1.5 (slicer input) | 1.374 | 1.249 | 1.520 | 1.265 | 1.322 | 1.310 | 1.439 | 1.342 | 1.405 |
| CTLE supply current, mA (DC) | 3 budget | 2.65 | 2.56 | 2.69 | 2.63 | 2.59 | 2.66 | 2.64 | 2.56 | 2.69 |
| Summer supply current, mA (DC) | 2.5 budget | 1.64 | 1.50 | 1.69 | 1.56 | 1.65 | 1.65 | 1.64 | 1.58 | 1.67 |
| Summer main tail margin, mV (DC) | > 0 | 199 | -32 | 442 | 84 | 152 | 207 | 202 | 57 | 341 |
| CTLE tail margin, mV (DC) | > 0 | 142 | 18 | 248 | 88 | 90 | 174 | 109 | 19 | 247 |
| h2 MSB cell margin, mV (DC) | > 0 | 153 | 31 | 156 | 114 | 109 | 154 | 144 | 35 | 155 |
| Sliding MSB cell margin, mV (DC) | > 0 | 150 | 4 | 158 | 85 | 133 | 169 | 113 | 5 | 157 |
| Slicer offset after trim, worst of 2 samples, mV (slicer) | <= 12 | 8.41 | 14.74 | not run | no value | 2.76 | 9.14 | no value | not run | not run |
| Threshold memory, mV (thmem) | 3 budget | 3.28 | 9.06 | not run | 11.41 | 2.19 | 2.66 | 14.38 | not run | not run |
| slide_mux delay at position 3, worst edge, ps (slide_mux) | 80 budget at ss | 127.5 | not run | not run | 176.7 | not run | not run | not run | not run | not run |
| Candidate settling margin at position 3, worst edge, ps (slide_mux) | > 0 | 266.0 | not run | not run | 200.3 | not run | not run | not run | not run | not run |

The summer bench's own h2 LSB agrees with the DC run within 0.01 mV at every corner.

## What the crossings show

The front end (ctle, input and the DC run) and the summer's h2 step meet every specification row at every crossing, but the locked corners do not bound every figure:

- The CTLE boost is lowest at ss_hot_rc_low (9.44 dB) and ff_hot_low (9.94 dB), about 1 dB under the lowest locked corner (10.87 dB at ff). Both are hot with res and cap low, and the loss is in the gain at 800 MHz (6.0 dB at both, against 6.9 dB at ff), while the gain at 1 kHz barely moves. They keep 1.4 dB over the plan's 8 dB target at ss.
- h2 settling is slowest at ss_cold (351.7 ps) and ss_rc_low (350.4 ps), against 287.3 ps at the locked ss. Both miss the plan's 350 ps budget for the summer by less than 2 ps and meet the drawn summer's 400 ps row. The rising step is the slow one at both.
- The slicer offset is worst at ss_cold and the threshold memory at ss_rc_low and ss_cold, beyond the locked ss.
- The return loss, the h2 LSB range, the extremes of both common modes and every saturation margin are worst at a locked corner.

## Misses

At the crossings:

- slicer at ss_cold: no offset_mv in either sample, so the row reads "not measured". In each sample at least one of the 12 trips lies outside its ramp, which spans about +-15 mV at the summer output there, and the trips that were found reach 19.5 mV (sample 2, slicer A after the positive run), 18.5 mV (sample 1, slicer X after the positive run) and 15.8 mV (sample 2, slicer X after the negative run). The limit is 12 mV.
- slicer at ss_rc_low: no offset_mv in either sample. Here the gain from the driver to the summer output is 0.34 (0.41 at tt), so the ramp spans only about +-10 mV at the summer output, narrower than the 12 mV limit. A trip outside the ramp therefore proves no miss, and the trips that were found reach 11.0 mV. The bench needs a ramp of at least +-12 mV at the summer output at every corner before this crossing can be judged.
- thmem at ss_cold: threshold memory 11.41 mV (trip 6.48 mV after 24 cycles of +150 mV, 17.89 mV after 24 cycles of -150 mV) against the plan's 3 mV budget.
- thmem at ss_rc_low: threshold memory 14.38 mV (trips 3.67 and 18.05 mV), the worst of the corners run. ff_rc_high and ff_hot_low keep 2.66 mV and 2.19 mV.
- summer at ss_cold: h2 settling 351.7 ps against the plan's 350 ps budget (the summer row's 400 ps is met).
- summer at ss_rc_low: h2 settling 350.4 ps against the same 350 ps budget.
- DC at ss_rc_low and ff_cold_rc_high: summer output common mode 1.439 V and 1.405 V, over the 1.2 to 1.4 V window of the summer notes (the slicer's 1.2 to 1.5 V input range is met).
- DC at ss_cold, ss_rc_low and ff_cold_rc_high: CTLE output common mode 1.290 V, 1.474 V and 1.458 V, outside the 1.3 to 1.4 V that the summer notes give for its inputs. That range is where the summer's gain was checked (within 2%), not a budget.
- slide_mux at ss_cold: the slide_mux delay at position 3 is 176.7 ps against the plan's 80 ps at ss (127.5 ps at tt). The bench's own figures were not judged, because the run stops first (below).

At the locked corners, for reference (not caused by a crossing):

- slicer at ss: 14.74 mV worst of 2 samples (13.12 and 14.74 mV) against the 12 mV limit.
- thmem at tt and ss: 3.28 mV and 9.06 mV against the plan's 3 mV budget.
- DC at ff: h2 LSB 1.944 mV under the plan's 2 to 4 mV window.
- DC at ff: summer output common mode 1.520 V above both the summer's 1.2 to 1.4 V window and the slicer's 1.2 to 1.5 V input range. The CTLE output is at 1.566 V at ff and 1.266 V at ss, outside 1.3 to 1.4 V at both.
- DC at ss: the summer's main tail sits 32 mV below saturation (vds 0.318 V), and the CTLE tail and the sliding DAC's MSB cell keep 18 mV and 4 mV. ss_hot_rc_low is nearly as tight (57, 19 and 5 mV).
- The sliding LSB (0.48 to 0.71 mV) is outside the plan's 2 to 4 mV DAC window at every corner. The summer notes set it to a quarter of the h2 LSB by design.

## Bench failures

- slide_mux stops at tt and at ss_cold alike. At position 8 the first rise of hs_o after 8 ns comes at about 12.2 ns, so the window for its final value (from 13.4 ns) starts after the 13 ns end of the run, and signoff rejects the zero that ngspice then gives. The run must last until the launch edge plus 2.3 ns for every position, or the edges must be taken earlier.

## Not run at the crossings

- The lane bench and the model bench take 10 to 90 minutes a corner, so they were left out.
- The divider bench (div) was not run. One run takes 15 to 20 minutes on this machine, and a trial at tt on an earlier netlist was stopped by our 20 minute time-out before it printed a figure.
- slicer at ff, ss_hot_rc_low and ff_cold_rc_high, and the 20-sample run of the row, for lack of time.
- thmem at ff, ss_hot_rc_low and ff_cold_rc_high, for lack of time.
- slide_mux beyond tt and ss_cold, because the bench stops on its window at every corner.
