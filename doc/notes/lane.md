# Lane bench notes

The lane bench (lane/lane_bench.py) runs as the signoff command bench `lane`. At each corner it runs the link model's block simulations, trains the real RTL on the model, and then runs the whole transistor lane behind the driver and the channel with the codes that the RTL ended with. The bench shares no results with the model bench and writes no cache, so every corner's lane runs on its own parameter set.

| Step | Deck or tool | What it gives |
|---|---|---|
| parameter set | model/model_bench.py corner_params: tap steps, position map, slicer blocks, error slicers behind the summer, slicer memory, AC and noise of the front end at every CTLE code, then the CTLE code sweep | $SIGNOFF_DIR/model_params.json and its bring-up code |
| training | dv/train.py, the RTL in Icarus around the link model | the logic's end state, its register dump and the codes at its pins |
| placement and phase | AC runs of the lane's channel with and without its echo connectors, through the model's front end | the model link's sampling phase, cursors and the echo alone |
| model eye | model/eye.py lane_eye | the model's eye for the lane's codes, bits and instants |
| lane | the whole lane, PRBS7, 16 settling bits and 162 compared bits, then a 16-bit tail | the figures below |

## Codes

The training runs once a corner, at the bring-up CTLE code, on PRBS31 with seed 1 for at most 300,000 UI, and stops once LOCKED or FAIL has held for 20,000 UI. The link model places its echo at the channel's nominal cursor (channel/params.toml, cursor 5). That channel's echo card is 9.0025 inches long against the committed channel's 9.0 inches, and both put the centre lobe 5.00 UI after the main peak.

The lane loads every code at the logic's pins as the training ended, whatever the end state. Nothing falls back on another set of codes.

| Lane pins | Logic output | Coding |
|---|---|---|
| ctle_c0 to ctle_c2 | ctle_code | binary, c0 is bit 0 |
| h2_s, h2_m0 to h2_m4 | h2_code | sign and magnitude, a positive code cancels a positive cursor |
| hs_s, hs_m0 to hs_m4 | hs_code | the same |
| hs_pos0 to hs_pos2 | hs_pos | binary, 0 to 5 |
| thr_e_a, thr_o_a | h1 + trim | 9-bit two's complement, saturated |
| thr_e_b, thr_o_b | -h1 + trim | the same |
| thr_e_x, thr_o_x | level + trim | the same |
| cal_en, cal_fa, cal_fb | cal_en, cal_force bits 0 and 1 | low after training |

h1 is the logic's h1 in data-slicer codes, (level_even - level_odd) x H1_SCALE / 32 rounded to nearest with halves up, where H1_SCALE (register 0x1f, 28 at reset) is the error-slicer LSB over the data-slicer LSB in sixteenths (logic notes, Thresholds). Until the coarse level search ends it is held at zero, so a training that failed before that leaves the A and B slicers at their trims alone. The bench rebuilds the six threshold codes from the levels, trims and H1_SCALE of the register dump (28 when the dump lacks it), with and without h1, and stops unless one of the two equals the codes at the pins. h2, hs and hs_pos are checked against their registers in the same way.

The bench prints `train_state` and `train_cause` (the STATUS codes, 6 is LOCKED and 7 is FAIL), `train_ui` and every loaded code. A training that did not lock is also reported on stderr.

## Sampling phase

The lane's clocks are placed as the model link samples. The even summer output is sampled at the link's phase after the launch of the first bit, which is the phase within a UI of the peak that leaves the largest main cursor less the residual ISI of an ideal DFE (model/link.py best_phase), taken on the even pulse of the lane's own channel at the bring-up code. The ck0 rise comes earlier by the clock-pin-to-sampling delay of the parameter set (sampling_delay, from the slicer blocks).

## Eye

The eye is read where the plan defines it, at the slicer clock edges. For each compared bit the bench takes the rise of its half's buffered slicer clock (xlane.k0 for the even half, xlane.k180 for the odd half) through vdd/2, the one edge within a UI after the clock pin's rise, and reads the summer output there. A bit without exactly one such edge fails the bench. The eye is the smallest distance between ones and zeros of the summer output less h1 d[n-1] over the 162 compared bits.

The buffered edge comes 32 ps (tt) to 40 ps (ss) before the effective sampling instant (clock pin rise plus sampling_delay), which the bench prints as `edge_to_sampling_ps`. By the effective instant the slicers' kickback has already pulled the summer output down (Eye against the model), so an eye read there measures the kickback as well as the front end.

## Model eye

The model's eye comes from model/eye.py lane_eye on the same parameter file, the same loaded codes, the same 194 bits and launch, the committed channel netlist that the lane runs, and the lane's own slicer clock edges. Both eyes use one h1, half the difference of the two error-slicer levels in volts. Before the lane's transient the bench prints `model_eye_sampling_mv`, the model's eye at the effective sampling instants, which is all that a run with `--codes-only` gives. After the transient it prints `model_eye_mv` at the clock edges and

model_eye_error_pct = 100 x (model eye - transistor eye) / transistor eye.

A closed or missing transistor eye gives no percentage and fails the bench.

## Data levels

Each half's level in volts is where its error slicer trips on the pattern that it judges. The even error slicer judges ones after a one, so its level is the trained code times the threshold LSB plus the offset plus the history shift. The odd one judges ones after a zero, so its level is the code times the LSB plus the offset. All three figures come from the parameter set, measured on the error slicers behind the summer with the A and B slicers on the same node and referred to the summer output at the slicer clock edge (model notes, Error slicer trip after a 0 and after a 1). h1 for both eyes is half the difference of these two levels.

The bench prints each level beside the summer output's own level on the same pattern, so that a model that trains on the wrong trip shows up in the lane:

| Figure | Meaning |
|---|---|
| level_trained_even_mv, level_trained_odd_mv | the level in volts above, from the code that the logic trained |
| level_summer_even_mv, level_summer_odd_mv | mean summer output at the slicer clock edges over the compared ones after a one (even bits) or after a zero (odd bits) |
| level_diff_even_mv, level_diff_odd_mv | trained less summer |

The summer's level is a mean over the 162 compared PRBS7 bits (19 ones after a one among the even bits and 20 ones after a zero among the odd bits), while SS-LMS settles the trained level at the median of the PRBS31 samples that it judged, so a difference of a few mV is expected from the patterns alone. The bus-order check compares each error sign with the summer output at its slicer clock edge against the same two levels, with a 10 mV guard. Every bit of a half is judged against its half's level, whatever its previous bit, so a trip that moves with the previous bit still counts against the check (Error signs).

### Levels at tt with the history shift

We ran `signoff sim signoff/gumtap.toml lane --corner tt -j 1` twice on the present circuit (extracted summer, other leaves schematic), first with the 0.9 UI bit ramp in the model's halves runs (run folder errmodel/lane-tt) and then with the 0.8 UI ramp that the model keeps (errmodel/lane-tt-r08). Both trainings locked at 105,296 UI with the sliding tap on cursor 5.

| Figure at tt | ramp 0.9 UI (lane-tt) | ramp 0.8 UI (lane-tt-r08) |
|---|---|---|
| history shift at code 100 (mV), model | 12.41 | 7.28 |
| thr_e_x, thr_o_x | 90, 97 | 90, 94 |
| level_trained_even_mv, level_summer_even_mv, level_diff_even_mv | 223.4, 222.2, 1.13 | 224.3, 222.2, 2.10 |
| level_trained_odd_mv, level_summer_odd_mv, level_diff_odd_mv | 229.8, 205.9, 23.86 | 228.5, 206.1, 22.37 |
| bus_order_errors | 1 | 4 |
| prbs_errors (prbs_bits), eye_height_mv, model_eye_error_pct | 0 (162), 364.2, 3.97 | 0 (162), 367.8, 3.58 |

The even level now lies within about 2 mV of the summer output's own level on a one after a one. The odd level lies 22 mV above its own. That gap is not the error slicer's history shift, which the odd half does not take:

- The model trains each level on its summer output at the effective sampling instant, while the trips are referred to the summer output at the slicer clock edge, 32 ps earlier. After a 0 the lane's summer output still rises at the edge (0.43 mV/ps, mean over the 20 compared ones after a zero in lane-tt-r08), so at the edge it reads about 14 mV below its value at the instant. After a 1 it falls at 0.23 mV/ps (19 ones), which moves it about 7 mV the other way.
- The model's summer output is about 3.6% above the transistor lane's (model_eye_error_pct), which is about 8 mV on a level of 225 mV.

The two together give the 22 mV on the odd half and cancel on the even half. The fixture's step after a 1 is flat, where the lane's falls at the edge, which leaves the model's trip after a 1 a few mV low. Closing the odd gap needs the model's error slicers to judge the summer output at the clock edge as well as the shift.

The link's error slicers now judge the summer output at the buffered slicer clock edge, clock_lead before the sampling instant (model notes, Error slicers at the clock edge). We ran the lane bench once more at tt on that model (run folder errinstant/lane-tt, extracted summer, other leaves schematic). clock_lead came out at 31.4 ps, against an edge_to_sampling_ps of 32.13 in the lane. The training locked at 105,296 UI with the sliding tap on cursor 5.

| Figure at tt, errinstant/lane-tt | Value |
|---|---|
| thr_e_x, thr_o_x, h2_code, hs_code | 91, 89, -7, -6 |
| level_trained_even_mv, level_summer_even_mv, level_diff_even_mv | 227.0, 222.2, 4.87 |
| level_trained_odd_mv, level_summer_odd_mv, level_diff_odd_mv | 215.6, 205.9, 9.78 |
| bus_order_errors | 3 |
| prbs_errors (prbs_bits), eye_height_mv, model_eye_mv, model_eye_error_pct | 0 (162), 382.1, 379.94, -0.56 |

The odd gap fell from 22.4 to 9.8 mV, and the even one rose from 2.1 to 4.9 mV. Both trained levels still lie above the summer output's own, the odd one by more than the few mV that the patterns alone give, and lane_bus_order is still missed (3 bits). The shift after a 1 and the model's summer output at the clock edge are both known only to a few mV (model notes), so we have not taken the remaining gaps apart.

## Sliding tap placement

The bench prints three figures for the placement:

- `slide_position`, the cursor of the position map at the final hs_pos;
- `echo_cursor`, the cursor of 2 to 10 with the most negative sample of the echo alone at the link's sampling phase, which is its negative centre lobe (model/link.py echo_cursor_of, as in the model bench);
- `tap_position_error`, the distance between the two.

The echo alone is the model's pulse of the lane's channel less that of the same channel with its echo connectors as line (channel/generate.py, `netlist_text(echo=False)`), both through the model's front end at the bring-up code, as in the model bench. A training that failed before SEARCH leaves hs_pos at 0, so the placement then reads 3.

## Dropped runs

The bench used to fit its codes by zero forcing on a transient pulse response of the transistor front end, and took the echo's cursor from two more transient runs on the channel without echo. These four runs (about two minutes each) and the fit are gone, because the codes now come from the training and the echo's cursor from the model. CPU time decided it: the whole CI run aims at about 30 minutes, and the lane bench is its longest job. In out-tt1 the whole parameter set, tap steps and slicer blocks included, took 5.5 minutes. lane/fit.py and tests/test_fit.py stay, because the design review cites them for the excess rule.

## Operating point

The block decks run with `.options gminsteps=0`, so ngspice goes from plain Newton straight to source stepping. The whole lane finds its operating point with neither method at ff (see "Failures met"), so it starts from a power-up instead, the same way at every corner:

1. An op run of the two pads and rx_term alone gives the pads' common mode (1.157 V at ff).
2. The lane deck is powered up from zero under `uic`, with the clocks at rest, rst_n low and the driver at zero differential. vdd, vref, iref and the code lines ramp up over 2 ns. Every node starts at 0 V except the two 100 nF coupling capacitors, which start charged (`ic=`) to the driver's common mode (0 V) less the pads' common mode. The run lasts 500 ns in steps of at most 1 ns, and the node voltages of the lane, the channel and the lane's ports at its end are kept. It runs on a DC twin of the channel (channel_dc.spice in the run folder), in which every T line is a 1 mohm resistor between its two signal ends. No DC current flows in the channel behind the coupling capacitors, so the twin ends on the channel's own DC point.
3. The lane run takes these voltages as `.nodeset` lines. Its operating point then converges by plain Newton, and the transient starts from it as before, so the pattern, the clocks and the reset keep their times.

The power-up has to be long because two nodes settle slowly. vbn sits behind R1 (9.9 kohm) with the gates of every tail on it, which gives a time constant of about 35 ns, and the channel's common mode charges the channel's 5 MHz dielectric branches with about 32 ns. The nodesets only have to bring Newton near the real point, and the operating point then puts every node exactly on it. After a 100 ns power-up vbn was still 29 mV low and the summer and CTLE outputs 60 to 70 mV high, and the operating point fell through Newton and source stepping to the pseudo-transient, which left the pads at 0.07 V.

Every deck checks its operating point before its figures are used:

| Deck | Checked at | Windows |
|---|---|---|
| tap steps | each of the four DC points | vbn, summer common mode, supply |
| thresholds | the DC point | vbn |
| slicer blocks | t = 0 of the transient | vbn, supply |
| lane | t = 0 of the transient, after the nodesets | vbn, both summer common modes, supply, pad common mode |

The windows are vbn 0.85 to 1.10 V, summer common mode 1.10 to 1.65 V, pad common mode 0.95 to 1.25 V, and supply current (mA) 2 to 8 for the tap steps, 1 to 8 for the slicer blocks, 6 to 20 for the front end and 8 to 24 for the lane. They hold every corner's block figures (vbn 0.935 to 1.007 V in the bias notes, summer output 1.31 to 1.43 V in the summer notes, pads 1.05 to 1.16 V, 4.12 mA for the tap steps at ss on the present summer and about 5.0 mA at ff from the CTLE and summer currents) with margin. The slicer, front-end and lane windows were raised when the thdac's loads were cut to 0.8 kohm, because each thdac now draws about 1.09 mA (3.2 mA for the slicer fixture at tt, about 6.2 mA more for the front end and the lane than the 6.4 to 6.7 and 9.0 to 9.3 mA of the runs with the first thdac). A deck outside a window stops the bench with `false operating point` and every value that missed.

The check catches a point that is wrong by a wide margin (the false points we met had vbn under 30 mV and 0.19 to 1.6 A from vdd, or pads under 0.1 V). It does not prove the point is unique, and a false point that happens to fall inside every window would pass. The behavioural stand-ins draw no supply current and make vbn from a resistor, so a run on them takes `--stand-ins`, which leaves the check out and says so.

## Reset

rx_lane takes rst_n for the divider. When the port is present, the bench drives it from 1 kohm with a 50 ps edge. It is low through the operating point and the first clock cycles, and its midpoint is placed halfway between two ck90 rises, 4.5 clock periods after the first, so that the lane's synchroniser takes it on a known edge. The bench then prints:

- `reset_clk400_edges`, the clk400 rises while rst_n was low;
- `reset_release_cycles`, the ck90 rises at the lane's pin from the release to the first clk400 rise;
- `capture_shift`, the alignment of the captured words with the sent bits, whose bit 0 must be even (bus order check).

The divider's first clk400 and clk100 rise comes on the third ck90 edge after the release (divider bench), so the bench fails unless `reset_clk400_edges` is 0 and `reset_release_cycles` is 3. With the release and the clocks fixed against the pattern, the capture words then take the same bits in every run.

## Figures

| Figure | Meaning |
|---|---|
| prbs_errors, prbs_bits | errors and bits compared after the best alignment of the rx_data stream (bit 0 first) with the sent PRBS7; only alignments that cover the whole compared window count |
| eye_height_mv | smallest gap between ones and zeros of the summer output less h1 d[n-1], at the slicer clock edges of the compared bits |
| edge_to_sampling_ps | mean time from the slicer clock edge to the effective sampling instant over the compared bits |
| energy_pj_per_bit | mean power from vdd and iref over the compared bits, over the bit rate |
| pad_mean_mv | mean pad differential over the compared bits; the bench fails above 10 mV |
| bus_order_errors | compared bits whose rx_err sign disagrees with the summer output against its level (samples within 10 mV of the level are not judged), plus every bit if bit 0 is odd |
| train_state, train_cause, train_ui | the logic's STATUS state and FAIL cause at the end of its training, and the UI it ran |
| slide_position, echo_cursor, tap_position_error | placement of the sliding tap against the echo |
| model_eye_sampling_mv | the model's eye at the effective sampling instants, printed before the lane's transient |
| model_eye_mv, model_eye_error_pct | the model's eye at the lane's slicer clock edges, and its error against the transistor eye in percent of the latter |
| threshold_lsb_mv, slicer_offset_mv | the error slicers' LSB and offset at the summer output (model notes) |
| data_threshold_lsb_mv, data_slicer_offset_mv | the same for the A and B slicers, from the slicer blocks |
| op_bias_v, op_supply_ma | vbn and supply current at the lane's operating point |

## Run time

The lane's own two runs, the power-up and the transient, took about 27 minutes of CPU at tt and now take about 12.5 minutes. Both keep their maximum steps (1 ns and 10 ps) and ngspice's default tolerances, and the transient starts from the same operating point. The times are the CPU time of the ngspice process on one core of the loaded machine, so they move with the load.

| Run at tt | Before | After |
|---|---|---|
| power-up, 500 ns | 7,724 points, 324 s (lanetime/trials/tt-pu-base) | 544 points, 25 s (lanetime/trials/tt-pu-after) |
| lane transient | 230 UI, 30,097 points, 1,290 s (lanetime/trials/tt-lane-base) | 194 UI, 15,663 points, 722 s (lanetime/trials/tt-lane-after) |

Both "before" runs are the decks of the fresh-clone CI run, and the "after" runs are the decks of lanetime/out-tt1, whose figures they repeat exactly. All ran on the cells of the CI run.

- The T lines of the channel held the power-up to steps of about 60 ps, with 3,188 steps rejected, because a T line limits the step to its delay whenever the slope at its ends changes. The DC twin of the channel (see "Operating point") has no lines, and the power-up takes its 1 ns steps. From its nodesets plain Newton lands on the operating point of the old start within 0.1 uV at tt, ss and ff (lanetime/trials/tt-op-dc500, ss-bench-op and ff-bench-op, the last two with the bench's own power-up).
- Each clock phase fell 0.7 fs after its complement rose. After a breakpoint ngspice starts with a tenth of the distance to the next one, so every clock edge began with a 0.07 fs step and took about 20 steps to get back to 10 ps. 11,520 of the 30,097 steps were shorter than 0.1 ps. The lane's four phases now share these breakpoints exactly, and the single clocks of the block decks keep their 0.7 fs.
- The tail after the compared window is 16 bits instead of 26. With the waves of the CI run cut short, 15 tail bits still capture the last compared word at tt, ss and ff and 14 do not, and no figure changes.
- A 20 ps maximum step (10,518 points, 589 s for 194 UI) was not taken. It moved the eye to 435.3 mV, the model eye error to 5.27% and bus_order_errors to 23 (lanetime/trials/tt-lane-step20-tail16).

The schematic figures at tt move only by the changed time steps:

| Figure at tt | CI run | lanetime/out-tt1 |
|---|---|---|
| prbs_errors (prbs_bits) | 0 (162) | 0 (162) |
| eye_height_mv | 440.2 | 441.8 |
| model_eye_mv, model_eye_error_pct | 457.91, 4.02 | 457.91, 3.65 |
| edge_to_sampling_ps | 32.08 | 32.09 |
| energy_pj_per_bit | 18.37 | 18.37 |
| pad_mean_mv | -5.409 | -5.408 |
| bus_order_errors | 9 | 9 |
| op_bias_v, op_supply_ma | 0.966, 12.57 | 0.966, 12.57 |

In lanetime/out-tt1 the whole lane bench took 28 minutes, of which the model's block simulations took 15.

At ss and ff only the lane transient was rerun, on the decks of the CI run with the new clocks, tail and nodesets (lanetime/trials/ss-lane-after and ff-lane-after, read with the bench's own functions). ff stays within the tolerances of tt, but at ss the eye moves by 1.5% and one more error sign disagrees:

| Figure | ss, CI run | ss, after | ff, CI run | ff, after |
|---|---|---|---|---|
| prbs_errors (prbs_bits) | 0 (162) | 0 (162) | 0 (162) | 0 (162) |
| eye_height_mv | 517.6 | 509.9 | 325.8 | 325.2 |
| model_eye_error_pct | 5.35 | 6.95 | 4.77 | 4.94 |
| energy_pj_per_bit | 16.88 | 16.81 | 19.66 | 19.67 |
| pad_mean_mv | -5.856 | -5.854 | -4.971 | -4.972 |
| bus_order_errors | 11 | 12 | 1 | 1 |

The summer outputs of the two ss runs differ by 1.9 mV rms and up to 8.6 mV, while the slicer clock edges agree within 0.1 ps, so the eye, a minimum over 162 samples, carries a numerical error of several mV at a 10 ps maximum step whichever way the steps fall. Which of the two ss eyes is nearer the truth needs a run at a finer step, which was not made.

### Bench code and block runs side by side

The Python of the lane and model benches is layered so that model/ no longer reaches into lane/:

| Module | Holds |
|---|---|
| benches/deck.py | ngspice runner, deck head and control block, code, clock and PWL sources, operating-point windows, command-bench arguments, the step pool |
| benches/measure.py | measurements on ngspice waves (crossings, samples, eye, bit alignment, energy, windows) |
| model/blocks.py | every block simulation of the parameter set: tap steps, slicer blocks and their fixture, front end, position map, slicer memory, error slicers behind the summer, clock lead |
| model/model_bench.py | channel ports, CTLE code sweep, trainings and the model bench's figures |
| lane/lane_bench.py | the lane run: codes, power-up, transient and its figures |

lane/ imports model/ and benches/, model/ imports benches/, and benches/ imports only channel/. lane/measure.py is a link to benches/measure.py, because flow/lane_timing.py still finds the measurements in lane/.

The block simulations of a corner run as steps of deck.run_steps, at most two ngspice processes at a time (deck.WORKERS). A step starts once the steps that it needs have ended, and among the steps that are ready the one listed first starts. The tap steps, the slicer blocks and the three halves runs of the error slicers need each other's results and take a little over half of the block runs' time, so they are listed first. The front end, the clock lead, the position map and the slicer memory fill the second worker. A third worker would find nothing to start while the halves runs end, and two workers keep the slide_mux_decode fault, which runs the model bench at up to three corners at once, at no more than six ngspice processes on 8 cores. Note that a lane or model bench now uses two cores during its block runs, even under `signoff sim -j 1`.

Two kinds of run were simulated twice within one bench run and are now simulated once. The threshold DAC at code 100 ran for the slicer blocks and again for the threshold LSB. The channel ports of the nominal channel, the budget placement and the channel without echo ran twice in the model bench, and the lane bench ran the committed channel three times and the channel without echo twice. Each of these takes under a second.

No run was shortened, because none of them keeps its figures at a shorter length. The lane's 16 tail bits are one more than the capture of the last compared word needs, its 16 settling bits carry the channel's and the taps' history into the compared window, and 500 ns is the only power-up that has been shown to start the lane at ff (Operating point). The memory, slicer and halves runs set their figures by their cycle counts (model notes).

We ran both benches at tt with `signoff sim signoff/gumtap.toml BENCH --corner tt -j 1` on the branch point (commit 15631fc) and on this layout, on two cores of the shared machine (extracted summer, other leaves schematic). Wall and CPU time of the whole command (user and system of every child process) are from /usr/bin/time, and the times of the block runs and the transient from the times of their files.

| Bench at tt | Before | After |
|---|---|---|
| lane, wall (s) | 1,182 (citime/before-lane-tt) | 1,123 (citime/after-lane-tt) |
| lane, block runs and code sweep, wall (s) | 308 | 171 |
| lane, transient, wall (s) | 812 | 924 |
| lane, CPU (s) | 1,127 | 1,276 |
| model, wall (s) | 417 and 391 (citime/before-model-tt, before-model-tt2) | 199 and 196 (citime/after-model-tt, after-model-tt2) |
| model, block runs and code sweep, wall (s) | 303 and 331 | 145 and 142 |
| model, CPU (s) | 414 and 405 | 363 and 341 |

The block runs are the same decks less the repeated ones, so their CPU time is unchanged to within a few seconds, and their wall time fell to about half because two run at a time. The measured CPU time moved by more than that in both directions, with the load that other work put on the machine. The lane transient ran the same deck in both lane runs and wrote the same waves byte for byte, and it took 112 s more in the second.

Every figure that the lane bench printed (51) and every figure that the model bench printed (127) came out identical, before and after, to the last digit, and identical to the fresh-clone CI run on da1ef12 at tt. The model's parameter file is the same apart from the wording of its sources. The model bench at ff on this layout (citime/after-model-ff, 361 s wall) also repeated the 127 figures of the CI run at ff.

## Results

The fresh-clone CI run on commit 01b4f7b (the signed search, its floor, H1_SCALE, the bring-up code within the tail budget and the summer with its replica tail bias; CI time 4,200 s on a shared machine) gave these lane figures, schematic, with the model's eye beside them:

| Figure | tt | ss | ff |
|---|---|---|---|
| train_state, train_ui, ctle_code | LOCKED, 105,296, 7 | LOCKED, 105,296, 6 | LOCKED, 105,296, 7 |
| slide_position, echo_cursor | 5, 5 | 5, 5 | 5, 5 |
| h2_code, hs_code | -8, -8 | -11, -9 | -1, -5 |
| thr_e_a, thr_e_b, thr_e_x, thr_o_x | -4, 4, 93, 98 | 13, -13, 150, 135 | -1, 1, 58, 59 |
| prbs_errors (prbs_bits) | 0 (162) | 0 (162) | 0 (162) |
| eye_height_mv, model_eye_mv, model_eye_error_pct | 435.0, 452.20, 3.95 | 463.1, 493.08, 6.48 | 326.0, 339.12, 4.04 |
| main_cursor_mv, h1_mv | 267.16, -7.14 | 305.82, 17.58 | 205.70, 0.01 |
| sampling_delay_ps, edge_to_sampling_ps | 113.5, 32.09 | 138.8, 40.44 | 88.1, 20.25 |
| energy_pj_per_bit, op_supply_ma | 18.62, 12.82 | 16.49, 11.82 | 21.01, 14.01 |
| pad_mean_mv | -5.408 | -5.882 | -4.970 |
| bus_order_errors | 9 | 4 | 2 |
| reset_clk400_edges, reset_release_cycles | 0, 3 | 0, 3 | 0, 3 |

The sliding tap now sits on the echo's cursor at every corner, and A and B carry h1 scaled by H1_SCALE. At ss the main cursor and the eye are lower than in the run below (305.8 against 355 mV, and 463.1 against 497.3 mV) for two reasons. The summer's tail current now follows vdd over the load poly, and the bring-up CTLE code at ss moved from 7 to 6 to keep the tail at 3 UI in budget. This run does not separate the two. The lane run at ss on the new summer at code 7 gave a main cursor of 329 mV (summer notes, run folder out-lane-ss). At ff the tail current raises the supply current (14.0 against about 12.8 mA) and the energy to 21.0 pJ/bit. The ss sampling delay is back at 138.8 ps.

### Run before the signed search


The fresh-clone CI run of this code (`.ci/run`, CI time 2,263 s; a second one on the same code took 2,117 s and printed the same figures) ran the lane with trained codes, the power-up start on the channel without lines, the shared clock breakpoints, the 16-bit tail and clocks that run from the first period, at every corner (schematic, with the model's eye beside it):

| Figure | tt | ss | ff |
|---|---|---|---|
| train_state, train_ui | LOCKED, 105,296 | LOCKED, 105,296 | LOCKED, 105,296 |
| slide_position, echo_cursor | 5, 5 | 4, 5 | 5, 5 |
| prbs_errors (prbs_bits) | 0 (162) | 0 (162) | 0 (162) |
| eye_height_mv, model_eye_mv, model_eye_error_pct | 438.3, 454.74, 3.74 | 497.3, 534.02, 7.38 | 327.0, 343.15, 4.94 |
| sampling_delay_ps, edge_to_sampling_ps | 113.5, 32.09 | 147.3, 48.91 | 88.1, 20.25 |
| energy_pj_per_bit | 18.35 | 16.76 | 19.67 |
| pad_mean_mv | -5.405 | -5.857 | -4.971 |
| bus_order_errors | 8 | 13 | 2 |
| reset_clk400_edges, reset_release_cycles | 0, 3 | 0, 3 | 0, 3 |
| op_bias_v, op_supply_ma | 0.966, 12.57 | 1.007, 12.08 | 0.935, 12.84 |

The whole run before (CI time 3,161 s) gave eyes of 440.2 / 517.6 / 325.8 mV (4.02 / 5.35 / 4.77%) and bus_order_errors 9 / 11 / 1. At ss the slicer blocks, now under KLU, find a sampling delay of 147.3 ps instead of 138.8 ps. That is one step of their clock scan, so the clocks sit 8.5 ps earlier against the data and the eye read at the clock edges is 20 mV lower. The other differences are within the spread of the time step (run time, below). Each lane bench took about 34 minutes of wall time with all 8 cores busy.

The figures below come from transistor schematics (no layout is drawn) and from the link model, in the runs kick/out-tt2 and kick/out-ss1 of `signoff sim signoff/gumtap.toml lane --corner CORNER -j 1`, with the codes trained by the RTL on each corner's own parameter set. Both eyes are read at the slicer clock edges, and the error slicers' LSB and offset come from the model's rx_half fixture. ff was not run with trained codes in these two runs.

| Figure | tt | ss |
|---|---|---|
| sampling_delay_ps | 113.5 | 138.8 |
| slicer_offset_mv, threshold_lsb_mv (error slicers) | -27.06, 3.158 | -20.85, 2.960 |
| data_slicer_offset_mv, data_threshold_lsb_mv | -0.51, 1.740 | 4.44, 1.708 |
| h2_lsb_mv, slide_lsb_mv | 2.384, 1.104 | 2.811, 1.122 |
| bring_up_code | 7 | 7 |
| train_state, train_cause, train_ui | 6 (LOCKED), 0, 105,296 | 6 (LOCKED), 0, 105,296 |
| h2_code, hs_code, hs_pos | -9, -10, 2 | -15, 12, 1 |
| thr_e_a, thr_e_b, thr_e_x | -2, 2, 92 | 2, -8, 133 |
| thr_o_a, thr_o_b, thr_o_x | -2, 2, 96 | 2, -8, 121 |
| sample_phase_ps (from the launch at the driver) | 7115.7 | 7155.9 |
| main_cursor_mv, h1_mv (model) | 269.68, -6.67 | 355.45, 16.77 |
| slide_position, echo_cursor, tap_position_error | 5, 5, 0 | 4, 5, 1 |
| op_bias_v, op_supply_ma | 0.966, 12.57 | 1.007, 12.17 |
| prbs_errors (prbs_bits) | 0 (162) | 0 (162) |
| edge_to_sampling_ps | 32.1 | 40.4 |
| eye_height_mv | 441.0 | 514.1 |
| model_eye_mv | 457.91 | 545.30 |
| model_eye_error_pct | 3.82 | 6.06 |
| model_eye_sampling_mv | 464.11 | 590.16 |
| energy_pj_per_bit | 18.36 | 16.87 |
| pad_mean_mv | -5.409 | -5.855 |
| bus_order_errors | 11 | 11 |
| capture_shift, reset_clk400_edges, reset_release_cycles | 10, 0, 3 | 10, 0, 3 |

Each run took about 38 minutes on one core, of which about 10 minutes went to the two rx_half runs of the parameter set (9:55 at tt). A tt run with the eye at the clock edges but the error levels still from the slicer blocks (kick/out-tt1) gave the same eyes (441.1 and 458.41 mV, 3.92%) with bus_order_errors 8. The earlier runs trained/out-tt1 and trained/out-ss1 read both eyes at the effective sampling instants and gave 380.4 and 467.2 mV of transistor eye against 463.66 and 588.94 mV in the model (21.89% and 26.07%).

The A and B codes are smaller than before (2 instead of 4 at tt) because the logic applies h1, half the difference of the two levels in error-slicer codes, to the A and B codes as it is. With the error slicers' LSB now 1.8 times that of A and B, the A and B thresholds carry about 0.55 of h1 (3.5 mV of 6.7 mV at tt). The logic assumed one LSB for all slicers. It now scales h1 by H1_SCALE (logic notes).

At ss the training placed the sliding tap on cursor 4. The model's cursors there are +10.8 mV on 4 and -13.4 mV on 5, with +8.7 mV on 6, so the excess rule ranks 4 (51.2 mV) above 5 (46.3 mV). The signed search now places it on 5 (Results above).

### Eye against the model

The transistor summer output agrees with the model except within about 30 ps of the effective sampling instant. Fitting the 162 compared samples of trained/out-tt1 as gain x model + offset gives:

| Instant from the sampling instant (ps) | -50 | -30 | -10 | 0 | +10 | +30 | +50 |
|---|---|---|---|---|---|---|---|
| gain at tt | 0.997 | 0.970 | 0.825 | 0.805 | 0.849 | 0.931 | 0.929 |
| offset at tt (mV) | -0.1 | 0.0 | 8.2 | 11.9 | 7.2 | -7.7 | -6.1 |
| gain at ss | 0.991 | 0.948 | 0.840 | 0.812 | 0.817 | 0.882 | 0.922 |

The dip is the three slicers' kickback onto the summer output as they start to evaluate. The model takes the front end from AC runs, so it does not carry the dip. The slicer clock edges come 32 ps (tt) and 40 ps (ss) before the effective instant, where the gain is still about 0.97, and the two eyes read there agree within 3.8% and 6.1%. The kickback itself is unchanged: by the effective instant the slicers see about 0.81 of the summer output that the model gives.

### Error signs

In the lane the three slicers of a half share the summer output, whose output resistance is about 550 ohm per side. The slicer blocks drive each slicer alone from 200 ohm, and there the error slicer trips at code x 1.74 mV at tt. Behind the summer it trips far higher: in the runs xslicer-ss (on the cells of trained/out-ss1 and trained/out-tt1) the error slicer at its trained code (195 at ss, 159 at tt) did not decide 1 up to 130 mV above code x LSB. The runs below alternate a cycle at the level of a zero with test cycles that step from 40 mV below to 130 mV above the threshold, and give the source level at which the slicer first decides 1:

| Error slicer at its trained code | ss, code 195 | tt, code 159 |
|---|---|---|
| alone, 200 ohm source (as in the slicer blocks) | +4.3 mV | |
| alone, 550 ohm source (the summer's output resistance) | +63.5 mV | |
| with the A and B slicers at codes +-4 on one input, 200 ohm | +78.3 mV | |
| with the A and B slicers at codes +-4 on one input, 550 ohm (as in rx_half) | none up to +130 mV | none up to +130 mV |

The error slicer, near its threshold, is still resolving while its own kick and the faster kick of the A and B slicers (large overdrive) pull the shared node. The model now measures the error slicers in two rx_half copies and refers the trip to the summer output at the slicer clock edge (model notes). The LSB there is 3.158 mV at tt and 2.960 mV at ss, against 1.740 and 1.708 mV from the slicer blocks.

With the levels trained on that model, rx_err toggles in the lane. Of the 81 compared ones, 37 at tt and 25 at ss read rx_err = 1, against none before. The bus-order check still counts 11 disagreements outside its 10 mV guard at both corners, because the trip moves with the previous bit. Referred to the summer output at the clock edge, a one after a zero reads 1 from about 15 mV below its level at tt (27 mV at ss), and a one after a one only from about 5 mV above it (20 to 25 mV at ss). The fixture tests flat levels after a zero. In the lane a one after a zero is still rising at the clock edge, and in the 15 ps after the edge the summer output falls by 20 mV after a zero and 30 mV after a one at tt (8 and 26 mV at ss), kickback and the signal's own slope together. A level per code at the clock edge cannot hold both histories, so lane_bus_order stays missed. These counts come from the lane waves of both runs (run folder kick/analysis).

### Start from a power-up

With the start from a power-up (see "Operating point"), the lane ran at every corner on the bench of that time, whose codes still came from the zero-forcing fit, with the same schematics and block figures as the fresh-clone run (runs oppoint/out-tt1, out-ss1 and out-ff1, `signoff sim signoff/gumtap.toml lane --corner CORNER`):

| Figure | tt | ss | ff |
|---|---|---|---|
| op_bias_v, op_supply_ma | 0.966, 12.57 | 1.007, 12.08 | 0.935, 12.84 |
| summer and pad common modes at t = 0 (V) | 1.363, 1.102 | 1.238, 1.047 | 1.511, 1.157 |
| prbs_errors (prbs_bits) | 0 (162) | 0 (162) | 0 (162) |
| eye_height_mv | 375.2 | 482.1 | 276.2 |
| energy_pj_per_bit | 18.25 | 16.78 | 19.58 |
| pad_mean_mv | -5.454 | -5.851 | -4.991 |
| bus_order_errors | 0 | 3 | 0 |
| capture_shift, reset_clk400_edges, reset_release_cycles | 10, 0, 3 | 10, 0, 3 | 10, 0, 3 |

The operating point converged by plain Newton at every corner. At tt and ss the figures match the start by gmin stepping within 2 mV of eye and 0.03 pJ/bit, and the supply current at t = 0 is 0.1 mA lower. The power-up adds about 7 to 8 minutes to each lane bench.

## 2 Gb/s

The stretch run is the signoff command bench `lane_2g`, which runs this bench with GUMTAP_RATE=2e9 and is held at tt alone by its row (prbs_errors_2g, stretch). The rate is read only in channel/driver.py, and the driver, the model's UI, the lane's clocks and the block decks all follow it (tests/test_rate.py). At 2 Gb/s the UI is 500 ps, the four clock phases run at 1 GHz, and the divider gives clk400 at 500 MHz and clk100 at 125 MHz, which the bench measures on the lane's own waves. The parameter set comes from block simulations at the 1 GHz clock, and the code sweep, training, placement and model eye all use the 500 ps UI. Without the variable every constant, deck and figure of the 1.6 Gb/s bench is as before.

The lane runs on the committed channel, so the link trains on the same layout (`echo_ui = "committed"` in model/link.py) and not on an echo placed at 5 UI, whose card is sized for 625 ps. The last compared word is captured later in bits than at 1.6 Gb/s, so the tail is 28 bits at the stretch rate (see Failures met).

We ran `signoff sim signoff/gumtap.toml lane_2g --corner tt -j 1` into lane2g/out-tt1, and the 1.6 Gb/s lane bench on the same commit into lane2g/out-lane16-tt. The 1.6 Gb/s run wrote the same block, power-up and lane decks and printed the same codes as main's bench (lane2g/out-base-tt).

| Figure at tt | 1.6 Gb/s (lane2g/out-lane16-tt) | 2 Gb/s (lane2g/out-tt1) |
|---|---|---|
| prbs_errors (prbs_bits) | 0 (162) | 0 (162) |
| eye_height_mv, model_eye_mv, model_eye_error_pct | 432.2, 452.57, 4.71 | 277.6, 288.02, 3.76 |
| train_state, train_cause, train_ui | LOCKED, 0, 105,296 | FAIL, 3 (ambiguous search), 72,640 |
| ctle_code, h2_code, hs_code, hs_pos | 7, -8, -7, 2 | 5, -3, 0, 0 |
| slide_position, echo_cursor | 5, 5 | 3, 6 |
| main_cursor_mv, h1_mv | 266.54, -2.68 | 191.95, 51.83 |
| energy_pj_per_bit, op_supply_ma | 18.8, 12.86 | 15.88, 12.86 |
| pad_mean_mv, bus_order_errors | -5.342, 15 | -6.1, 2 |
| reset_clk400_edges, reset_release_cycles | 0, 3 | 0, 3 |
| clk400_mhz, clk100_mhz | | 500.0, 125.0 |

The lane compares every bit at 2 Gb/s with the summer's eye still 277.6 mV open. The bench took 1,233 s of CPU on one core (20.5 minutes): 7.5 minutes of block simulations and code sweep, 31 s of power-up and 12.1 minutes of lane transient (14,248 points for 206 UI).

The echo moves with the rate. The committed echo card (9.0 inches) puts the centre lobe of the echo 5.00 UI after the main peak at 1.6 Gb/s and 6.22 UI after it at 2 Gb/s (`echo_lobe_ui`), which is still inside the search's 3 to 8 UI. At the link's sampling phase the lobe is split over two cursors, -3.65 mV at cursor 6 and -3.13 mV at cursor 7, and the channel's own tail after the CTLE at code 5 is +3.67 and +4.21 mV there. The cursors that the search sees are therefore +0.02 and +1.08 mV, and only cursor 3 (-3.31 mV, the CTLE's tail) has the expected negative sign. The rule of model/placement.py on these cursors scores cursor 3 alone (9.6 mV), and the logic finds no winner that clears its floor and margin, so it calls the search ambiguous and ends in FAIL with cause 3. The lane then runs with the sliding tap off (hs_code 0) and the echo left in the eye. h2, the levels and h1 had trained before the search, so the data slicers carry h1.

Since the search leaves the tap off when its winner is under the floor (logic notes, Sliding-tap search), the same training locks. We ran `signoff sim signoff/gumtap.toml lane_2g --corner tt -j 1` on that RTL into search/lane2g-tt (extracted summer, other leaves schematic). The training ended LOCKED (train_state 6, cause 0, train_ui 105,296 with the 20,000 UI hold) with STATUS 0x0406, so bit 10 was set and sliding_tap_on printed 0. SEARCH_BEST was 662 against the floor of 976, on an untied winner at cursor 6, and hs_code and hs_pos ended at 0 (slide_position 3, echo_cursor 6). The lane compared 162 PRBS7 bits without an error, with an eye of 236.5 mV at the summer output against a model eye of 244.11 mV (3.23%), at bring-up code 5.

The logic's word clock is 125 MHz at 2 Gb/s. The RTL and the link model are cycle-based, one batch of four captures for every clk100 cycle, so the training is the same at any rate, and the testbench keeps its 400 and 100 MHz clocks in simulated time. Timing at 125 MHz is not proven. The flow trial (logic notes) reported a minimum period of 8.8 ns for the clk100 logic at the slow corner, over the 8 ns of 125 MHz, and its clk400 to clk100 handoff had 0.63 ns of slack at 2.5 ns, against the 0.5 ns that a 2 ns clk400 takes away.

What limits the 2 Gb/s run:

- The sliding tap is not placed, because the echo's centre lobe straddles cursors 6 and 7 and the channel's tail cancels it. The training now locks with the tap off instead of failing. A search for a two-cursor echo, or an echo card sized for 2 Gb/s, would be needed to cancel the echo.
- The eye is 155 mV smaller than at 1.6 Gb/s. The main cursor falls to 192 mV at code 5, which the code sweep chose for its tail budget, and h1 grows to 52 mV.
- It ran at tt only, on 162 bits, with devices that are silent in transient, so it proves no error rate. The logic's timing at 125 MHz is open, as above.

## Failures met

- **Reset check that could not fail.** rst_n was released at about 5.7 ns, RESET_CYCLES ck90 periods after a first edge taken modulo one period, while the clocks only started with the data near 11 ns. clk400 could not move while rst_n was low, so reset_clk400_edges counted nothing. The lane's four clocks now run from the first period at the phase that the model gives, and the release comes 4.5 ck90 periods after their first ck90 rise (test_lane.py pins both).
- **Decisions read one clock late.** The behavioural stand-ins first used XSPICE bridges with their default 1 ns delay, so every decision of the sampling-delay sweep landed in the next cycle. Every bridge now has its delay set.
- **Floating lane ground.** The lane instance first passed the port name vss as a net, so the lane floated against the bench's ground. The instance now maps vss to node 0.
- **Time step collapse in mixed runs.** A behavioural slicer compared its inputs with a hard condition, which chattered while the summer output sat exactly at the threshold with the clocks at rest, and the run stalled at its first nanosecond. The stand-in now uses a steep tanh.
- **Pad mean over 10 mV.** With 176 compared bits the PRBS7 window is unbalanced by a few bits, which left 11 mV at the pads although the coupling capacitors were balanced. The compared window is now 162 bits starting at bit 16, which holds exactly 81 ones, and the bench checks that balance.
- **Slow settling after the quiet start.** A single isolated pulse measured against the level before it carried the slow skin-effect settling from the quiet start of the driver, which showed as a constant -4 mV on every late cursor. The pulse response is now the difference of two runs, with and without the pulse.
- **Lane run too slow for its time-out.** The first whole transistor lane (about 1,500 devices, 2 ps and then 5 ps maximum step, 334 UI) had not finished after 30 minutes at tt. The sky130 BSIM4 models cost about 12 ms of CPU for each Newton iteration of the lane, and the netlist expansion alone takes about 90 s. We cut the run to 230 UI (16 settling bits, a balanced 162-bit window, a 26-bit tail), let the error control pick the steps under a 10 ps maximum, use KLU for the lane run, simulate the pulse response on the front end alone (the flops, muxes and divider only hold static levels with the clocks at rest), and merged the three slicer block runs into one. The bench's time-out is 90 minutes.
- **Trip points out of their ramps at ss and ff.** The first threshold run ramped +-30 mV around the DAC outputs at codes +-100. At ff the threshold pair sits far from the main pair's common mode (the summer output is at 1.52 V there) and the trips moved out of the ramp. A second, finer ramp that started just under the first trip then failed at ss and, with the later slicer, at tt: these slicers trip up to about 15 mV later after a long run of large overdrive than after small steps. The threshold run is now a single ramp from a fifth to 1.6 times the DAC output in steps of about 8 mV, approached from below.
- **False operating point at ff.** With signoff's start-up file (ngbehavior=hsa) dynamic gmin stepping fails on the front end at ff, and true gmin stepping settles on a false point. Rerunning the ff pulse deck without the fix gave vbn 9 mV, both summer outputs at 0.16 V and 0.45 A from vdd. Nodesets from the DC tap run did not cure it. Every deck now uses source stepping (`gminsteps=0`), which finds vbn 0.935 V, summer outputs 1.519 V and 6.7 mA, and checks its operating point against the windows above. The false point fails that check on all four values.
- **Source stepping fails on the whole lane.** On the lane deck (front end, clock buffers, history, capture and divider) source stepping fails at tt and ff, with and without KLU, with nodesets on the analog nodes, with every node set from the tt solution, with 100 fixed source steps and with a 1 Tohm shunt on every node. ngspice then falls back on a pseudo-transient of 10 us, which leaves the 100 nF coupling capacitors nearly uncharged: the tt lane started with the pads at 0.09 V, the CTLE outputs at the rail and 3.7 mA from vdd, and the first runs with source stepping alone stopped on the check after the whole transient. At tt gmin stepping finds the real point of the lane (pads 1.102 V, vbn 0.966 V, summers 1.37 V, 9.3 mA), while at ff it lands on a false one (vbn 9 to 30 mV, 0.36 to 1.6 A), with or without nodesets. The lane then tried both methods in short op runs and ran its transient with the first that passed the check, which was gmin stepping at tt and ss. Holding the pads with `.ic` made the pseudo-transient fail on a singular channel line instead, and a pseudo-transient set to 20 ms in 100 us steps still left the pads at 0.08 V. At ff the bench stopped with both false points listed, until the start from a power-up below.
- **Start of the whole lane at ff.** We tried five starts on a reduced ff deck, the whole lane with its ff codes and 24 bits (runs in oppoint, schematics):
  - A power-up transient alone, with the coupling capacitors, vbn and iref preset (reduced-ff-A). It passes the check after 100 ns, but vbn (0.948 V), the pads (1.142 V) and the summer outputs (1.479 V) are still moving towards 0.935, 1.157 and 1.511 V, and settling to a millivolt would take about 250 ns more at the lane's 10 ps steps.
  - An op run with vbn, iref and the pads held by `.ic` at the values of their own cells (reduced-ff-B). It lands on a false point again, with the summer outputs at 0.16 V and 1.9 A from vdd.
  - `.ic` holds on every node from a 100 ns power-up that still had the driver's first bit on (stages-ff/ic). The op passes, but the first time step fails on a singular matrix at the channel's first line (t1).
  - Nodesets from a 100 ns power-up (stages-ff100). Newton and source stepping fail, and the pseudo-transient leaves the pads at 0.07 V.
  - Nodesets from a 500 ns power-up (stages-ff500/nodeset). Plain Newton converges on vbn 0.935 V, summer outputs 1.511 V, pads 1.157 V and 12.84 mA, and the reset figures are 0 and 3. This is the start the lane uses now.

  A 100 nF capacitor with `ic=` keeps its charge under `uic` (-1.150 V at 0 and -1.1497 V at 30 ns behind 50 ohm and rx_term), and a T line under `uic` starts at rest and carries the step (run ic-check).
- **Threshold DAC nearly idle at ff.** With the first thdac the threshold LSB at the slicer input was 0.27 mV at ff, against 1.95 mV at tt, because the summer output sits at 1.52 V there, far above the threshold pair's common mode. The thdac now sets its output common mode to the summer's at every corner (thdac notes), and the lane bench measured 1.79 mV at ff.
- **Tap placed on the CTLE's tail.** The first fit put the sliding tap on the largest cursor of 3 to 8, which at tt and ss was the CTLE's tail at 3 UI and not the echo. The fit now places it by excess over the neighbours, and the bench prints the echo's own cursor beside it.
- **A short alignment won over the true one.** The bit compare searched every shift and took the fewest errors, so one wrong bit at the true alignment lost to a shift that overlapped the sent bits by a few bits with none wrong. Only shifts that cover the whole compared window count now.
- **Error signs against the fitted levels.** At tt, 2 of the 162 compared error signs disagreed with the summer output against its fitted level, outside the 10 mV guard. The levels are built from the threshold LSB and offset of a trip search in 8 mV steps, and the first thdac's outputs settled in about 20 ns under the slicer's kickback, so the fitted level could sit several mV off. With the slicer and thdac redesigned against kickback memory, the tt lane shows no disagreement (bus_order_errors 0), and the measured offset at tt dropped from 9.1 mV to 0.0 mV.
- **Slicer kickback in the eye and the levels.** With the eye read at the effective sampling instant, model_eye_error_pct was 21.89 at tt and 26.07 at ss, and rx_err stayed 0 on every compared bit (trained/out-tt1, trained/out-ss1). The three slicers of a half kick back onto the shared summer output (about 550 ohm per side), which scales it by about 0.81 at the effective instant, and the error slicer near its threshold trips more than 130 mV above the level that the slicer blocks assign to its code. We first suspected the threshold gain at codes near 200, but it is within 1% of the gain at code 100 (gain-ss, thdac-ss). Both eyes are now read at the slicer clock edges, as the plan defines the eye, which brought the error to 3.82% at tt and 6.06% at ss. The model now takes the error slicers' LSB and offset from two rx_half copies behind the summer, so rx_err reads 1 on 37 of the 81 compared ones at tt and 25 at ss. The kickback itself is not reduced (slicer notes), and the trip still moves with the previous bit by 20 mV at tt and about 50 mV at ss (Error signs), so lane_bus_order is still missed at both corners.
- **Tap one cursor early at ss.** The training locked with hs_pos 1 (cursor 4) while the echo's cursor is 5, because the excess rule ranks cursor 4 first on the model's ss cursors. The search is being reworked (logic notes).
- **Stand-ins stopped at the position map.** With the model's block simulations in the lane bench, `make lane-behavioural` stopped at the position map's own vbn check, because the behavioural bias gave exactly 0.700 V. Its resistor now sets the schematic's 0.97 V, and a run with `--codes-only` on the stand-ins reaches the model's eye. The whole behavioural lane's transient had still not finished after 20 minutes, so the `make lane-behavioural` target was removed. The stand-ins stay for `make lane-mixed`, which replaces chosen leaves by their schematics.
- **Short tail at 2 Gb/s.** The first lane_2g run (lane2g/out-tt) reported 79 errors of 162 bits, and capture_shift 16. The received stream was the sent PRBS7 without an error, but its last compared word came after the run ended. The channel's flight time (about 7 ns to the sampling instant) is fixed, so at 500 ps it takes more bits, and the alignments that covered the whole window were all wrong ones. The last compared word is captured 24 bits after the window at tt, and the stretch rate now has a 28-bit tail (lane2g/out-tt1, 0 errors, capture_shift 10).
