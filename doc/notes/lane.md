# Lane bench notes

The lane bench (lane/lane_bench.py) runs as the signoff command bench `lane`. At each corner it first simulates blocks of the lane, fits the codes from them, and then runs the whole transistor lane behind the driver and the channel.

| Step | Deck | What it gives |
|---|---|---|
| tap steps | pads, rx_term, CTLE with cal_en high, one summer at full-scale codes | h2 and sliding LSB, summer output common mode |
| sampling delay | clkbuf loaded as in the lane (3 slicers, a mux_latch, 12 flops), a 40 mV step swept across 40 clock edges | clock midpoint to effective sampling instant |
| threshold gain | the same fixture, slow input ramps at threshold codes 0 and +-100 | slicer offset and threshold LSB at the slicer input |
| pulse response | the front end with its clocks at rest, one run with an isolated one and one without | cursors at the even summer output |
| echo | the same two runs on the channel without echo | the echo alone and its cursor |
| lane | the whole lane, PRBS7, 16 settling bits and 162 compared bits, then a 26-bit tail | the figures below |

The codes come from a zero-forcing fit. The sampling phase is the one within a UI of the peak that leaves the largest main cursor less the worst-case residual ISI. h2 is cancelled, the A and B slicers sit at +h1 and -h1, and the even and odd error slicers at h0 + h1 and h0 - h1. Every threshold has the measured slicer offset taken off. The codes that the logic trains on the link model will replace the fit in the lane run (the `fitted_codes` step of the bench), and the fit then stays as a cross-check.

## Sliding tap placement

The sliding tap goes to the cursor k of 3 to 8 with the largest excess over its neighbours, |h_k - (h_k-1 + h_k+1) / 2|, taken on the pulse response as it is (h2 included, before its cancellation). The logic's search and the model use the same rule. A smooth tail has little excess, so it does not win against a smaller echo. A fast-falling tail still can, which is why the plan bounds the tail at 3 UI. The largest magnitude is never used, because at tt the CTLE's tail at 3 UI is larger than the echo's centre lobe.

The bench prints three figures for the placement:

- `slide_position`, the cursor that the fit placed;
- `echo_cursor`, the cursor from 2 on where the echo alone is largest at the lane's sampling phase;
- `tap_position_error`, the distance between the two.

The echo alone is the pulse response of the lane's channel less that of the channel without echo (channel/generate.py, `netlist_text(echo=False)`), both run through the transistor front end at the same corner. It costs two more front-end runs of about two minutes each. The search starts at cursor 2 because the connectors also reshape the main pulse (the difference holds about -25 mV at cursor 0 and +30 mV at cursor 1).

## Operating point

The block decks run with `.options gminsteps=0`, so ngspice goes from plain Newton straight to source stepping. The whole lane finds its operating point with neither method at ff (see "Failures met"), so it starts from a power-up instead, the same way at every corner:

1. An op run of the two pads and rx_term alone gives the pads' common mode (1.157 V at ff).
2. The lane deck is powered up from zero under `uic`, with the clocks at rest, rst_n low and the driver at zero differential. vdd, vref, iref and the code lines ramp up over 2 ns. Every node starts at 0 V except the two 100 nF coupling capacitors, which start charged (`ic=`) to the driver's common mode (0 V) less the pads' common mode. The run lasts 500 ns in steps of at most 1 ns, and the node voltages of the lane, the channel and the lane's ports at its end are kept.
3. The lane run takes these voltages as `.nodeset` lines. Its operating point then converges by plain Newton, and the transient starts from it as before, so the pattern, the clocks and the reset keep their times.

The power-up has to be long because two nodes settle slowly. vbn sits behind R1 (9.9 kohm) with the gates of every tail on it, which gives a time constant of about 35 ns, and the channel's common mode charges the channel's 5 MHz dielectric branches with about 32 ns. The nodesets only have to bring Newton near the real point, and the operating point then puts every node exactly on it. After a 100 ns power-up vbn was still 29 mV low and the summer and CTLE outputs 60 to 70 mV high, and the operating point fell through Newton and source stepping to the pseudo-transient, which left the pads at 0.07 V.

Every deck checks its operating point before its figures are used:

| Deck | Checked at | Windows |
|---|---|---|
| tap steps | each of the four DC points | vbn, summer common mode, supply |
| thresholds | the DC point | vbn |
| slicer blocks | t = 0 of the transient | vbn, supply |
| pulse and echo runs | t = 0 of each transient | vbn, both summer common modes, supply, pad common mode |
| lane | t = 0 of the transient, after the nodesets | vbn, both summer common modes, supply, pad common mode |

The windows are vbn 0.85 to 1.10 V, summer common mode 1.10 to 1.65 V, pad common mode 0.95 to 1.25 V, and supply current (mA) 2 to 8 for the tap steps, 1 to 8 for the slicer blocks, 6 to 20 for the front end and 8 to 24 for the lane. They hold every corner's block figures (vbn 0.935 to 1.007 V in the bias notes, summer output 1.22 to 1.53 V in the summer notes, pads 1.05 to 1.16 V, 4.4 to 4.5 mA for the tap steps) with margin. The slicer, front-end and lane windows were raised when the thdac's loads were cut to 0.8 kohm, because each thdac now draws about 1.09 mA (3.2 mA for the slicer fixture at tt, about 6.2 mA more for the front end and the lane than the 6.4 to 6.7 and 9.0 to 9.3 mA of the runs with the first thdac). A deck outside a window stops the bench with `false operating point` and every value that missed.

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
| eye_height_mv | smallest gap between ones and zeros of the summer output less h1 d[n-1], at the sampling instants of the compared bits |
| energy_pj_per_bit | mean power from vdd and iref over the compared bits, over the bit rate |
| pad_mean_mv | mean pad differential over the compared bits; the bench fails above 10 mV |
| bus_order_errors | compared bits whose rx_err sign disagrees with the summer output against its level (samples within 10 mV of the level are not judged), plus every bit if bit 0 is odd |
| slide_position, echo_cursor, tap_position_error | placement of the sliding tap against the echo |
| op_bias_v, op_supply_ma | vbn and supply current at the lane's operating point |

## Results

The figures below come from transistor schematics (no layout is drawn), each from one run of `signoff sim signoff/gumtap.toml lane --corner CORNER` on the schematics with the reset divider, the new slicer and thdac and the buffered history chains, and the channel with its echo on cursor 5. Codes come from the zero-forcing fit, with CTLE code 7. At ff the bench stopped before the lane's transient, so the lane's figures are missing there.

| Figure | tt | ss | ff |
|---|---|---|---|
| sampling_delay_ps | 105.0 | 130.4 | 79.6 |
| slicer_offset_mv | -0.00 | 4.44 | 7.18 |
| threshold_lsb_mv | 1.829 | 1.629 | 1.659 |
| h2_lsb_mv, slide_lsb_mv | 2.385, 0.593 | 2.813, 0.706 | 1.944, 0.484 |
| summer_common_v | 1.375 | 1.258 | 1.521 |
| main_cursor_mv, h1_mv | 265.26, 0.59 | 346.79, 23.78 | 204.45, 0.54 |
| slide_position, echo_cursor, tap_position_error | 4, 5, 1 | 4, 5, 1 | 5, 5, 0 |
| lane operating point | gmin stepping, vbn 0.966 V, 9.32 mA | gmin stepping, vbn 1.007 V, 8.96 mA | none passed the check |
| prbs_errors (prbs_bits) | 0 (162) | 0 (162) | not run |
| eye_height_mv | 407.7 | 508.9 | not run |
| energy_pj_per_bit | 14.36 | 13.1 | not run |
| pad_mean_mv | -5.468 | -5.851 | not run |
| bus_order_errors | 0 | 7 | not run |
| capture_shift, reset_clk400_edges, reset_release_cycles | 10, 0, 3 | 10, 0, 3 | not run |

A fresh-clone CI run (`signoff run signoff/gumtap.toml`) followed, with the thdac's final 0.8 kohm loads, the retimed sliding candidates and the sliding DAC widened to about 1.1 mV per LSB. Its lane figures, from the schematics:

| Figure | tt | ss | ff |
|---|---|---|---|
| sampling_delay_ps | 113.5 | 138.8 | 88.1 |
| slicer_offset_mv, threshold_lsb_mv | -0.00, 1.740 | 4.42, 1.708 | 3.57, 1.541 |
| h2_lsb_mv, slide_lsb_mv | 2.384, 1.104 | 2.811, 1.122 | 1.943, 0.922 |
| main_cursor_mv, h1_mv | 265.31, -0.56 | 346.21, 23.29 | 202.68, 2.00 |
| slide_position, echo_cursor, tap_position_error | 5, 5, 0 | 4, 5, 1 | 5, 5, 0 |
| op_bias_v, op_supply_ma | 0.966, 12.67 | 1.007, 12.17 | none passed the check |
| prbs_errors (prbs_bits) | 0 (162) | 0 (162) | not run |
| eye_height_mv | 374.5 | 480.3 | not run |
| energy_pj_per_bit | 18.24 | 16.75 | not run |
| pad_mean_mv | -5.454 | -5.852 | not run |
| bus_order_errors | 0 | 3 | not run |

The energy rose by about 4 pJ/bit with the thdac's lower loads, and the wider sliding DAC moved the tt placement onto the echo's cursor.

With the start from a power-up (see "Operating point"), the lane ran again at every corner, with the same schematics, block figures and codes as the fresh-clone run (runs /work/runs/oppoint/out-tt1, out-ss1 and out-ff1, `signoff sim signoff/gumtap.toml lane --corner CORNER`):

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

Open points from these runs:

- At tt and ss the fit places the sliding tap on cursor 4, one before the echo. At tt the excess is 15.35 mV at 4 and 15.31 mV at 5. The echo alone has lobes of +6.7, -11.7 and +2.9 mV on cursors 4, 5 and 6, and the pulse without echo still rises from -1.8 mV at 3 to +1.8 at 4 and +3.5 at 5 (CTLE code 7 over-equalises at tt), which together lift cursor 4. At ff the tap lands on 5.
- At ss 7 error signs of the odd error slicer read 0 on ones after ones, with the summer output 12 to 41 mV above the fitted odd level (323 mV, code 196). The levels come from the threshold gain measured at codes +-100 and are extrapolated to codes near 200, which is the first suspect. At tt all error signs agree.

## Failures met

- **Decisions read one clock late.** The behavioural stand-ins first used XSPICE bridges with their default 1 ns delay, so every decision of the sampling-delay sweep landed in the next cycle. Every bridge now has its delay set.
- **Floating lane ground.** The lane instance first passed the port name vss as a net, so the lane floated against the bench's ground. The instance now maps vss to node 0.
- **Time step collapse in mixed runs.** A behavioural slicer compared its inputs with a hard condition, which chattered while the summer output sat exactly at the threshold with the clocks at rest, and the run stalled at its first nanosecond. The stand-in now uses a steep tanh.
- **Pad mean over 10 mV.** With 176 compared bits the PRBS7 window is unbalanced by a few bits, which left 11 mV at the pads although the coupling capacitors were balanced. The compared window is now 162 bits starting at bit 16, which holds exactly 81 ones, and the bench checks that balance.
- **Slow settling after the quiet start.** A single isolated pulse measured against the level before it carried the slow skin-effect settling from the quiet start of the driver, which showed as a constant -4 mV on every late cursor. The pulse response is now the difference of two runs, with and without the pulse.
- **Lane run too slow for its time-out.** The first whole transistor lane (about 1,500 devices, 2 ps and then 5 ps maximum step, 334 UI) had not finished after 30 minutes at tt. The sky130 BSIM4 models cost about 12 ms of CPU for each Newton iteration of the lane, and the netlist expansion alone takes about 90 s. We cut the run to 230 UI (16 settling bits, a balanced 162-bit window, a 26-bit tail), let the error control pick the steps under a 10 ps maximum, use KLU for the lane run, simulate the pulse response on the front end alone (the flops, muxes and divider only hold static levels with the clocks at rest), and merged the three slicer block runs into one. The bench's time-out is 90 minutes.
- **Trip points out of their ramps at ss and ff.** The first threshold run ramped +-30 mV around the DAC outputs at codes +-100. At ff the threshold pair sits far from the main pair's common mode (the summer output is at 1.52 V there) and the trips moved out of the ramp. A second, finer ramp that started just under the first trip then failed at ss and, with the later slicer, at tt: these slicers trip up to about 15 mV later after a long run of large overdrive than after small steps. The threshold run is now a single ramp from a fifth to 1.6 times the DAC output in steps of about 8 mV, approached from below.
- **False operating point at ff.** With signoff's start-up file (ngbehavior=hsa) dynamic gmin stepping fails on the front end at ff, and true gmin stepping settles on a false point. Rerunning the ff pulse deck without the fix gave vbn 9 mV, both summer outputs at 0.16 V and 0.45 A from vdd. Nodesets from the DC tap run did not cure it. Every deck now uses source stepping (`gminsteps=0`), which finds vbn 0.935 V, summer outputs 1.519 V and 6.7 mA, and checks its operating point against the windows above. The false point fails that check on all four values.
- **Source stepping fails on the whole lane.** On the lane deck (front end, clock buffers, history, capture and divider) source stepping fails at tt and ff, with and without KLU, with nodesets on the analog nodes, with every node set from the tt solution, with 100 fixed source steps and with a 1 Tohm shunt on every node. ngspice then falls back on a pseudo-transient of 10 us, which leaves the 100 nF coupling capacitors nearly uncharged: the tt lane started with the pads at 0.09 V, the CTLE outputs at the rail and 3.7 mA from vdd, and the first runs with source stepping alone stopped on the check after the whole transient. At tt gmin stepping finds the real point of the lane (pads 1.102 V, vbn 0.966 V, summers 1.37 V, 9.3 mA), while at ff it lands on a false one (vbn 9 to 30 mV, 0.36 to 1.6 A), with or without nodesets. The lane then tried both methods in short op runs and ran its transient with the first that passed the check, which was gmin stepping at tt and ss. Holding the pads with `.ic` made the pseudo-transient fail on a singular channel line instead, and a pseudo-transient set to 20 ms in 100 us steps still left the pads at 0.08 V. At ff the bench stopped with both false points listed, until the start from a power-up below.
- **Start of the whole lane at ff.** We tried five starts on a reduced ff deck, the whole lane with its ff codes and 24 bits (runs in /work/runs/oppoint, schematics):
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
