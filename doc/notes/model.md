# Link model

The link model (model/) is a bit-by-bit Python model of the lane from the bench driver to the 400 MHz capture. The real RTL runs against it in Icarus through cocotb (dv/train.py), and the model bench uses it to place echoes from 3 to 8 UI without a transistor run per placement. Every parameter comes from transistor block simulations at the corner being judged, through the kit's expanded models and the cells' netlists that signoff hands the bench.

## Equations

The model works on symbols d = 2b - 1 and on two instants per half: the effective sampling instant, where A and B decide, and the buffered slicer clock edge, clock_lead earlier, where the error slicers decide. Bit n belongs to the even half when n is even.

- Front end. Each channel is reduced to its far end: the open-circuit voltage per volt of driver EMF, V_oc(f), and the differential source impedance Z_s(f), from one ngspice AC run of the channel netlist (no transistors). The pads see V_pad = V_oc Z_in / (Z_in + Z_s), where Z_in(f) is the lane's differential input impedance at the CTLE code in force. The summer output is V_sum = H(f) V_pad, with H(f) the transfer from the pad differential to that half's summer output.
- Pulse. One symbol is a 625 ps bit of 0.8 V EMF with 100 ps linear edges (half the driver's open-circuit swing, so the response is the one to d = +1 against d = 0). p(t) is the inverse FFT of its spectrum times V_oc Z_in/(Z_in + Z_s) H on a 12.5 MHz grid to 12.5 GHz (80 ns period, 5 ps steps).
- Cursors. h_k = p(phase + k UI) for k = -3 to 60, at each half's sampling instant, and g_k = p(phase - clock_lead + k UI) at its clock edge. The even and odd halves use their own H (the two summers are identical and load the CTLE alike, so the two tables agree).
- Summer output: y[n] = sum over k of h_k d[n-k] + noise - L_h2 c_h2 q[n-2] - L_s c_s s q[n-c], where q are the lane's own decisions (as +-1), c_h2 and c_s are the signed tap codes, and (c, s) is the position map's entry at hs_pos.
- Slicers: q = 1 when y > code L_thr + offset + (M/2) m + S q[n-1], with m the slicer's memory state. The error slicers compare y built on g_k instead of h_k, with the same taps and noise. m follows the slicer's own decisions, m <- a m + (1 - a)(+-1), a = exp(-1.25 ns / tau) per evaluation. S is the error slicer's history shift, zero for A and B and under cal_en, and q[n-1] is the lane's previous decision as 0 or 1.
- Unrolled h1: a half takes slicer A when the other half's latest decision was 1 and B when it was 0. cal_force bit 0 forces A and bit 1 forces B. cal_en sets the input term to zero and leaves the DAC terms, the offsets, the memory and the noise.
- Noise: Gaussian, seeded by the link's seed, with the rms of the summer's output noise from .noise (pads, termination, CTLE and summer, 100 ohm source, integrated to 20 GHz).
- Patterns: PRBS31 (x^31 + x^28 + 1) and PRBS7 (x^7 + x^6 + 1), started from a state drawn from the seed.

The sampling phase is fixed per link, like the bench clocks of the lane. It is the phase within a UI of the peak that leaves the largest h0 less every cursor from -3 to 60 that an ideal DFE does not take (h1 by unrolling, h2, and the sliding cursor picked by the logic's search rule), at the bring-up CTLE code.

The search rule is model/placement.py, which the phase choice, the Python LMS and the bench's search figures all call. With the expected polarity s (-1 by default, for the negative centre lobe of two low-impedance connector pairs), a candidate p of 3 to 8 is eligible only when its own correlation c(p) has the sign s, and eligible candidates are ranked by s (2 c(p) - c(p-1) - c(p+1)). Ineligible candidates and negative scores count as zero, as in the logic. A winner tied to another lag is ambiguous. A winner under an absolute floor, or no winner at all, leaves the tap off, and a winner at or above the floor must lead the runner-up by a margin, or the search is ambiguous (logic notes, Sliding-tap search). On pulse cursors the rule runs on h2 cancelled, as ADAPT leaves it, with no floor or margin.

The echo's cursor is the cursor of 2 to 10 with the most negative sample of the echo alone (the pulse with the echo connectors less the pulse with them replaced by line, at the same phase), the earlier one on a tie (model/link.py echo_cursor_of). The connectors are low in impedance, so the centre lobe is negative, and the largest magnitude is not used because the leading side lobe can come close to it.

## Parameters and their block simulations

model/blocks.py runs these decks at every corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Most of their time goes to the slicer fixture and the two rx_half copies, whose thdacs hold 512 cells each. Their CPU time is given under CPU time of the block runs below.

| Parameters | Deck |
|---|---|
| H(f) of each half and Z_in(f), codes 0 to 7 | pads, rx_term, CTLE and both summers, each loaded by its three slicers and thdacs as in the lane, driven from 2 x 50 ohm through 100 nF; one operating point, one AC sweep (1 MHz, then 25 MHz to 12.5 GHz in 25 MHz steps) and one .noise per code, codes set by `alter` |
| output noise rms, codes 0 to 7 | .noise of the same deck with the default solver |
| h2 and sliding LSB | tap steps (DC, codes +-31) |
| position map | summer at sliding code +31 behind slide_mux, inputs at the CTLE's common mode; for each hs_pos every history input is raised alone, and the one that moves the output by most of twice the full scale is the selected cursor, with the sign of the move |
| threshold LSB, offset, sampling delay | slicer blocks (clock buffer, three slicers, 40 mV step swept across the clock edges, ramps at codes +-100) |
| error slicers' threshold LSB and offset, history shift | two copies of rx_half driven at the summer's input, each with its own clock buffer and the ten flops that k0 drives in the lane; A and B at codes +4 and -4, the error slicer at code 60 in one copy and 140 in the other; every test bit follows a previous bit of its own size, negative for a 0 and positive for a 1, the two on alternate clock cycles; each trip is searched on a grid of 85 steps from 0.8 to 3 times the thdac output at the error code (at the summer output, through a first guess of its gain) in three runs of 6, 4 and 3 tests of each history, each run inside the bracket left by the runs before; the trip is the summer output at the slicer clock edge midway between the two grid points around it |
| clock_lead | the same two rx_half copies with a quiet input for five clock cycles; the sampling delay less the mean delay from the clock pin to each copy's buffered clock, both through vdd/2, first cycle left out |
| threshold memory, its time constant, resolving time | the same fixture with one slicer under 24 cycles of +150 mV then 24 of -150 mV, its thp - thn read at every edge; a second slicer flips at +-5 mV every cycle and its slowest clock-to-q is the resolving time |

Notes on the slicer figures:

- No slicer bench figure reaches the model (benches share no results), so the model measures its own memory from the thdac outputs: thp - thn over the last 4 edges of the + block less that of the - block, referred to the slicer input by the ratio of the threshold LSB at the input to the DAC's own LSB. The time constant comes from one first-order fit of both blocks. When the memory is lost in the kickback's scatter the fit finds no decay, or one faster than two cycles, and the time constant is taken as one block (30 ns).
- The slicer blocks' ramps come from below after a run of zeros, so their offset holds the shift of a - history. The model's offset is that figure plus half the (negative) memory, which is the slicer's offset at a neutral history.
- The three slicers of a half share the summer output, whose output resistance is about 550 ohm per side. Once they start to evaluate, their kickback pulls that node, and an error slicer near its threshold is still resolving while the A and B slicers, far from theirs, kick hardest. Referred to the summer output at the slicer clock edge, the error slicer therefore trips well above code x LSB of the slicer blocks, and its LSB there is about 1.8 times theirs (3.158 mV at tt and 2.960 mV at ss, lane runs kick/out-tt2 and kick/out-ss1). The model takes the error slicers' LSB and offset from the rx_half fixture, where the kickback is in the trip, and keeps the slicer blocks' figures for A and B. The memory of each is scaled by its own LSB over the DAC's.
- The error slicer's trip is close to linear in its code. At tt, four codes in one fixture run gave 162.2, 285.6, 420.0 and 613.1 mV at codes 60, 100, 140 and 200, within 4 mV of one line of 3.23 mV per code (coarse ramps only, schematic, run folders kick/fixture/p1 and p2).
- The lane has no mismatch, so the three slicers of each kind get the same offset, gain and memory in both halves.

### Error slicer trip after a 0 and after a 1

The error slicer's trip moves with the previous bit. In the lane it meets each bit one UI after the other half's bit, and after a 0 the summer output is still rising at the slicer clock edge, while after a 1 it is flat. The kickback of the three slicers on the shared summer output differs between the two as well. SS-LMS in silicon settles each level where its error slicer trips on the pattern that it judges, so the even level (a one after a one) and the odd level (a one after a zero) see different trips, and h1 with them.

The halves runs therefore give every test bit a previous bit. Each clock cycle of a copy holds the previous bit for one UI and the test bit for the next, which ends half a UI after the sampling instant (the clock pin's edge plus sampling_delay), as the two halves' bits sit in the lane. The summer input moves between the bits on a ramp of 0.8 UI centred on the bit boundary. After a 0 the summer output then still rises at the slicer clock edge, by about 1/1,270 of the step per ps at tt, where the model's 0-to-1 step in the lane rises by about 1/1,080 of its 475 mV per ps there (0.44 mV/ps). After a 1 it is flat within 0.08 mV/ps. The previous bit has the test bit's own size, with the opposite sign for a 0 and the same sign for a 1, because the level that an error slicer tracks is the size of the lane's ones. The two histories alternate from cycle to cycle, so one search of four trips (codes 60 and 140, each after a 0 and after a 1) takes the same three halves runs of 12, 8 and 6 cycles as the search after a 0 alone did.

- The threshold LSB and offset come from the trips after a 0, as before.
- history_shift is the line through the two trips after a 1 less the line through the two trips after a 0, stored per error slicer as the shift at code 0 and its change per code. It is referred to the summer output at the slicer clock edge, and both error slicers take it, because they are the same circuit.
- The error slicer decides 1 on about half of its tests in these runs, so its trips are taken at neutral history, without the memory correction that the A and B slicers get.

The link adds the shift at the error slicer's own code to its threshold when the lane's previous decision was 1, except under cal_en, where the summer input is held at zero. The RTL then trains the even level where the transistors trip after a 1 and the odd level on the line alone. A shift of +x lowers the even level's code by x / LSB and h1 by x/2, which tests/test_model.py checks with a sign-sign LMS on the link.

`make model-params` at tt on the present circuit (run folder errmodel, params/blocks_ramp08 and params/model_tt.json, extracted summer, other leaves schematic) gave the figures below. The column with a 0.9 UI ramp is the run before it (params/blocks_ramp09), whose summer output after a 0 still rose at about 1/510 of the step per ps at the clock edge.

| Error slicer behind the summer, tt | ramp 0.8 UI | ramp 0.9 UI |
|---|---|---|
| threshold LSB after a 0 (mV) | 2.565 | 2.492 |
| offset after a 0 (mV) | -12.61 | -11.90 |
| trip after a 1 less trip after a 0, code 60 / code 140 (mV) | 2.73 / 11.83 | 6.88 / 17.93 |
| history_shift at code 0 (mV), per code (uV) | -4.10, 113.8 | -1.41, 138.2 |
| history_shift at code 100 (mV) | 7.28 | 12.41 |

- The trip after a 1 lies above the trip after a 0, as in the lane (lane notes, Error signs), and the shift grows with the code, because the step from a 0 of the test bit's size is steeper at the larger code.
- The shift moves by 5 mV between the two ramps, so the summer output's slope at the clock edge carries much of it. The fixture's step is a linear ramp through the summer's own pole, while the lane's has the slower tail of the channel and CTLE, so the shift is known to a few mV.
- The searches read each trip to half a grid step (about 1.2 mV at code 60 and 2.5 mV at code 140 at the summer output), so each shift is good to about 2.5 and 5 mV.
- In the lane at tt the even level trained on this model lies within about 2 mV of the summer output's own level on a one after a one, and the odd level 22 mV above its own on a one after a zero (lane notes, Levels at tt with the history shift). The link then judged its summer output at the effective sampling instant, 32 ps after the clock edge to which the trips are referred, and after a 0 the summer output rises by about 14 mV in between. The error slicers now judge at the clock edge, which brought the odd gap to 9.8 mV (Error slicers at the clock edge).
- The three halves runs took 56, 36 and 28 s of ngspice's analysis time at tt on the shared machine (74, 46 and 31 s with the 0.9 UI ramp), no more than the search after a 0 alone in the table below.

### Error slicers at the clock edge

The error slicers' trips are referred to the summer output where each rx_half copy's buffered clock rises, so the link judges each error slicer on the summer output there, and A and B on the summer output at the effective sampling instant. The time between the two is clock_lead, the sampling delay less the delay from the clock pin to the buffered clock. The model bench measures that delay in the rx_half fixture of the error slicers' runs, with a quiet input, over four clock cycles after the first (model/blocks.py clock_lead, about 80 s at tt). Run alone on the header and cells of lane run errinstant/lane-tt-pindelay at tt (run folder errinstant/cltest, extracted summer, other leaves schematic, input common mode 1.4 V) it gave 32.6 ps against a sampling delay of 113.5 ps, where the lane bench's edge_to_sampling_ps has read 32 ps at tt. The link holds the cursors of both halves at both instants (the table and the edge table of model/link.py), filters the bit stream through both, and adds the same tap DAC terms and the same noise sample to each. An added cursor carries its own value at the clock edge, and the inverted echo and the raised leading lobe of the logic bench take it from the echo alone at the clock edge. The Python LMS of the code sweep judges the cursors at the clock edge as well, with the error slicer's offset and history shift, so the code sweep trains the levels where the RTL trains them on the link.

The levels, and h1 with them, now belong to the clock edge, as do the lane bench's levels and its summer levels. A and B still take h1 from the difference of the levels, as the logic drives them, and judge at the sampling instant. In the lane bench at tt the odd level, trained on ones after a zero, then came within 9.8 mV of the summer output's own level at the clock edges, from 22.4 mV, and the even level within 4.9 mV, from 2.1 mV (run folder errinstant/lane-tt, lane notes, Levels at tt with the history shift).

### CPU time of the block runs

Every block deck runs on one thread at the lane runs' 10 ps maximum step. The error slicers' trip is searched in three short halves runs under KLU, and their clock starts at 0.25 ns instead of 2 ns, because the deck starts at its operating point and nothing moves before the clock. The other decks are as before. We ran the decks of the fresh-clone CI run at tt (before) and those of model bench run blocktime/out-tt1 (after) side by side on two cores of the loaded machine, so that both saw the same load (schematic netlists, user CPU seconds from /usr/bin/time, run folder blocktime/trial/paired).

| Run | Before (s) | After (s) |
|---|---|---|
| taps, positions, thresholds | 5 | 5 |
| slicers (40 cycles) | 119 | 119 |
| memory (48 cycles) | 139 | 139 |
| error slicers: coarse ramp of 24 tests, fine ramp of 12 | 406 + 187 | |
| error slicers: three runs of 6, 4 and 3 tests | | 73 + 54 + 43 |
| front end (AC and .noise, 8 codes) | 63 | 63 |
| total | 919 (15.3 min) | 496 (8.3 min) |

The same deck took 20 to 26% more CPU time when the machine was busier. Run one at a time earlier in the day, the total was 847 s before and about 410 s (6.8 min) after. ngspice's "Total analysis time", which the memory, halves and front-end logs now end with, follows the wall time in this build and reads high on a loaded machine.

The model bench at tt and ss (runs blocktime/out-tt1 and out-ss1) gave every parameter of the CI run's set exactly, except the error slicers' LSB and offset and their memory, which is scaled by their LSB. The placement figures did not change (cursor_hits, settle_ui, ambiguous_misses and tail_3ui_mv at both corners).

| Error slicer figure | tt, CI run | tt, out-tt1 | ss, CI run | ss, out-ss1 |
|---|---|---|---|---|
| threshold LSB (mV) | 3.158 | 3.161 | 2.960 | 2.919 |
| offset, neutral history (mV) | -27.06 | -25.94 | -20.85 | -17.15 |
| PRBS7 eye of the sweep, with the sliding tap (mV) | 470.3 | 467.1 | 597.3 | 594.8 |

Both searches read each trip to half a grid step (about 1.2 mV at code 60 and 2.5 mV at code 140 at the summer output at tt), and the offset, extrapolated to code 0, takes 1.75 and 0.75 times those errors. The trips also move with the numerics:

- The CI run's fine ramp rerun with KLU and nothing else moved both trips at tt by one step of that ramp (163.3 to 165.7 mV and 415.9 to 420.9 mV), which gives 3.190 mV and -26.6 mV.
- A 20 ps maximum step moved the coarse trips at tt from 163 to 144 mV and from 411 to 349 mV, and the slicer blocks' A and B trips by one ramp step each (threshold LSB 1.740 to 1.819 mV), so every block run keeps 10 ps.
- The memory figure (about 1 mV at the thdac) lies within the thdac output's scatter of about 1 mV from one clock edge to the next. KLU alone moved it by 0.7 mV, so the memory deck keeps the default solver. The slicer blocks under KLU gave the same trips and sampling delay in 27% less time.

The position map also runs alone as the posmap bench at every corner, which holds the project row sliding_position_map and catches the slide_mux decode fault without the long model bench (digital notes).

The front end is linear in the model. Its agreement with the transistor lane's own pulse is given below.

## Agreement with the transistor pulse

We compared the model's pulse with a transient pulse of the transistor front end at tt, code 7, on the committed nominal channel: the whole front end (pads to both summers, every slicer and thdac) with the clocks at rest, an isolated one against the zeros alone. The lane bench made that pulse while it still fitted its codes by zero forcing. The run has since been dropped (lane notes, Dropped runs), so the table below cannot be made again from the present bench. Both are schematic figures, with the model's tt parameter set from run out-tt1, before the thdac and slicer were redrawn. Cursors in mV at the model's phase:

| Cursor | -1 | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|---|
| transistors, full swing | 4.3 | 259.3 | -2.1 | -17.4 | -5.0 | 8.5 | -8.5 | 5.6 |
| transistors, quarter swing, scaled by 4 | 4.5 | 262.2 | -6.6 | -23.3 | -9.5 | 8.7 | -5.9 | 6.4 |
| model | 5.4 | 270.2 | -6.7 | -19.3 | -4.2 | 11.1 | -9.6 | 8.2 |

- The main cursor of the model is 4.2% above the transistor pulse at full swing and 3.0% above it at a quarter swing, so the summer and CTLE compress the full-swing pulse by about 1.1%.
- h0 less the sum of |h3| to |h30| is 203.3 mV in the model and 203.1 mV on transistors.
- The two transistor runs differ by up to 6 mV on single small cursors once the quarter-swing run is scaled up, so the transient (20 ps maximum step) does not settle the smaller cursors to better than a few mV. The model's echo lobes (cursors 4 to 6) sit 1 to 3 mV above the full-swing run.
- The model's peak comes 9 ps before the transistor pulse's.
- With the same trained codes (Python LMS on the model's cursors, code 7), the PRBS7 eye built from the model's cursors is 450.7 mV and the one built by superposing the full-swing transistor pulse is 458.0 mV, 1.6% apart. This is a linear superposition of the transistor pulse, not a lane run; model_eye_agreement itself comes from the lane bench.

## Parameter file of the logic bench

`make model-params` runs the model bench at tt through signoff with MODEL_PARAMS_ONLY set, so it stops after the block simulations and the code sweep and writes tests/cases/model_tt.json, which names that command in its generator field. The committed file was made on the summer with the replica tail bias (bring-up code 7). It holds the error slicers' LSB and offset from the rx_half fixture (3.026 mV and -21.5 mV), a data-slicer LSB of 1.740 mV, a sliding LSB of 1.448 mV, an h2 LSB of 2.594 mV, and a memory of -0.5 mV for A and B and -0.9 mV for the error slicers. Its memory_tau is 30 ns, the one-block value that the guard on the time constant takes when the memory is lost in the kickback's scatter (see Failures met).

## Bring-up CTLE code

The bring-up code is the one with the largest trained eye on the nominal channel among the codes whose tail stays in budget, each code at its own best phase. The tail is cursor 3 of the channel without echo, and its budget is half the echo's centre at 8 UI, both at that code and corner. A code is in budget when |tail| is under the budget. When no code is, the bench takes the code with the smallest |tail| over budget, prints tail_in_budget = 0 and says so on stderr. The bench prints the eye, tail and budget of every code, and the chosen code with its tail and budget.

The training for this sweep is a fast Python sign-sign LMS (model/lms.py), not the RTL. Levels and h2 adapt for 80,000 UI, the search places the sliding tap by the rule of model/placement.py over about 2048 error samples, and every tap then tracks for 60,000 UI, on decisions equal to the sent bits. Like the link's error slicers it judges the cursors at the clock edge, with each error slicer's offset and its history shift after a 1. A search that ends ambiguous or off leaves the sliding tap off. The eye is then taken on one PRBS7 period as the lane takes it, without noise.

The Python search has a margin of 64 counts and a floor of 1952 counts, both in units of 2 c(p) - c(p-1) - c(p+1) (model/lms.py). The logic's score registers hold half of that, so these are the logic's defaults of 32 and 976 counts (SEARCH_MARGIN and SEARCH_FLOOR). The Python floor was 2048 counts when the seeds below were run (commit 2b27cfe) and has followed the logic since commit f1ad00c. It still sits between the channel without echo and the smallest echo at the chosen codes, and every winner's count in the placement table below falls on the same side of both floors. Over seeds 1 to 5 the channel without echo scored up to 1142 counts at tt and up to 1826 at ss (the tail at 3 UI), and the echoes at 5, 7 and 8 UI scored at least 2212 (ss, 7 UI).

`python3 model/code_sweep.py PARAMS...` redoes the sweep and the Python LMS placements from parameter files, without block simulations. We ran it on the parameter sets of the present code at tt, ss and ff (run folder params), with the results in run folder bringup/sweep2. All figures are model figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| bring-up CTLE code | 7 | 6 | 7 (no code in budget) |
| tail at 3 UI / budget at that code (mV) | -1.38 / 4.68 | -6.14 / 6.19 | 4.31 / 3.05 |
| trained eye, codes 0 to 3 (mV) | 135.6, 182.9, 233.8, 275.6 | 177.7, 251.4, 325.3, 393.9 | 113.9, 144.0, 177.6, 204.4 |
| trained eye, codes 4 to 7 (mV) | 334.8, 387.1, 434.0, 467.1 | 466.2, 515.2, 566.0, 605.0 | 230.8, 278.1, 316.5, 348.1 |
| tail at 3 UI, codes 0 to 7 (mV) | 14.5, 13.2, 11.5, 9.4, 7.0, 4.4, 1.6, -1.4 | 18.7, 16.0, 12.4, 8.4, 3.9, -1.0, -6.1, -11.5 | 12.6, 12.0, 11.3, 10.2, 9.0, 7.5, 6.0, 4.3 |
| budget, codes 0 to 7 (mV) | 1.2, 1.8, 2.3, 2.8, 3.3, 3.8, 4.3, 4.7 | 2.0, 2.9, 3.7, 4.4, 5.0, 5.7, 6.2, 6.7 | 0.8, 1.1, 1.4, 1.8, 2.1, 2.4, 2.8, 3.1 |

Placements at the bring-up code: the cursor that the Python LMS placed, and in parentheses the winner's and runner-up's counts. The echo's cursor is its own placement at every corner. The ss column at code 7 shows the code that the old sweep chose.

| Echo at | tt, code 7 | ss, code 6 | ff, code 7 | ss, code 7 |
|---|---|---|---|---|
| 3 UI | 3 (3586, 0) | 3 (3738, 0) | 3 (2830, 0) | 3 (4026, 0) |
| 4 UI | 4 (3214, 0) | 4 (2558, 0) | 4 (3126, 0) | 4 (2506, 0) |
| 5 UI | 5 (3328, 1678) | 5 (2968, 2234) | 5 (3044, 0) | 3 (2854, 2576) |
| 6 UI | 6 (3376, 598) | 6 (2916, 1166) | 6 (3004, 0) | 3 (2402, 2180) |
| 7 UI | 7 (2744, 634) | 7 (2420, 1550) | 7 (2540, 0) | 3 (2250, 2172) |
| 8 UI | 8 (2722, 554) | 8 (2686, 1042) | 8 (2322, 0) | 8 (2586, 1466) |
| no echo | ambiguous (706, 0) | ambiguous (1346, 0) | ambiguous (0, 0) | 3 (2062, 0) |

The rule on the model's cursors (h2 cancelled, no floor) picks the same cursor for every echo in every column, with runner-up over winner of at most 0.51 at tt, 0.75 at ss code 6, 0 at ff and 0.997 at ss code 7. Without a floor it places the channel without echo on cursor 3 at tt and ss.

- At ss, code 7 over-equalises. Its tail at 3 UI (-11.5 mV) is eligible under the expected polarity and outscores the echo at 5, 6 and 7 UI, as in the RTL's training at ss, which placed the echo at 7 UI on cursor 3. Code 6 gives up 39 mV of trained eye and places every echo.
- Code 6 at ss is in budget by only 0.05 mV. A small shift of the front end can move the choice to code 5 (515.2 mV).
- At ff no code is in budget. The tail is positive at every code, so it is never eligible under a negative expected polarity, and every echo is placed with no runner-up. The budget is kept on |tail|, because with a positive expected polarity this tail would compete.
- The sweep's eyes moved from the parameter runs (565.2 and 594.8 mV at ss codes 6 and 7) to 566.0 and 605.0 mV, because the phase choice and the Python search now use the signed rule.
- The committed tests/cases/model_tt.json gives code 7 under the new choice too, so it was not regenerated.

With the CTLE's 288 fF degeneration unit (CTLE notes, Tail at 3 UI at ff) the bring-up codes are 5, 4 and 7 at tt, ss and ff, and every corner is in budget: -1.17 against 3.87 mV, -3.29 against 4.70 mV and -0.54 against 3.24 mV (model, parameter runs in run folders tail/a1/model-CORNER, extracted summer, other leaves schematic). tests/cases/model_tt.json was made on the 206 fF unit and was not regenerated.

## Eye, bathtub and BER estimate

model/eye.py computes the eye as the lane bench does: the smallest distance between ones and zeros of the summer output less h1 d[n-1], with h1 = (level_even - level_odd)/2. `lane_eye()` takes the lane's parameter file, the codes loaded into the lane, its bits, the launch of its first bit, the instants and the channel netlist, and gives the model's eye for model_eye_error_pct. The lane bench passes the instants at which its slicer clocks crossed vdd/2, so both eyes are read at the same times.

The bathtub gives the eye and a BER estimate over sampling phase. The BER estimate is the mean over one PRBS7 period of Q(distance to the picked slicer's threshold / sigma), with sigma^2 the summer's output noise squared plus (slope x jitter)^2 and a jitter of 1% UI rms, because no bench measures more. It is an estimate and never a simulated rate.

## Model bench

model/model_bench.py runs as the signoff command bench `model` at every corner:

1. the block simulations and the CTLE code sweep, writing the parameter set to $SIGNOFF_DIR/model_params.json;
2. the pulse of every placement from 3 to 8 UI with and without its echo connectors, and of the channel without echo, from the channel generator, with the search rule on their cursors and the Python LMS placement of each;
3. the RTL trained through dv/train.py on PRBS31 for 300,000 UI on each placement, two at a time, and three search cases: the channel without echo on PRBS31, which must end LOCKED with the sliding tap off (STATUS bit 10 set, hs_code 0), and PRBS7 with the echo at 6 and at 7 UI, which must end in an ambiguous search (FAIL cause 3, bit 10 clear).

| Figure | Meaning |
|---|---|
| cursor_hits | placements that end LOCKED with the position map's cursor at the final hs_pos on the echo's cursor, and the pulse there less the sliding DAC's share under a third of the echo |
| settle_ui | worst placement: first trace UI after which h2, the sliding code and both levels stay within 2 LSB of their final codes and hs_pos is final; a placement that does not lock counts 300,000 |
| ambiguous_misses | search cases of the three above that did not end as they must |
| no_echo_state, no_echo_cause, no_echo_sliding_off, no_echo_hs_code, and the same for prbs7_6 and prbs7_7 | end state (index of RESET to FAIL), FAIL cause, 1 when the case ended LOCKED with the tap off, and the final sliding code |
| tail_3ui_mv, tail_budget_mv, tail_in_budget | cursor 3 of the channel without echo at the bring-up code, half the echo at 8 UI there, and 1 when the first is under the second |
| echoN_cursor, echoN_mv, echoN_placed, echoN_residual_mv | per placement |
| ctle_code, trained_eye_codeN_mv, tail_3ui_codeN_mv, tail_budget_codeN_mv | the sweep |
| echoN_search_winner, echoN_search_ratio, no_echo_search_winner, no_echo_search_ratio | the search rule on the model's cursors: winner (0 when no candidate is eligible) and runner-up over winner |
| echoN_lms_placed, echoN_lms_best, echoN_lms_second, and the same for no_echo | the Python LMS on the same channel: placed cursor (0 when its search is ambiguous or off) and its two best scores in counts |
| level_code_max | the larger of (h0 +- h1) / threshold LSB, against the thdac's 255 |

## Results

Model figures of the fresh-clone CI run on commit 01b4f7b (model bench at tt, ss and ff, schematic netlists of every leaf with the summer's replica tail bias, README). Every training is the RTL in Icarus on PRBS31, 300,000 UI, seed 1, at the bring-up code, with the signed search and the floor of 976 counts. These are model figures with the real RTL.

| Figure | tt | ss | ff |
|---|---|---|---|
| h2 / sliding LSB (mV) | 2.594 / 1.448 | 2.545 / 1.423 | 2.600 / 1.448 |
| resolving time at 5 mV (ps) | 198.7 | 246.7 | 159.1 |
| bring-up CTLE code | 7 | 6 | 7 (no code in budget) |
| tail at 3 UI / budget at that code (mV) | -1.32 / 4.69 | -5.73 / 5.74 | 4.33 / 3.00 |
| trained eye, code 6 / 7 (mV) | 425.2 / 466.0 | 518.1 / 564.3 | 311.0 / 352.5 |
| main cursor, channel without echo (mV) | 296.1 | 338.0 | 229.2 |
| echo centre at 3 to 8 UI (mV) | -20.3 to -9.4 | -22.0 to -11.1 | -15.2 to -6.0 |
| placed cursor for the echo at 3, 4, 5, 6, 7, 8 UI | 3, 4, 5, 6, 7, 8 | 3, 4, 5, 6, 7, 8 | 3, 4, 5, 6, 7, 8 |
| largest residual on the echo's cursor after training (mV) | 2.12 (5 UI) | 2.63 (5 UI) | 1.66 (5 UI) |
| cursor_hits (of 6) | 6 | 6 | 6 |
| settle_ui, worst placement | 81,920 | 83,968 | 80,640 |
| channel without echo, PRBS7 at 6 and 7 UI | FAIL 3, FAIL 3, FAIL 3 | FAIL 3, FAIL 3, FAIL 3 | FAIL 3, FAIL 3, FAIL 3 |
| ambiguous_misses (of 3) | 0 | 0 | 0 |
| largest level code, (h0 + abs(h1)) / LSB | 109 | 158 | 70 |
| PRBS7 eye of the trained codes, with / without the sliding tap (mV) | 466.0 / 456.8 | 518.1 / 514.1 | 352.5 / 345.7 |

The ss code keeps its tail in budget by 0.01 mV, so a small change of the front end can move the choice to code 5 (tail -0.9 mV, trained eye about 483 mV), which places every echo as well in the Python LMS (run folder sweep2 of the bring-up change). At ff no code meets the tail budget, because the tail is positive at every code, and the signed search never ranks a positive lag, so every echo is still placed.

## Search cases with the tap left off

ambiguous_misses used to count every one of the three search cases that did not end in FAIL cause 3, the channel without echo included. A lane that refuses a channel without an echo cannot be shipped, though, and that channel carries data with the sliding tap off. The logic therefore leaves the tap off when the winner is under the floor and locks (logic notes, Sliding-tap search), and the count follows: the channel without echo is a miss unless it ends LOCKED with STATUS bit 10 set and hs_code 0, and each PRBS7 case is a miss unless it ends in FAIL cause 3 with bit 10 clear. The row's bound stays at 0. The PRBS7 cases still end ambiguous, because their winner is tied to another lag, which is ambiguous at any score.

The model bench ran once at tt on this rule (`signoff sim signoff/gumtap.toml model --corner tt`, run folder search/model-tt, extracted summer and every other leaf's schematic in the block simulations, model with the real RTL in the trainings):

| Case | End | SEARCH_BEST (floor 976) | Counted |
|---|---|---|---|
| channel without echo, PRBS31 | LOCKED at 85,280 UI, STATUS 0x0406 (bit 10 set), hs_code 0 | 357, winner cursor 3 | no miss |
| PRBS7, echo at 6 UI | FAIL cause 3, winner tied (cursor 6) | 2422 | no miss |
| PRBS7, echo at 7 UI | FAIL cause 3, winner tied (cursor 7) | 2754 | no miss |

ambiguous_misses was 0, and every echo from 3 to 8 UI was still placed on its own cursor (cursor_hits 6, settle_ui 80,640 UI), with the same bring-up code (7), tail (-1.29 mV against 3.86 mV) and PRBS7 eyes (385.88 / 381.56 mV) as CI 2ab6c63. The Python LMS leaves the tap off on the same channel (no_echo_lms_best 1134 against its floor of 1952). ss and ff were not run on this rule.

## Results before the signed search


Model figures from the schematic netlists of every leaf, one run of `signoff sim signoff/gumtap.toml model --corner C` per corner (run folders out-tt3, out-ss2 and out-ff2). These runs predate the error slicers' rx_half fixture, so their threshold LSB, offset and level codes are those of the slicer blocks. The thdac and slicer were redrawn between the first corner runs and these, so only these are given. Every training is the RTL in Icarus on PRBS31, 300,000 UI, seed 1, at the bring-up code.

| Figure | tt | ss | ff |
|---|---|---|---|
| h2 / sliding LSB (mV) | 2.385 / 0.593 | 2.813 / 0.706 | 1.944 / 0.484 |
| threshold LSB at the slicer input (mV) | 1.829 | 1.629 | 1.659 |
| slicer offset, neutral history (mV) | -0.81 | 3.76 | 7.08 |
| threshold memory, 24 cycles of +-150 mV (mV) | -1.62 | -1.37 | -0.19 |
| sampling delay / resolving time at 5 mV (ps) | 105 / 197 | 130 / 391 | 80 / 204 |
| position map | 3 to 8, sign + | 3 to 8, sign + | 3 to 8, sign + |
| trained eye, code 0 / 7 (mV) | 160 / 472 | 207 / 601 | 137 / 353 |
| bring-up CTLE code | 7 | 7 | 7 |
| main cursor, channel without echo (mV) | 299.5 | 394.1 | 230.1 |
| tail at 3 UI (mV) | -1.38 | -11.57 | 4.43 |
| echo at 8 UI (mV) | -9.39 | -13.43 | -5.98 |
| largest level code, (h0 + abs(h1)) / slicer blocks' LSB | 182 | 254 | 153 |
| cursor_hits (of 6) | 3 (4, 6, 7) | 3 (4, 6, 8) | 4 (3, 4, 6, 7) |
| settle_ui, worst placement | 300,000 | 300,000 | 300,000 |
| settle_ui of the placements that lock | 80,640 | 66,304 to 81,152 | 76,288 to 82,176 |
| ambiguous_misses (of 3) | 0 | 1 | 1 |

How each placement ended: echo centre at the summer output (mV), search ratio (runner-up over winner of |2 h(p) - h(p-1) - h(p+1)| from the model's cursors with h2 cancelled) and the end state of the RTL.

| Echo at | tt | ss | ff |
|---|---|---|---|
| 3 UI | -20.5, 0.73, FAIL 4 (sliding code -31) | -26.0, 0.60, FAIL 4 (sliding code -31) | -15.5, 0.87, LOCKED at 3 |
| 4 UI | -14.7, 0.61, LOCKED at 4 | -18.6, 0.67, LOCKED at 4 | -11.0, 0.80, LOCKED at 4 |
| 5 UI | -12.9, 0.94, FAIL 3 | -16.1, 0.91, LOCKED at 4 (wrong) | -9.6, 0.83, FAIL 3 |
| 6 UI | -12.5, 0.76, LOCKED at 6 | -15.3, 0.83, LOCKED at 6 | -9.8, 0.73, LOCKED at 6 |
| 7 UI | -10.6, 0.81, LOCKED at 7 | -13.0, 0.93, LOCKED at 3 (wrong) | -8.0, 0.77, LOCKED at 7 |
| 8 UI | -9.4, 0.91, FAIL 3 | -13.4, 0.84, LOCKED at 8 | -6.0, 0.99, LOCKED at 7 (wrong) |
| no echo | 0.52, FAIL 3 | 0.39, FAIL 4 (odd level code 252) | 0.52, LOCKED at 3 (wrong) |
| PRBS7 at 6 and 7 UI | FAIL 3, FAIL 3 | FAIL 3, FAIL 3 | FAIL 3, FAIL 3 |

The rows sliding_tap_cursor and sliding_tap_settle are missed at every corner. The model shows these causes, none of which lies in the model:

- The sliding DAC's full scale (31 LSB, 18.4 mV at tt and 21.9 mV at ss) is smaller than cursor 3 with the echo at 3 UI (about 22 mV at tt and 38 mV at ss, tail included), so TRACK ends with the code at its rail.
- The echo is three-lobed, and with the CTLE's tail added its first side lobe comes close to its centre in the search's measure. At tt with the echo at 5 UI the search ratio is 0.94, and the logic calls the search ambiguous. Where the ratio is 0.9 or more the search is ambiguous or wrong at every corner, and at ff the echo at 5 UI (0.83) is ambiguous too.
- These runs gave the error slicers the slicer blocks' LSB (1.63 mV at ss), so the level h0 + abs(h1) came to code 254 of the thdac's 255 at ss, and the no-echo training ended with a level at its rail. The error slicers' LSB behind the summer is 2.92 mV at ss, and on the parameter set of the present code the largest level code (level_code_max) is 141.5 at code 7 and 129.9 at code 6, which leaves range.
- The tail at 3 UI is under half the echo at 8 UI only at tt (ss -11.6 mV against 6.7 mV, ff 4.4 mV against 3.0 mV). On the channel without echo at ff the tail's curvature at 3 UI wins the search, and the logic places the tap there instead of calling the search ambiguous.

Run out-ss2 recorded a resolving time of 391 ps at ss. The present cells give 253.2 ps there (191.1 ps at tt and 152.2 ps at ff, parameter sets of the present code in run folder params), the 253 ps of the slicer notes, so the h1 loop keeps the budget given there. The model does not use the resolving time in its decisions.

Settling is not the problem: every placement that locks has its taps within 2 LSB of final by 83,000 UI, but a placement that does not lock counts as 300,000.

The training trace of the echo at 5 UI at tt and the bathtub of its trained codes, from the model bench of the fresh-clone CI run (model/plots.py), are in doc/model_training_tt.png and doc/model_bathtub_tt.png. The bathtub's BER estimate assumes the summer's output noise of 0.90 mV rms from .noise and 1% UI rms of jitter; the model eye at the centre is 471 mV and the estimate stays under 1e-12 from -0.355 to +0.380 UI. It is an estimate from Gaussian noise and jitter, not a simulated error rate. An earlier parameter set (run out-tt3, echo at 6 UI) gave 484 mV and -0.37 to +0.39 UI.

## Whole run before the fresh-clone CI run

The last whole run of `signoff run signoff/gumtap.toml` (on the code of the fresh-clone CI run that followed, with the error slicers measured behind the summer) gave these model figures. Every training is the RTL in Icarus on PRBS31, 300,000 UI, seed 1, at CTLE code 7, which the sweep picked at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| placed cursor for the echo at 3, 4, 5, 6, 7, 8 UI | 3, 4, 5, 6, 7, 3 | 3, 4, 4, 6, 3, 8 | 3, 4, 5, 6, 7, 7 |
| cursor_hits (of 6) | 5 | 3 | 5 |
| settle_ui, worst placement | 300,000 | 300,000 | 82,176 |
| ambiguous_misses (of 3, the channel without echo locks) | 1 | 1 | 1 |
| tail at 3 UI (mV) | -1.38 | -11.54 | 4.42 |
| PRBS7 eye of the sweep's codes, with / without the sliding tap (mV) | 470.3 / 459.3 | 597.3 / 586.2 | 351.4 / 344.1 |

The fresh-clone CI run of the present code, with the error slicer's trip found by the three-run search, gave the same placements, cursor_hits, ambiguous_misses and tails at every corner. settle_ui at ff is 81,920, and the PRBS7 eyes with / without the sliding tap are 467.1 / 459.3, 594.8 / 585.8 and 348.1 / 338.8 mV.

## Attempts on the sliding-tap placement

sliding_tap_cursor, sliding_tap_settle and search_ambiguous_cases were missed after the first three of these attempts:

1. The logic's first search ranked |2 c(p) - c(p-1) - c(p+1)| of the error correlations with a margin of 128 counts. On the tt parameter set every search with the echo at 5 or 8 UI came out ambiguous, even where the echo's cursor won (logic notes, Failures met).
2. A margin of 32 counts, the tie detection for PRBS7 and a sliding DAC widened to about 1.1 mV per LSB. The fresh-clone CI run of the lane with the retimed sliding candidates gave cursor_hits 5, 3 and 4 of 6 at tt, ss and ff.
3. A study of the placement rule itself on the model's cursors (`make search-study`, model/search_study.py, parameter sets from the model bench's block simulations at tt, ss and ff, results in build/search-study). It ranks three rules on the cursors with h0 to h2 taken off, as the search sees them after ADAPT, but without the compression of a sign-sign correlation, so it shows the best that any correlation of the error with the data could give. The rules are the logic's curvature |2 h(p) - h(p-1) - h(p+1)|, the magnitude less the larger neighbour, and the magnitude alone.

Results of the third attempt, model figures at CTLE code 7 (the winner, and in parentheses the runner-up over the winner):

| Echo at | tt curvature | ss curvature | ff curvature | ff magnitude less neighbour |
|---|---|---|---|---|
| 3 UI | 3 (0.73) | 3 (0.60) | 3 (0.87) | 4 (-0.14) |
| 4 UI | 4 (0.61) | 4 (0.67) | 4 (0.80) | 8 (0.50) |
| 5 UI | 5 (0.94) | 4 (0.90) | 5 (0.83) | 4 (0.34) |
| 6 UI | 6 (0.76) | 6 (0.83) | 6 (0.73) | 5 (0.19) |
| 7 UI | 7 (0.81) | 7 (0.93) | 7 (0.77) | 6 (0.65) |
| 8 UI | 8 (0.91) | 8 (0.84) | 7 (0.99) | 7 (0.57) |
| no echo | 3 (0.52) | 3 (0.39) | 3 (0.52) | 7 (0.56) |

The curvature places every echo only at tt, and there with ratios of 0.91 and 0.94 at 5 and 8 UI, which the correlation's compression and noise turn into ties. The other two rules place the echo's leading lobe at most placements. On the channel without echo every rule has a clear winner, at 3 UI at ss (the tail there is -11.5 mV), so the search does not end ambiguous.

We then took the causes to lie in the front end and the echo rather than in the rule:

- At the summer output the echo is three-lobed. Its leading lobe is 0.36 to 0.78 of its centre lobe, and most at ff with the echo at 8 UI (4.7 mV against 6.0 mV).
- The single-zero CTLE leaves a slowly decaying tail of 1.3 to 4.1 mV from 5 to 12 UI (skin effect), which adds to the side lobes and takes from the centre. The cursors of the channel without echo also step by up to 1.6 mV from one UI to the next, which is more than the 1.3 mV between the echo's centre and leading lobe at ff and 8 UI.
- At ss code 7 over-equalises, and the tail at 3 UI (-11.5 mV) is 1.7 times the budget of half the echo at 8 UI.

With an ideal low-frequency zero (25 MHz, pole 1.3 times higher) added to the model's front end, the tail from 6 UI on drops under 1 mV at tt and ff and the magnitude places every echo at tt and all but 8 UI at ff (leading lobe 0.76 of the centre there), while ss still places 3 UI at 5 to 8 UI on its tail. This pointed at a low-frequency equaliser in the CTLE and a bring-up code that keeps the tail at 3 UI in budget at ss. The fourth attempt showed that the rule was missing the echo's polarity, and that of these only the bring-up code at ss is still needed.

4. The signed curvature with a gate on the cursor's own sign and a floor on the winner's score, now in the logic (logic notes, Sliding-tap search). The study (`make search-study`, where STUDY_PARAMS can name existing parameter files so that no block simulation is rerun) ranks the rules at CTLE codes 5, 6 and 7 on the same cursors as before. The rules are the curvature |2 h(p) - h(p-1) - h(p+1)|, the signed curvature -(2 h(p) - h(p-1) - h(p+1)) for the negative centre lobe of like discontinuities, the same with the cursor's own sign required to be negative and the score never below 0 (the logic's rule), and the magnitude less the larger neighbour. It also raises each echo's leading lobe to 0.8 and then to 1.0 of its centre and ranks again, to find any rule that places a side lobe.

Results of the fourth attempt, model figures from parameter sets of the present blocks at tt, ss and ff (files in params, study output in run folder search/study). Each rule gives its hits of 6 placements and, in parentheses, the largest runner-up over winner among its hits (0.00 when no other lag scored). The scores of the second last column are those of the logic's rule. The last column counts the side lobes placed over the 12 raised cases by the curvature, the signed curvature and the logic's rule.

| Corner, code | Curvature | Signed | Signed, own sign | Magnitude less neighbour | Largest leading lobe over centre | No echo / smallest echo score (mV) | Side lobes placed, leading lobe raised |
|---|---|---|---|---|---|---|---|
| tt, 5 | 6 (0.92) | 6 (0.51) | 6 (0.00) | 0 | 0.72 | 0.0 / 24.7 | 1, 0, 0 |
| tt, 6 | 6 (0.91) | 6 (0.50) | 6 (0.37) | 1 | 0.70 | 0.0 / 27.8 | 2, 0, 0 |
| tt, 7 | 6 (0.94) | 6 (0.51) | 6 (0.51) | 2 | 0.69 | 5.0 / 30.5 | 2, 0, 0 |
| ss, 5 | 5 (0.86) | 6 (0.55) | 6 (0.55) | 1 | 0.72 | 6.4 / 30.8 | 2, 0, 0 |
| ss, 6 | 5 (0.87) | 6 (0.75) | 6 (0.75) | 2 | 0.71 | 14.6 / 31.4 | 2, 0, 0 |
| ss, 7 | 5 (0.93) | 6 (0.93) | 6 (0.93) | 2 | 0.70 | 23.1 / 32.3 | 2, 0, 0 |
| ff, 5 | 3 (0.79) | 6 (0.61) | 6 (0.00) | 0 | 0.83 | 0.0 / 16.4 | 6, 0, 0 |
| ff, 6 | 5 (0.95) | 6 (0.60) | 6 (0.00) | 0 | 0.80 | 0.0 / 18.7 | 3, 0, 0 |
| ff, 7 | 5 (0.87) | 6 (0.59) | 6 (0.00) | 0 | 0.78 | 0.0 / 20.2 | 2, 0, 0 |

- Both signed rules place every echo at every corner and code. The runner-up stays at 0.75 of the winner or less except at ss code 7 (0.93, the echo at 5 and 7 UI against the tail at 3 UI). The curvature and the magnitude less the neighbour are dropped.
- Neither signed rule places a side lobe, neither where the leading lobe reaches 0.8 of the centre on its own (ff, 8 UI, codes 5 and 6) nor in any raised case. The curvature places the leading lobe in 1 to 6 of the 12 raised cases.
- The gate changes no placement here. It leaves the echo alone to score at ff and at tt codes 5 and 6, where the cursors around the echo are positive, and it leaves the channel without echo with no winner at all there. Without the gate the no-echo winner is a positive tail cursor (1.7 to 2.3 mV).
- The floor has room between the two scores of the second last column, widely at tt and ff, by a factor of 2.1 at ss code 6 and of only 1.4 at ss code 7.

We trained the RTL on the same parameter files with the model bench's own functions (PRBS31, seed 1, 300,000 UI, echo at 3 to 8 UI, the channel without echo and PRBS7 at 6 and 7 UI), at each file's bring-up code and at code 6 for ss. These are model figures with the real RTL, run folders under search/final2.

| Corner, CTLE code | Placed cursor, echo at 3 to 8 UI | cursor_hits | settle_ui | ambiguous_misses | SEARCH_BEST without echo / smallest echo placed |
|---|---|---|---|---|---|
| tt, 7 | 3, 4, 5, 6, 7, 8 | 6 | 81,920 | 0 | 327 / 1382 |
| ss, 6 | 3, 4, 5, 6, 7, 8 | 6 | 80,384 | 0 | 765 / 1304 |
| ff, 7 | 3, 4, 5, 6, 7, 8 | 6 | 81,920 | 0 | 0 / 1142 |
| ss, 7 | FAIL 4 (on 3), 4, 5, 6, FAIL 3, 8 | 4 | 300,000 | 1 (no echo locks on 3) | 1219 / 1280 |

Every PRBS7 case (echo at 6 and 7 UI) ended ambiguous on the tie. At tt, ss code 6 and ff every placement lands on the echo's cursor with its taps within 2 LSB of final by 81,920 UI, and the channel without echo ends under the floor (976 counts). At ss code 7 the tail at 3 UI (-11.5 mV) puts cursor 3 with the echo at 3 UI beyond the sliding DAC, ties the echo at 7 UI (1171 against 1150 counts) and passes the floor without echo. These cases need the bring-up code at ss to keep the tail within its budget (code 6), not another rule.

## Failures met

- **Memory fit ran away.** The first fit took each history block on its own and gave the memory as the settled shifts. The - block rose almost linearly for 24 cycles, and its fit put the settled shift at +62 mV, which made the neutral offset -24 mV. A joint fit with one time constant was better, but on the redrawn thdac the memory sank into the kickback's 1 mV scatter and the fit's ratio came out negative, which stopped the bench at tt (run out-tt2). The memory is now read directly at the end of each block, and only the time constant comes from the fit. In the next parameter set the fit found a decay of 1 ns in the scatter, so a time constant under two cycles is now rejected as well. The corner runs out-tt3, out-ss2 and out-ff2 predate that last guard, which only changes the time constant of a memory under 2 mV.
- **Memory run too slow.** Four blocks of 48 cycles on the slicer fixture (three thdacs of 512 cells) took 235 s at tt. Two blocks of 24 cycles, the memory figure's own length, take about a minute at tt, and up to 7 minutes at ff on the loaded machine.
- **Wrong search rule in the model.** Our first rule ranked |c(p)| less the mean of |c(p-1)| and |c(p+1)|, and with the nominal echo at tt it picked cursor 4. The logic then ranked |2 c(p) - c(p-1) - c(p+1)|, which picks 5 there, so the model took that rule. That rule scores a positive side lobe about as high as the negative centre, and at ss code 7 it placed the echo at 5 UI on its leading lobe. The logic now ranks by the expected polarity, and the model's phase choice, its Python LMS and the bench's search figures call one function with the same rule (model/placement.py).
- **Bring-up code over the tail budget.** The sweep took the largest trained eye, which at ss was code 7 with a tail at 3 UI of -11.5 mV against a budget of 6.7 mV. With the echo at 3 UI cursor 3 was then beyond the sliding DAC's full scale, and the tail won the search with the echo at 7 UI. The sweep now takes the largest eye among the codes in budget (Bring-up CTLE code).
- **Source impedance halved.** The first channel port pushed 0.5 A into each leg and read the differential voltage as the impedance, which gave 60 ohm at 1 MHz instead of 120 ohm. Each leg now takes 1 A in opposite phase.
- **Previous bit of a fixed size.** The first halves runs with both histories put a fixed -0.23 V or +0.23 V at the summer input (about -300 or +300 mV at its output) in the UI before every test. At code 60 the tests lie near 160 mV, so the summer output fell from the previous 1 through the slicer clock edge at about -0.6 mV/ps, where a lane's one after a one is flat, and at code 140 it rose (run folder errmodel, first model-params run, not kept). The previous bit now has the test bit's own size.
- **Bit ramp too steep.** With a ramp of 0.9 UI the input ramp still ran at the slicer clock edge, and after a 0 the summer output rose at about a five-hundredth of the step per ps, twice the model's lane step at tt (0.44 mV/ps on a step of about 475 mV, extracted summer). The ramp is now 0.8 UI and ends about 34 ps before the edge. The run with 0.9 UI is kept as params/blocks_ramp09 in run folder errmodel.
- **Error slicers judged at the clock pin.** The first link with error slicers at the clock edge took it as the sampling phase less sampling_delay, which is measured from the clock pin, not from the buffered clock where the trips are read. At tt that put the error slicers 113.5 ps before the sampling instant instead of about 32 ps. In the lane bench (run folder errinstant/lane-tt-pindelay, stopped in the transient) the trained odd level fell to code 71 from 94, h2 to -7, and the training ended in FAIL (cause 3, ambiguous search) after 72,640 UI with the sliding tap off. The instant now comes from clock_lead, measured in the rx_half fixture.
- **Front end without nodesets.** The lane bench's Setup dropped its nodesets for source stepping while the model was being built, so the front-end deck now relies on gminsteps=0 and checks vbn and the summer common mode of every code.
- **Error slicer decisions that fall back at ss_rc_low.** At the ss_rc_low crossing (1.8 V, 27 C, res and cap low, extracted summer, other leaves schematic) the third halves run of the error-slicer search stopped both the lane and the model bench with "pass 3, half 1: the trip is not monotonic: 10" (run folder crossed/lane-model, lane and model at ss_rc_low). The copy of half 0 at code 60 after a 1 decided 1 at 156.61 mV and 0 at 158.18 mV of summer output, one grid step higher, so its decision near the trip still depends on what it decided before, over a band wider than the step. This is the effect that the slicer bench meets near its trip at ff (slicer_bench_resolution). The search stops on it by design, so the crossing has no parameter set. A fix would read a trip that does not depend on the order of the tests, for example by testing each level twice in opposite order and taking the middle of the band where the decisions mix, and print the band's width. It is not made yet, because it changes the parameter sets at the locked corners too.
