# gumtap

gumtap is a half-rate NRZ receiver lane for SKY130 at 1.8 V. It takes a 1.6 Gb/s differential signal from two pads to 4-bit captures at 400 MHz, for a link between cards in a rugged stack joined by board-to-board stacking connectors. Two low-impedance connector pairs trap an echo near 5 UI, which a sliding-tap decision-feedback equaliser cancels: two fixed taps (h1 unrolled, h2 as a current DAC) and one tap whose cursor position is chosen from 3 to 8 UI.

```
driver -> 100 nF -> channel -> rx_pad x2 -> rx_term -> ctle -+-> summer (even) -> slicers A, B, E -> mux_latch -+
                                                            +-> summer (odd)  -> slicers A, B, E -> mux_latch -+
mux_latch outputs -> history chains (ck0, ck180) -> slide_mux -> retiming flop -> sliding DAC of each summer
history chains -> capture on clk400 (falling edge) -> rx_data[3:0], rx_err[3:0] -> gumtap_logic (rtl/)
```

Every leaf of the data path is an xschem schematic in xschem/ on the kit's devices, with the reason for each size beside the device. The levels above them (spice/rx_half.spice, spice/rx_lane.spice) are hand-written SPICE. The channel is our own RLGC model (channel/), generated from one parameter file. The logic (rtl/, SystemVerilog) calibrates the slicer offsets, trains the levels, h2 and the sliding tap by sign-sign LMS, places the sliding tap by a correlation search, and checks PRBS7. The bit-by-bit link model (model/) takes its parameters from block simulations at each corner and drives the real RTL through cocotb (dv/). The bench driver is 800 mVppd into 100 ohm with 100 ps edges, behind 100 nF coupling capacitors, and holds zero differential through the operating point.

## Results

Every figure below is from transistor schematics, from the summer's extracted layout, or from the link model, as the last column says. In every bench that contains a summer (lane, lane_2g, model, slicer, thmem, slide_mux and posmap) the summer is its extracted netlist and every other leaf its schematic. The figures come from the fresh-clone CI run (`.ci/run`, which calls `signoff run` on signoff/gumtap.toml and signoff/summer.toml at the corners of the locked limits) on commit fd27398, except the routed logic's, which `make flow` recorded on the same RTL (commit 17d7803). At each corner the lane bench runs the model's block simulations, trains the real RTL in Icarus on the link model (PRBS31, seed 1, echo at 5 UI), loads every code the logic ended with into the transistor lane and compares 162 PRBS7 bits after 16 settling bits. The logic reached LOCKED at every corner, with the sliding tap on the echo's cursor. The trained levels come from the error slicers' codes through the model's LSB, offset and history shift, and the summer output's own levels are the mean at the slicer clock edges over the compared ones of each half's pattern (a one after a one for the even half, a one after a zero for the odd half). ngspice's devices are silent in transient, so the bit count proves no error rate.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s on the trained codes (bits compared) | 0 (at least 127 bits) | 0 (162) | 0 (162) | 0 (162) | lane bench, extracted summer, other leaves schematic |
| Eye height at the summer output, at the slicer clock edges (mV) | 40 at ss with the summer extracted | 380.4 | 417.2 | 361.9 | lane bench, extracted summer, other leaves schematic |
| Model eye for the same codes, bits and instants (mV) | | 382.1 | 415.0 | 362.6 | lane bench, model |
| Model eye against the transistor eye (%) | 20 | 0.46 | -0.54 | 0.19 | lane bench, extracted summer, other leaves schematic |
| Energy of the analog lane with clock buffers (pJ/bit) | 28 at tt | 19.91 | 17.45 | 22.67 | lane bench, extracted summer, other leaves schematic |
| Energy of the whole IP in mission mode, lane plus routed logic (pJ/bit) | 28 at ss and ff (project row) | | 19.42 | 25.46 | lane bench, with the logic's power at the flow's slow (ss) and fast (ff) corner recorded by `make flow` on 17d7803 |
| Energy of the whole IP in training (pJ/bit) | | | 29.84 | 40.66 | same |
| CTLE boost at 800 MHz over DC, code 7 (dB) | 7 | 13.1 | 12.0 | 12.6 | ctle bench, schematic |
| Differential input return loss to 800 MHz (dB) | -10 | -23.0 | -17.6 | -19.9 | input bench, schematic |
| Slicer offset after trim, worst of 20 mismatch samples (mV) | 12 | 4.79 | 6.40 | 8.18 | slicer bench, extracted summer, other leaves schematic |
| Echo placements of 3 to 8 UI on which the trained tap lands | 6 | 6 | 6 | 6 | model bench, model with the real RTL, block figures from the extracted summer, other leaves schematic |
| UI until every tap is within 2 LSB of final, worst placement | 200,000 | 80,640 | 81,664 | 72,192 | model bench, model with the real RTL |
| Trainings that end other than they must: no echo in LOCKED with the tap off, PRBS7 at 6 and 7 UI in an ambiguous FAIL (of 3) | 0 (project row) | 0 | 0 | 0 | model bench, model with the real RTL |
| Bring-up CTLE code, its tail at 3 UI against the budget (mV) | tail under budget (project) | 5, -1.17 / 3.87 | 4, -3.29 / 4.70 | 7, -0.54 / 3.24 | model bench, model |
| Sliding position placed by the logic in the lane, echo's cursor | equal (project row) | 5, 5 | 5, 5 | 5, 5 | lane bench, model |
| PRBS7 model eye of the trained codes, with / without the sliding tap (mV) | | 388.0 / 382.9 | 415.7 / 415.7 | 360.7 / 351.2 | model bench, model |
| Threshold memory, +150 mV history less -150 mV history (mV) | -3 to 3 (project row) | 1.25 | 0.47 | 0.63 | thmem bench, extracted summer, other leaves schematic |
| Divider word-phase errors over 8 reset releases | 0 (project row) | 0 | 0 | 0 | div bench, schematic |
| Sliding candidate margin to the sampling edge (ps) | 0 (project row) | 261.2 | 116.4 | 363.0 | slide_mux bench, extracted summer, other leaves schematic |
| slide_mux positions that do not select cursor hs_pos + 3 | 0 (project row) | 0 | 0 | 0 | posmap bench, extracted summer, other leaves schematic |
| rx_term DC resistance, inp to inn (ohm) | 80 to 120 (project row) | 99.8 | 118.6 | 83.9 | resmult bench, schematic |
| Summer h2 step settled to 1 LSB, three slicers on each output (ps) | 400 (summer row) | 236.2 | 321.8 | 189.7 | summer bench, extracted layout |
| Summer main tail margin, lowest (mV) | 0 (summer row) | 224.8 | 56.7 | 413.5 | summer bench, extracted layout |
| Summer output common mode (V) | 1.2 to 1.5 (summer row) | 1.363 to 1.364 | 1.315 to 1.318 | 1.421 | summer bench, extracted layout |
| Sliding DAC full scale (mV), 16-cell bit margin (mV) | 36, 0 (summer rows) | 45.98, 208.5 | 44.43, 120.2 | 45.81, 231.4 | summer bench, extracted layout |
| Mean pad differential over the compared bits (mV) | +-10 (project row) | -5.4 | -5.8 | -4.9 | lane bench, extracted summer, other leaves schematic |
| rx_err and bit-0 order errors (bits) | 0 (project row) | 6 | 1 | 7 | lane bench, extracted summer, other leaves schematic |
| Trained level less the summer output's own level at the slicer clock edges, even / odd half (mV) | | 5.2 / 11.7 | 4.2 / 13.8 | 3.9 / 11.8 | lane bench, extracted summer, other leaves schematic, levels through the model |
| Logic bench failures (of 30 cases), reset unknowns | 0, 0 | 0, 0 | | | logic and reset benches, RTL in Icarus |
| Routed logic: worst setup and hold slack at the slow and fast corners, 5% derate (ns); violations | 0, 0; 0 | 0.109, 0.124; 0 | | | flow bench, the result recorded by `make flow` on commit 17d7803 |
| PRBS7 errors at 2 Gb/s, tt (bits compared) | 0, stretch | 0 (162) | | | lane_2g bench, extracted summer, other leaves schematic |

What is still missed, each with its reason in signoff/pending:

- The three slicers of a half share the summer output. Their kickback and the summer output's own slope after the clock edge move the error slicer's trip with the previous bit, so some error signs disagree with the summer output against the trained level outside the 10 mV guard (lane_bus_order, slicer_kickback). The model measures each error slicer's trip after a 0 and after a 1 and judges the error slicers at their clock edge, so the logic trains on what the transistors decide. Three circuit attempts are recorded in the slicer notes. The last, sampling switches in front of the error slicer, gave 0 bits at ss but loaded the summer to within 7.6 ps of its h2 settling row, and its held copy sagged under the slicer's own kickback, so it was taken out.
- At the crossed corners (`make crossed`, on the CTLE's earlier 206 fF unit) the lane is error-free with the tap on the echo at five of six, the bus-order count misses at four, and at ss_rc_low the model's error-slicer search stops on a decision that falls back near its trip (crossed_corners).
- The multi-finger devices of clkbuf, div, ctle and summer are still simulated with the corner shift of their total width (nf_bins). The dff's clock to q is 129 ps at ss against the plan's 120 ps, and the slicer decision above 200 ps (block_budgets).
- Near its trip a slicer's decision at ff depends on its earlier decisions, so a trip read on a ramp still moves with the ramp's levels (slicer_bench_resolution), and the slicer bench's operating-point check holds the replica loop within 30 mV, not 10 mV (slicer_loop_window).
- At 2 Gb/s the training locks with the sliding tap off (lane_2g_tap), and the second sliding tap is not built (second_sliding_tap).
- CI takes longer than its 30-minute aim (ci_time).

The sliding tap is placed by the signed curvature of the error correlations, with the echo's expected polarity (negative for two like connector discontinuities) and a floor on the winner's score. The bring-up CTLE code is the largest trained eye among the codes whose tail at 3 UI is under half the echo at 8 UI. A winner under the floor means that no echo stands out of the channel's tail: the sliding tap stays off, STATUS bit 10 is set and the training goes on to LOCKED, so a clean channel links. A tie, or a winner that leads by less than SEARCH_MARGIN, is still an ambiguous FAIL. The logic carries h1 to the data slicers scaled by H1_SCALE, the ratio of the error slicers' LSB behind the summer to the data slicers' LSB on the slicer blocks alone, 23 sixteenths at reset from the model's block simulations on the extracted summer (design review T1 to T6, D2, D3 and D6).

The model's BER estimate at tt is made for the codes that the RTL trained with the echo at 5 UI in the model bench of the CI run on fd27398, on the extracted summer. It stays under 1e-12 from about -0.36 to +0.37 UI of sampling phase. It assumes the summer's output noise of 0.74 mV rms from .noise at the bring-up code and 1% UI rms of jitter, and it is an estimate, not a simulated error rate.

Block figures that the lane bench measured in the run on fd27398, at tt, ss and ff: main cursor 224.9, 251.2 and 209.2 mV at the summer output, h2 LSB 2.65, 2.55 and 2.65 mV, sliding LSB 1.48, 1.43 and 1.48 mV, data-slicer threshold LSB 1.82, 1.31 and 2.26 mV at the slicer input, error-slicer threshold LSB 2.57, 1.80 and 3.17 mV behind the summer after a 0, and the slicer clock edge 31.3, 39.3 and 20.1 ps ahead of the sampling instant. The model bench measured the error slicer's trip after a 1 less after a 0 at code 100 as 7.3, 11.0 and 1.0 mV. The main cursor is higher at ss and ff than before the CTLE's degeneration unit grew from 206 to 288 fF (238.4 and 173.8 mV in the run on e7360d1), because each bring-up code now boosts more (CTLE notes). The channel's loss is 14.0 dB at 800 MHz for the bare 40 inch trace and 15.45 dB with the connectors and stub, and the echo's centre lobe lands 5 UI after the main pulse's peak at the pads (channel notes).

The slicer bench's 60 mismatch samples (about 5,200 CPU seconds) and the lane bench at its four runs (about 5,800) dominate CI, whose gumtap rows are bound by CPU on 8 cores. The fresh-clone run on fd27398 took 2,585 s with nothing else running: 1,876 s for the gumtap rows, 562 s for its three faults, and the rest for the netlists, the layout, the unit tests and the summer's configuration (97 s of rows). The bench code now lives below the lane and model benches in benches/deck.py and benches/measure.py, and those two benches run their block simulations two ngspice processes at a time, which brought the faults from 775 s (run on da1ef12) to 562 s, since the slide_mux decode fault reruns the model bench at three corners. thmem now searches its second trip outward from the first (11 or 12 transients a corner instead of 18), and div and slide_mux end where their last measurement does, with the same figures (slicer and digital notes). The gumtap rows took 1,876 s against 1,839 s on da1ef12, because the redrawn leaves and the CTLE change moved the work of other benches. A shorter slicer run moved ff samples by more than the bench's resolution, so it was not kept. CI is still over its 30-minute aim (signoff/pending ci_time). In the run on fd27398, 669 unit tests passed, gumtap ended SIGNOFF OPEN with 33 of 34 items (only lane_bus_order failing, pending) and its three faults caught, and signoff/summer.toml ended SIGNOFF PASS.

![channel loss](channel/loss.png) ![eye at the summer output, tt](doc/eye_tt.png) ![model training trace, tt](doc/model_training_tt.png) ![model bathtub, tt](doc/model_bathtub_tt.png)

The eye plot, the training trace (echo at 5 UI) and the bathtub are drawn from the lane and model benches at tt of the fresh-clone CI run on fd27398, on the extracted summer (lane/plot_eye.py, model/plots.py).

## The drawn summer

The summer with its h2 and sliding-tap DACs is drawn in Magic Tcl (layout/summer.tcl and layout/summer_taps.tcl, the kit's device generators placed and wired by the scripts), 116.4 by 107.5 um. `make layout` writes build/layout/summer.gds, and signoff/summer.toml holds it to zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match against xschem/summer.sch, and its rows on the capacitance-only extraction (the summer rows of the table above). Its fault, a drain via of the main tails left out, is caught by LVS. The picture is drawn from the GDS by layout/picture.py (`make layout-picture`).

![summer layout](doc/summer_layout.png)

signoff/gumtap.toml carries the summer's layout key, so CI simulates the extracted summer in every lane and model bench and in the slicer, thmem, slide_mux and posmap benches. Two changes brought it there (summer notes, Steering gates and outputs, and Load fingers):

- The steering gates and the outputs were redrawn with less wiring. On the earlier layout the sliding candidate margin was -74.8 ps at ss with the extracted summer in the lane (run folder full1).
- The load fingers were shortened from 6 um to 4.5 um (about 415 ohm per side, from 553) in the schematic and the layout together. The drawn wiring had put the extracted output pole 25% under the schematic's, and on the earlier layout that cost one echo placement at ff.

| Extracted summer, 55 fF per output | tt | ss | ff |
|---|---|---|---|
| Output pole, 6 um fingers (GHz) | 3.35 | 2.72 | 4.13 |
| Output pole, 4.5 um fingers (GHz) | 4.38 | 3.62 | 5.34 |
| DC gain, 6 um / 4.5 um | 1.344 / 1.130 | 1.319 / 1.114 | 1.398 / 1.167 |
| Summer and bias cell supply current, 6 um / 4.5 um (mA) | 1.87 / 2.35 | 1.49 / 1.86 | 2.34 / 2.93 |

The 6 um figures are from run folder lay2/ac/after and the 4.5 um figures from rload/drawn and rload/cur, on the netlists that signoff extracted. The pole with 4.5 um fingers is back near the schematic's with 6 um fingers (4.48, 3.63 and 5.55 GHz). The gain falls by less than the load, because the pair is degenerated. The replica loop raises every tail and DAC current by 1/0.75, so the output common mode and both LSBs stay where they were, and the summer alone draws about 2.87 mA at ff, over the plan's 2.5 mA budget. Energy per bit is judged on the whole lane.

The lane in three runs, from the summer schematic to the extracted summer with 4.5 um fingers:

| Lane bench | tt | ss | ff |
|---|---|---|---|
| Eye height, summer schematic with 6 um fingers, CI run on 6cf05aa (mV) | 434.0 | 465.9 | 325.5 |
| Eye height, extracted summer with 6 um fingers before the redraw, run folder full1 (mV) | 432.2 | 433.1 | 321.4 |
| Eye height, extracted summer with 4.5 um fingers, CI run on 2ab6c63 (mV) | 365.0 | 371.4 | 281.8 |
| Energy, same three runs (pJ/bit) | 18.7, 18.8, 19.88 | 16.6, 16.7, 17.44 | 21.1, 21.2, 22.62 |

The run on 2ab6c63 met every lane and model row except lane_bus_order, which was already open, placed all six echoes at every corner and left at least 117.3 ps of sliding candidate margin (ss). `make crossed` runs the project's benches at six crossed corners through signoff/crossed/gumtap.toml, outside CI, and writes every figure and every miss to signoff/crossed/record.md. On commit 2231957 (extracted summer, the CTLE's earlier 206 fF degeneration unit) the lane was error-free over 162 bits with the sliding tap on the echo at five crossings, the bus-order count missed at four of them, and at ss_rc_low the model's error-slicer search stopped on a decision that falls back near its trip (crossed-corner notes, signoff/pending crossed_corners).

## The logic placed and routed

flow/run.sh takes gumtap_logic through the kit's stock OpenROAD flow for sky130hd, from synthesis with read_slang to detailed routing, at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% early and late derate. The constraints (flow/gumtap_logic.sdc) carry clk400 at 2.5 ns and clk100 at 10 ns with the offset between them, and the input delays of rx_data and rx_err after the falling edge of clk400, both measured on the transistor lane's waves at tt, ss and ff (flow/lane_timing.py). The flow stops at the routed, timed database, because its own `make lvs` fails as installed. Place and route take about 25 minutes on two cores, so `make flow` records its figures in flow/result.txt with a digest of its inputs, and the flow bench in CI reads that record (logic notes).

Four clock gates on the kit's integrated gate cell stop what has no work. Calibration and the search run only in training. Word statistics and LMS also stop in LOCKED, unless CTRL's keep_adapt keeps them running. The register block is clocked only on a write, and the sequencer, the thresholds and the flops that drive the lane's codes run while a training engine works and for four clk100 cycles after a write. In mission mode only clk400's gearbox, the word flops and the PRBS7 checker switch. `make flow` reports power on the routed netlist with the activity of two Icarus runs of the logic bench (reset to LOCKED, and 32,768 UI of PRBS7 in LOCKED), which annotate 92% of the flops and 16% of the cell outputs; the tool propagates activity to the rest.

| Routed logic (run folder gating2, `make flow` on commit 17d7803) | slow | fast |
|---|---|---|
| Worst setup slack, clock gating checks included (ns) | 0.109 | 1.290 |
| Worst hold slack (ns) | 0.227 | 0.124 |
| Power in mission mode, LOCKED with PRBS7 traffic (mW, pJ/bit at 1.6 Gb/s) | 3.14, 1.96 | 4.47, 2.79 |
| Power in training, reset to LOCKED (mW, pJ/bit) | 19.8, 12.4 | 28.8, 18.0 |
| Power with the tool's default switching activity (mW) | 20.6 | 29.8 |

The routed logic has 11,960 cells (114,510 um2 of cell area) on a die of 261,714 um2, with no routing or antenna violation. The whole IP's energy in mission mode, the analog lane plus the routed logic, is a project row held to 28 pJ/bit with the lane at ss paired with the slow corner and the lane at ff with the fast one (results table).

## The 2 Gb/s stretch

The lane bench at tt with GUMTAP_RATE=2e9 (UI 500 ps, 1 GHz clocks, clk100 at 125 MHz) trains the logic on the model at that rate and compares 162 PRBS7 bits in the transistor lane. In the CI run on fd27398 the training locked with the sliding tap off (STATUS bit 10), because at 2 Gb/s the echo's centre lobe straddles cursors 6 and 7 and the channel's tail cancels it there, so no lag scores as high as the floor. The lane compared every bit without an error with a 274.6 mV eye (model 274.4 mV), and prints slide_position 3 (hs_pos 0, tap off) against echo_cursor 6 (lane notes, signoff/pending lane_2g_tap). The row prbs_errors_2g is a stretch and gates nothing. The logic's timing at 125 MHz is not proven.

## Sign-off

The project needs the `signoff` command of this machine (read `signoff help`). It runs the project's benches at the corners of signoff/gumtap.limits.toml and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed, with its reason, in signoff/pending, which CI prints. That list also holds every part of the specification that is not built yet.

`signoff run --release` was run once on each configuration, in the clone of the fresh-clone CI run on fd27398, after that run. signoff/summer.toml ended SIGNOFF PASS. signoff/gumtap.toml ended SIGNOFF FAIL, because under --release an open row fails: lane_bus_order (7 bits at ff, 33 of 34 spec items met, its three faults caught). gumtap is therefore not released. The other rows of signoff/pending are the project's own items, which the command does not judge, and most of them have fewer than three recorded attempts.

## Use

On a fresh machine of this kind (ngspice, xschem, signoff and the SKY130 kit under PDK_ROOT installed), from the project's root:

```
python3 -m pip install -r requirements.txt && make lane-tt
make test
```

The first command netlists the schematics and runs the transistor lane at tt (about 30 minutes on one core). The second runs the unit tests, the logic's lint and `signoff run` on every configuration in signoff/, which is what CI (.ci/run) calls. The logic's benches need Icarus Verilog and Yosys with read_slang, which this kind of machine has.

| Target | What it does |
|---|---|
| make netlist | xschem netlists of every leaf into build/xschem |
| make layout, make layout-picture | the summer's layout into build/layout/summer.gds, and its picture doc/summer_layout.png |
| make pytest | unit tests of the bench library (benches/deck.py: the ngspice runner, deck head and sources; benches/measure.py: the measurements), the code fit, the channel, the driver, the model and the logic benches' checks |
| make signoff | `signoff run` on every configuration in signoff/ |
| make lane-tt | the lane bench at tt through `signoff sim` |
| make lane-mixed TRANSISTORS=a,b | the lane with the listed leaves as transistors and the rest behavioural |
| make rtl-lint | Yosys (read_slang) on the logic, failing on any latch or error, then a generic synthesis |
| make logic-bench, make reset-bench | the cocotb bench of the logic around the model, and the Icarus reset test |
| make model-params | the model's block simulations at tt, written to tests/cases/model_tt.json |
| make crossed | the lane and model benches (BENCHES) at the six crossed corners (CORNERS) through signoff/crossed/gumtap.toml, JOBS at a time, with every figure judged against the limits in signoff/crossed/record.md together with the commit that made it; about 100 minutes on two cores |
| make channel | the channel netlist and loss plot from channel/params.toml |
| make search-study | the model's parameter sets at tt, ss and ff, and the sliding-tap placement rules ranked on their cursors at codes 5 to 7 (build/search-study); STUDY_PARAMS="a.json b.json" ranks existing parameter files instead |
| make flow | the logic (rtl/) through the stock OpenROAD flow for sky130hd at its slow and fast corners to the routed, timed database in build/flow (flow/run.sh, about 34 minutes on two cores), rerun only when rtl/ or flow/ changes; it records its figures in flow/result.txt with a digest of the RTL and the flow's files, and the flow bench (`make flow-bench`, and CI) reads that record instead of running the flow, and fails when the record is missing, unreadable or made for other files |

## Documents

- doc/datasheet.md: the datasheet for integrators, with the ports, registers, bring-up sequence and figures at each corner.
- doc/design_review.rst: failing cases found in the plan, their fixes and the runs that cover them.
- doc/report.md: what gumtap carried over from the transceiver of "Elimination of Highly Reflective Structures through Sliding Decision Feedback Equalization" (DesignCon 2019), and what changed.
- doc/notes/: one note per block, bench, the logic and the model, with the design and every failure met, with cause and fix. doc/notes/corners.md holds the crossed corners.
