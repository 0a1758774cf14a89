# Slicer

The slicer is a StrongARM latch with two input pairs on one clocked tail, followed by inverters and an output latch. The main pair (M1, M2) takes inp and inn, and the threshold pair (M3, M4) takes thn on the inp side and thp on the inn side. Both pairs are the same device (nfet_01v8, W 2.5, L 0.15, m 4), so the latch compares (inp - inn) with (thp - thn). clk high evaluates and clk low precharges. q = 1 when (inp - inn) > (thp - thn), and the output latch holds q and qb through the precharge.

- The latch NMOS (M6, M7) are nfet_01v8_lvt. The standard device is close to threshold at the 0.8 V where both outputs dip at ss, and regeneration there was slow.
- All four internal nodes are precharged while clk is low: outp and outn by M10 and M11, the pair drains xa and xb by M30 and M31. M12 and M13 equalize xa with xb and outp with outn.
- Each StrongARM output drives one inverter (M14 to M17) with a high-Vt PMOS, whose switching point is low enough that the common-mode dip of both outputs does not fire it. The inverter loads its StrongARM output in the same way after every decision, which an SR latch on the outputs did not (see the design notes).
- The output latch sets q through M22 (gated by the inverted sn) and clears it through M23 (gated by sp), and qb the other way round. A minimum-size cross-coupled keeper (M26 to M29) holds the state while both inverters are low during the precharge.
- cw_outp and cw_outn (1 fF each) stand for about 15 um of met1 from the latch to the inverters.

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | summer output, common mode 1.2 to 1.5 V |
| thp, thn | in | thdac output, at the summer output common mode |
| clk | in | 0/vdd, high evaluates |
| q, qb | out | decision, q = 1 when (inp - inn) > (thp - thn) |
| vdd, vss | supply | |

## Results

All figures are from schematics, in the run folders named below. Every bench clocks the slicer through the lane's clkbuf from a 50 ohm source with 50 ps edges at 800 MHz, loads q with a mux_latch input and a dff, and loads the clock buffer with the two other slicers of a half, a mux_latch, a dff and 93 fF for the clock pins of the other ten flops on that phase (9.3 fF each, from their charge per edge at tt).

| Figure | tt | ss | ff |
|---|---|---|---|
| Threshold memory (mV), thmem, development runs | 2.03 | 0.16 | 1.09 |
| Threshold memory (mV), thmem in the fresh-clone CI runs on the previous summer (the last on 369485f), and again in the crossed-corner runs | 1.41 | 1.09 | 0.16 |
| Threshold memory (mV), thmem in the fresh-clone CI runs on 01b4f7b and 1847d45 | 1.6 | 0.8 | 1.4 |
| Trip after +150 / -150 mV runs, code 4 (mV) | 10.86 / 12.89 | 11.33 / 11.48 | 9.45 / 8.36 |
| Offset after trim, worst of the samples (mV), slicer bench | 4.34 (4 samples) | 7.61 (4 samples) | 5.28 (4 samples) |
| Offset after trim, worst of 20 samples (mV), slicer bench in the fresh-clone CI runs on the previous summer (the last on 369485f) | 8.04 | 8.35 | 5.91 |
| Offset after trim, worst of 20 samples (mV), slicer bench with the nodeset start in the fresh-clone CI run on 1847d45 | 8.6 | 8.4 | 10.3 (19 of 20) |
| Offset after trim, worst of 20 samples (mV), slicer bench with eleven-level ramps (Finer ramps) | 5.66 | 5.51 | 9.60 |
| Decision time, 5 mV, q rising / falling (ps) | 181 / 161 | 253 / 219 | 150 / 149 |
| Sampling instant after the bench clock (ps), lane fixture | 113.5 | 147.3 | 88.1 |
| Threshold LSB at the slicer input (mV), lane fixture | 1.700 | 1.663 | 1.506 |
| Offset without mismatch (mV), lane fixture | 3.96 | 0.00 | 0.00 |

Runs: thmem-final2-CORNER (memory, development runs whose ss and ff figures differ from every later run of the committed bench; the run folders were not kept), out-slicer-final-CORNER (offset, signoff sim with 4 fixed-seed mismatch samples, about 1 minute per sample on one core at tt), dec-final2-CORNER (decision time, thdac at code 0, +-5 mV from 50 ohm), lanecheck/CORNER (lane fixture). The locked row's 20 samples at each corner were run in each fresh-clone CI run (`signoff run signoff/gumtap.toml`). The runs on the previous summer met the row at every corner. In the run on 1847d45 tt and ss meet it, and ff sample 16 printed no figure, so the ff row stays open on that sample (Failures met).

The residual offsets after trim are all negative (the trip sits below the null) and are larger at ss. At ss the worst sample comes from one slicer after the run at +150 mV (-7.6 mV, against -1.4 mV for the other two), while the memory bench gives much less. The difference between the trim (cal_en high) and the traffic that follows (cal_en low, a different CTLE output state feeding the summer) has not been separated from memory yet.

- Threshold memory is the trip after 24 cycles of +150 mV less the trip after 24 cycles of -150 mV, each found to one cell of 0.16 mV on a +-40 mV window on the first decision after the run (benches/thmem.sp, nine halvings after +150 mV and a search outward from that cell after -150 mV, see Shorter runs). The inputs come from 550 ohm and 30 fF around the common mode of a summer in the same run, the slicer's thdac is at code 4, and the two other slicers of the half share the inputs at codes +53 and -54. The figure is printed as a magnitude (memory_mv), with the two trips beside it (trip_up_mv, trip_down_mv).
- Offset after trim is the worst of the three slicers of a half and of the two histories, per mismatch sample (benches/slicer.sp, see below).
- Decision time is from the 50% point of the slicer's clock to q crossing vdd/2, with +-5 mV alternating from 50 ohm, so q changes on every decision.
- Sampling delay and threshold LSB come from the lane bench's own slicer fixture (slicer_blocks, 200 ohm input sources, trips at codes +-100), run on its own with these cells.

### Offset bench

benches/slicer.sp puts the slicers behind the real front end: pads, rx_term, the CTLE at code 7 and one summer with its taps at zero, loaded by its three slicers with their thdacs. A driver (800 mVppd into 100 ohm, 100 ps edges, AC coupled) sends PRBS7 while cal_en is high, so the trim must hold with traffic at the pads. In one transient with stop and resume, the three threshold codes go through the logic's search at once: a binary search of code + 256 from the top bit, one decision per step on the second clock edge after each code change. The logic takes the majority of 64 decisions, which a noiseless run does not need, and one decision per step keeps a sample near one minute. The null is the summer output at the sampling instants of the trim.

After the trim, cal_en falls and the driver gives runs of -150 and +150 mV at the slicer input (6 cycles each), which also give the gain from the driver to the summer output. A DC source in series with the driver then centres two ramps on the null: a falling ramp after a run at +150 mV and a rising ramp after a run at -150 mV, each of eleven levels 0.2*ramp apart, which span about +-12.6 mV at the summer output at ff (Ramp span on the extracted summer). The trip of each slicer is the mean of the summer outputs on either side of its first change of decision, and offset_mv is the largest |trip - null| over the three slicers and both ramps. The gap between those two outputs is printed with each trip (bracket_S_H_mv), and the trip is known to half of it. The runs of sres/out-CORNER-1 below also read every other level on its own as a ramp of 5 mV steps (the coarse trips of the table). That reading repeated the six-level bench inside the new one, and the bench no longer prints it. A ramp without a change of decision prints no offset_mv, so the row fails.

### Finer ramps

The ramps had six levels about 5 mV apart at the summer output, so each trip was known only to about 2.5 mV, and the first gap of a ramp reached 8 mV in some samples because the summer output on the first level still carries part of the run. That was too coarse to judge the 12 mV row where the worst slicer sits near 10 mV. The ramps now have eleven levels 0.2*ramp apart over the same span, with the same trim, runs and histories, and the first edge after each run is still skipped. This adds 12.5 ns to a 64.1 ns transient. We kept one ramp per history instead of a second run and a fine ramp around the coarse trips, because the two extra runs alone would have added 15 ns before any fine level.

Both benches ran through `signoff sim` with all 20 samples on the schematic, the six-level bench in run folders sres/base-tt, sres/base-ss and sres/base-ff and the eleven-level bench in sres/out-tt-1, sres/out-ss-1 and sres/out-ff-1. Every sample trimmed to the same codes and null in both. The six-level ff figures repeat those of hsfix/slicer-ff exactly.

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst offset, six levels (mV) | 8.42 (sample 20) | 7.94 (sample 18) | 10.53 (sample 1) |
| Worst offset, eleven levels (mV) | 5.66 (sample 12) | 5.51 (sample 2) | 9.60 (sample 3) |
| Worst coarse trip on the eleven-level ramps (mV) | 6.90 (sample 4) | 4.35 (sample 12) | 9.93 (sample 1) |
| Gap around a trip, median / largest (mV) | 2.67 / 3.95 | 3.14 / 4.66 | 2.29 / 3.10 |
| Trips whose six- and eleven-level gaps do not overlap (of 120) | 7 | 6 | 24 |
| Trips with more than one change of decision, eleven levels (of 120) | 0 | 0 | 16 |

Every corner meets the 12 mV row with the finer ramps. Where a slicer changes its decision the gap is often wider than the 2.5 mV step, since the summer output at the sampling instant moves with the slicers' decisions, so a trip is known to about 1.3 mV at tt, 1.6 mV at ss and 1.2 mV at ff (half the median gap).

Both benches also ran at ss_cold, through a private configuration that adds that crossing as in the crossed-corner notes (run folders sres/base-ss_cold and sres/out-ss_cold-1, side by side, schematic). The worst offset fell from 8.96 mV (sample 1) to 7.64 mV (sample 12), every sample gave a figure, 9 of the 120 trips fell outside their six-level gaps and one trip changed decision twice. The median gap was 2.84 mV and the largest 5.34 mV, because the ramps span more of the summer output at ss_cold (+14.5 to -18.7 mV in sample 12).

The eleven-level deck does 19.7% more work than the six-level one in tt sample 1 (8,625 against 7,205 accepted timepoints and 29,931 against 25,028 Newton iterations, run folders sres/trials/ru-tt1-base and ru-tt1-new). The machine carried other jobs (load 10 to 14 on 8 cores), and the CPU time of identical phases differed by up to 15% between two runs side by side, so the CPU figures below are rough. In four pairs of tt samples run side by side the eleven-level deck took 18% to 36% more CPU (24% in all, run folders sres/trials/pair-ttN-base and pair-ttN-new). Through `signoff sim` the CPU of samples 2 to 20 was 904 s against 1,034 s at tt, the two ss_cold runs side by side took 1,276 s and 1,508 s (18% more), and at ss and ff the six-level runs, which ran under the heavier load, took more CPU than the eleven-level ones (1,401 against 1,334 s and 1,422 against 1,094 s for all 20 samples).

The old worst trips sat in wide gaps (8.1, 5.9 and 4.4 mV at tt, ss and ff), and on eleven levels each of them changed within 1 mV above its old gap. Most of the fall therefore comes from reading those trips more closely: tt sample 20 (x after the -150 mV run) went from -8.42 to -2.63 mV, ss sample 18 (b after +150 mV) from -7.94 to -3.23 mV and ff sample 1 (b after +150 mV) from -10.53 to -6.30 mV. The new worst trips overlap their old gaps.

Other trips moved further. At ff 24 of the 120 trips fell outside the gap of the six-level ramp, by up to 9 mV (sample 16, slicer x after the +150 mV run, from -6.4 mV between -8.5 and -4.3 mV on six levels to +2.7 mV between 1.5 and 3.9 mV on eleven), and 16 trips changed decision more than once along the ramp. To see why, we held the falling ramp of ff sample 16 at one level for all eleven edges (run folders sres/trials/flat-ff16-LEVEL, five levels). Slicer x decided 1 on every edge at +4.3 and +2.1 mV and 0 on every edge at -4.4 mV, but changed irregularly at 0.0 mV (6 ones in 11) and -2.2 mV (3 ones in 11), while the summer output at the sampling instants stayed within 0.8 mV. Slicers a and b did the same over a band that reaches below -4.4 mV. Near its trip a slicer's decision therefore depends on the decisions before it, through the shared summer output and the thresholds, and not on the summer output alone. A ramp reads the first change inside that band, so at ff its figure moves with the ramp's levels by up to the band's width, and a finer ramp cannot read a trip more closely than that. No trip changed decision twice at tt or ss, and the band was not measured there.

### Ramp span on the extracted summer

With the extracted summer and its 4.5 um load fingers in front, the first fresh-clone CI run (on 2ab6c63, six-level ramps) printed no offset for ff sample 3: slicer x never changed its decision on the rising ramp after the -150 mV run. The shorter loads lower the summer's gain, and the driver's steps reach the summer output with a gain near 0.63 at ff, so the ramp of 15 mV at the driver spanned only about +-9.5 mV around the null there. Holding the same sample on ramps of twice the span (run folder s3/out, bench copies with each decision printed) put that trip between -28.2 and -24.6 mV, 6.6 to 10.2 mV under the null of -18.0 mV, just outside the narrow ramp. A trip inside the row's limit must lie inside the ramp, so ramp is now 20 mV at the driver, which spans about +-12.6 mV at the summer output at ff and more at tt and ss, where the gain is higher. Each step is then about 2.5 mV at ff, as before. The ramp is still fixed at the driver, so another change of the summer's gain moves its span again. Setting the ramp from the gain that the two runs measure, as the centring already does, would hold the span at the summer output, but it is not built. With this ramp, ff samples 1 to 14 gave 2.10 to 10.75 mV, sample 3 being the worst (run folder rload/slicer20-ff, stopped after sample 14 to leave the machine to CI). In the fresh-clone CI run on fa0323e every sample gave a figure, with the worst at 6.67 mV (tt, sample 3), 6.16 mV (ss, sample 15) and 10.75 mV (ff, sample 3), on the extracted summer.

### Operating-point check on the replica loop

The bench's windows on the bias line, the summer output common mode (1.10 to 1.65 V), the pads and the supply current (6 to 20 mA) let a railed replica loop through. With the error amplifier's mirror and MP planted back at their first sizes (summer notes, Failures met) in a copy of the nominal tt deck, rep sat 210 mV above vref and vtail at 0.784 V, while the output common mode (1.594 V) and the supply current (7.20 mA) stayed inside those windows (run folder opcheck/railed-tt, extracted summer). At ff the same plant put the common mode at 1.721 V, which the old window did catch (opcheck/railed-ff).

The check now lives in benches/slicer_op.inc, which the bench includes right after its operating point and tests/test_slicer_opcheck.py runs on a small deck with forced node voltages. It also reads the summer's rep, vref, vtail and pg. These nets are labelled in the summer's top cell and keep their names in the extracted netlist, unlike the divider and replica-load taps. Every figure starts outside its window, so a node that the netlist lacks fails the check. The deck knows its corner only by its supply (1.8, 1.71 and 1.89 V), and any other supply fails it.

| Figure | Window | tt | ss | ff |
|---|---|---|---|---|
| op_loop_mv, rep less vref (mV) | -30 to 30 | -11.37 to 11.33 | -12.09 to 10.12 | -10.61 to 12.51 |
| op_tail_v, the main tails' gate (V) | 0.84 to 0.90 (tt), 0.81 to 0.87 (ss), 0.86 to 0.91 (ff) | 0.862 to 0.875 | 0.834 to 0.847 | 0.882 to 0.894 |
| op_pg_v, printed only (V) | | 0.760 to 0.777 | 0.834 to 0.852 | 0.748 to 0.765 |

The ranges are those of the 20 mismatch samples at each corner, from a copy of the bench that stopped after the check (run folder opcheck/probe-op, extracted summer). Each tail window is that range widened by at least 15 mV and rounded outward to 10 mV. The error amplifier's offset spreads rep by 6.5 mV rms over the samples, and 10 of the 60 samples lie more than 10 mV from vref, so the loop window is 30 mV, about 4.5 sigma, against the 0.2 V of a railed loop. Without mismatch the loop sits 3.4, 2.3 and 4.4 mV above vref at tt, ss and ff (opcheck/probe-op-nom), and the schematic summer gives the same loop figures within 0.2 mV and vtail within 2 mV (opcheck/probe-op-sch).

The whole bench at ff with the new check (run folder opcheck/slicer-ff, `signoff sim`, extracted summer) gave a figure in all 20 samples, worst 10.75 mV (sample 3), the same as the fresh-clone CI run on fa0323e. tt and ss were run only up to the check (opcheck/probe-op), not whole.

The lane and model benches check their own operating points with windows of the same kind (lane notes), and they do not read the replica loop yet.

### Power-up against the nodeset start at ff

Every corner starts from the nodesets of the tt point (pg at 0.79 V, where the loop settles near 0.76 V at ff). We compared that start once with a power-up from 0 V at ff, without mismatch, on the extracted summer. The nodeset start is the bench itself (run folder opcheck/nom-ff, `signoff sim`). The power-up is a copy of that run's deck, converted by a script in the run folder: vdd, iref and cal_en ramp from 0 over 2 ns, the nodesets are gone, the transient starts with `uic`, the coupling caps start at the pads' common mode (1.157 V), and the whole stimulus is delayed by 400 ns (opcheck/powerup-ff, repeated in opcheck/powerup-ff2 to read the latch outputs).

| At the first clock edge | Nodeset start (t = 0) | Power-up (400 ns) |
|---|---|---|
| rep, vref (V) | 1.4744, 1.4700 | 1.4743, 1.4700 |
| rep less vref (mV) | 4.44 | 4.34 |
| pg (V) | 0.7578 | 0.7578 |
| vtail (V) | 0.8862 | 0.8862 |
| summer output common mode (V) | 1.4202 | 1.4201 |
| vbn, pads (V) | 0.9348, 1.1570 | 0.9349, 1.1569 |
| supply current (mA) | 9.13 | 9.21 |
| qa, qb, qx | high, low, high | high, high, high |
| trim codes a, b, x | -2, -2, 0 | 0, -1, -1 |
| offset_mv | 3.13 | 3.32 |

The power-up settles by 200 ns (vtail 0.8864 V, rep 1.4747 V) and lands on the analog point of the nodeset start within 0.2 mV on every node above. The 0.08 mA of supply current was not traced. The trim codes differ by up to two codes and the offset by 0.19 mV. The latches start in other states (qb high after the power-up, low from the nodesets), and the trim's first decisions depend on those states, as in ff sample 16 (Failures met). The mismatch samples and the tt and ss corners were not powered up.

### Attempt against the kickback on the summer output (not kept)

In the lane the three slicers of a half share the summer output, about 550 ohm per side. When the tail switches on, each pair draws gate charge in proportion to the input it sees, and the shared node drops by a fixed fraction of the signal for a few tens of picoseconds while a slicer near its threshold is still integrating. Once the pair drains part, each input also kicks through its own gate-drain charge. With the committed slicer the summer output falls by 15% of its level within 25 ps of the slicer clock edge, so the error slicer, read at that edge, tripped far above code x LSB. The attempt halved both pairs (M1 to M4 at m 2) and neutralised their gate-drain charge with four dummies (nfet_01v8 W 2.5 m 1, drain and source tied, each input and threshold line on the opposite pair drain). The dip fell to 6% at 25 ps and 9% at its largest (fixture/kickshape.py on the fine ramps of tt-base-zero and tt-bothsmall-zero).

The error slicer line is model/blocks.py error_slicer_line: two rx_half copies behind the summer, A and B at codes +4 and -4, the error slicer at code 60 in one copy and 140 in the other, trips read as the summer output at the slicer clock edge. The fixture in the run folder repeats it with the cycle before every test at +300 mV instead of -300 mV, which gives the trip after a one. The fine ramps step 2.3 mV (code 60) and 5.2 mV (code 140) at tt.

| Figure | committed slicer, tt | tt | ss | ff |
|---|---|---|---|---|
| Error slicer LSB behind the summer (mV) | 3.191 | 1.948 | 2.110 | 1.654 |
| Error slicer offset behind the summer (mV) | -24.1 | -2.7 | 0.6 | -5.5 |
| Data slicer LSB, slicer blocks (mV) | 1.740 | 1.581 | 1.709 | 1.362 |
| Error slicer LSB over data slicer LSB | 1.83 | 1.23 | 1.23 | 1.21 |
| Trips at codes 60 / 140 after a zero (mV) | 167.4 / 422.7 | 114.2 / 270.0 | 127.1 / 295.9 | 93.7 / 226.0 |
| Trips at codes 60 / 140 after a one (mV) | 165.0 / 422.8 | 114.1 / 275.3 | 127.1 / 296.0 | not run |
| Threshold memory, thmem (mV) | 1.41 | 0.31 | 0.00 | 0.00 |
| Offset after trim, worst of 20 samples (mV), slicer bench | 8.04 | 4.27 | | |
| Decision time, +-5 mV, q rising / falling, mean (ps) | 183.6 / 163.1 | 192.9 / 174.4 | 263.0 / 238.8 | 158.5 / 147.6 |
| Resolving time, largest of the memory fixture (ps) | 194.7 | 197.8 | 273.8 | 162.0 |
| Sampling delay, slicer blocks (ps) | 113.5 | 113.5 | 147.3 | |

Run folders (under neutral/): fixture/tt-base-zero and tt-base-one (first cut), fixture/tt-bothsmall-zero, tt-bothsmall-one, ss-bothsmall-zero, ss-bothsmall-one and ff-bothsmall-zero (error slicer line), fixture/CORNER-bothsmall-blocks and ff-base-blocks (slicer blocks), fixture/CORNER-base-mem and CORNER-bothsmall-mem (blocks.slicer_memory, whose resolving time is the largest clock-to-q of the +-5 mV slicer), out-thmem-CORNER and out-slicer-tt (signoff sim). The first-cut LSB of the data slicers is from the model runs of the lane (kick/out-tt2). The decision times here come from the memory fixture (200 ohm sources), not from the 50 ohm runs of the table above, so only the columns of this table compare. At ss the first cut gave 245.8 / 220.7 ps (resolving time 260.1 ps) in the same fixture, so the attempted slicer is 7% and 8% slower there, 5% and 7% at tt, and 4% and 6% at ff (first cut 151.9 / 139.8 ps).

The flat levels of the fixture show no history in either cut: the trip after a one is within one ramp step of the trip after a zero. In the lane the previous bit still moves the trip by about as much as before (see below), so that shift most likely comes from the input's own movement after the clock edge rather than from the kickback. The two were not separated. The fixture does not show the effect, so it is not proposed as a bench.

The lane ran at tt on the attempted slicer (run out-lane-tt1, `signoff sim signoff/gumtap.toml lane --corner tt`):

| Figure | whole run before (lane notes, Results) | attempted slicer |
|---|---|---|
| Error slicer LSB behind the summer, model (mV) | 3.158 (run kick/out-tt2) | 1.984 |
| Data slicer LSB, model (mV) | 1.740 | 1.581 |
| bus_order_errors (of 162) | 9 | 4 |
| prbs_errors | 0 | 0 |
| eye_height_mv | 440.2 | 437.4 |
| model_eye_error_pct | 4.02 | 4.09 |
| energy_pj_per_bit | 18.37 | 18.23 |

The error slicers train to codes 136 and 143 (92 and 96 in run kick/out-tt2). Read from the lane waves (run analysis/prev-tt1.txt), a one after a zero reads 1 from about 19 mV below its level, and a one after a one from about 3 mV above it, with a 0 up to 9 mV above. The 4 disagreements are all in the even half.

The kickback on the shared summer output is mostly the pairs' gate charge at turn-on. It follows the input, so it acts as a loss of gain that the error slicer, near its threshold, meets in full, and the neutralisation dummies alone do little against it. Halving the pairs halves that charge. Their mismatch offset before trim grows by about 1.4 times (half the area), which the thdac's range of at least +-447 mV at the slicer input covers, and the decision time grows by about 6% because the pairs carry less current. A quarter of the first cut's pairs was not tried, because the decision time already grows by up to 8% at ss with half. The attempts, all at tt with the error slicer line of the model (runs under fixture/, first cut 3.191 mV and -24.1 mV):

| Attempt | Error slicer LSB (mV) | Offset (mV) |
|---|---|---|
| Dummies on both pairs, pairs at m 4 | 2.960 | -26.6 |
| Dummies on the main pair only, pairs at m 4 | no trip | |
| Pairs at m 2, no dummies | 2.074 | -10.4 |
| Pairs at m 2, dummies on the main pair only | 1.976 | -6.8 |
| Pairs at m 2, dummies on both pairs (taken to the whole run) | 1.948 | -2.7 |

With dummies on the main pair alone and the pairs at m 4, the fine ramp at code 60 read 0, 1 and then 0 again before the trip, so it gave no figure. The dummies on the threshold pair keep the two pairs alike, and they bring the line's offset closer to zero.

#### With a 28-finger thdac

With the halved pairs the data slicers' LSB at ff fell to 1.362 mV, under the 1.5 mV floor of the plan, so the thdac's mirror was raised from 22 to 28 fingers to bring the data slicers' LSB back inside 1.5 to 2.5 mV (see the thdac note). The same fixtures and benches then gave the following (runs under thdac/: fixture/CORNER-blocks, fixture/CORNER-zero, out-thmem-CORNER, out-slicer-tt).

| Figure | tt | ss | ff |
|---|---|---|---|
| Data slicer LSB, slicer blocks (mV) | 2.038 | 2.164 | 1.753 |
| Sampling delay, slicer blocks (ps) | 113.5 | 138.8 | 88.1 |
| Error slicer LSB behind the summer (mV) | 2.623 | 2.816 | 2.147 |
| Error slicer offset behind the summer (mV) | -12.2 | -7.7 | -9.5 |
| Error slicer LSB over data slicer LSB | 1.29 | 1.30 | 1.22 |
| Trips at codes 60 / 140 after a zero (mV) | 145.2 / 355.0 | 161.2 / 386.5 | 119.3 / 291.1 |
| Threshold memory, thmem (mV) | 0.94 | 0.16 | 0.16 |
| Offset after trim, worst of 20 samples (mV), slicer bench | 7.99 | | |

- The error slicer's trip grows faster than its code at large thresholds. The trip over code x DAC LSB rises from code 60 to code 140 by 1.27 to 1.33 at tt, 1.21 to 1.24 at ss and 1.23 to 1.28 at ff, against 1.27 to 1.29 at tt with 22 fingers, so the line through the two trips is steeper and its offset more negative. The larger step puts code 140 at 266 mV of thp - thn instead of 209 mV, further into that curvature. On this line the error slicers' level in the lane at tt (about 270 mV) falls near code 108 instead of 140. The lane was not run with this thdac.
- The sampling delay at ss is one step of the fixture's clock scan (8.5 ps) below the run with 22 fingers.
- 19 of the 20 offset samples lie between 2.9 and 4.1 mV. The worst (sample 7, slicer B) trips at -3.1 mV after the +150 mV run and at -8.0 mV after the -150 mV run, and its trim landed at code 5 where 22 fingers gave code 8 (6 expected from the ratio of the steps). This was not separated into trim and memory. The row's limit (12 mV) is met.

#### Whole run and why it was not kept

A whole `signoff run signoff/gumtap.toml` on the attempt with the 28-finger thdac (run folder whole/newslicer, schematic; its logic bench did not run because the logic's parameter set was being rewritten at the time) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| train_state, slide_position, echo_cursor (lane) | LOCKED, 5, 5 | LOCKED, 4, 5 | FAIL (ambiguous search), 3, 5 |
| prbs_errors (prbs_bits) | 0 (162) | 0 (162) | 0 (162) |
| eye_height_mv, model_eye_error_pct | 439.4, 3.73 | 500.8, 6.18 | 328.4, 3.97 |
| bus_order_errors | 11 | 9 | 5 |
| error-slicer and data-slicer LSB in the lane's parameter set (mV) | 2.670, 2.038 | 2.841, 2.215 | 2.145, 1.796 |
| cursor_hits (model bench) | 5 | 3 | 4 |
| slicer offset after trim, worst of 20 (mV) | 7.99 | 8.81 | 5.82 |
| threshold memory (mV) | 0.94 | 0.16 | 0.16 |

The kickback fell, and so did the gap between the two LSBs, but no lane row that was missed became met. bus_order_errors stayed about where it was (9, 11 and 1 on the committed slicer), because a one after a zero still reads 1 about 19 mV below its level, most likely from the summer output's own slope after the clock edge. At ff the training at echo 5 now ended in an ambiguous search, so the lane ran on codes of a failed training, where the committed slicer locks with the tap on the echo. The committed slicer was therefore kept, and the kickback stays open (signoff/pending). The halved pairs, the dummies and the 28-finger thdac are in the project's history (the merges of the attempt and their revert).


### Second trial with the signed search

The halved, neutralised pairs and the 28-finger thdac were tried again once the sliding-tap search ranked the echo's signed curvature and held the winner to a floor (logic notes). The trial used the cells of the first attempt, unchanged (the merges of that attempt, before their revert). Their ports are those of the committed cells, so rx_half, the lane and the benches take them as they are. Every run used `signoff sim` with -j 1 on the schematics. The present cells' bench figures are those of the fresh-clone CI run on 369485f, on the previous summer (README of 73d4c70), and their parameter sets were made by the model bench's block simulations on the committed cells (params/params_CORNER.json).

| Figure | tt present | tt halved | ss present | ss halved | ff present | ff halved | Source |
|---|---|---|---|---|---|---|---|
| Data slicer LSB at the slicer input (mV) | 1.740 | 2.038 | 1.708 | 2.215 | 1.541 | 1.796 | model blocks |
| Error slicer LSB behind the summer (mV) | 3.161 | 2.670 | 2.919 | 2.841 | 2.604 | 2.145 | model blocks |
| Error slicer LSB over data slicer LSB | 1.82 | 1.31 | 1.71 | 1.28 | 1.69 | 1.19 | model blocks |
| Data slicer offset (mV) | -0.51 | 4.88 | 4.44 | 0.15 | 3.66 | -0.01 | model blocks |
| Error slicer offset behind the summer (mV) | -25.94 | -16.32 | -17.15 | -11.52 | -19.12 | -6.07 | model blocks |
| Memory, data / error slicer (mV) | -1.02 / -1.85 | 0.37 / 0.48 | 0.04 / 0.06 | 0.31 / 0.40 | 0.18 / 0.30 | -0.01 / -0.02 | model blocks |
| Resolving time (ps) | 191.1 | 200.0 | 253.2 | 273.9 | 152.2 | 158.8 | model blocks |
| Summer output noise at code 7 (mV rms) | 0.895 | 0.926 | 1.044 | 1.082 | 0.781 | 0.805 | model blocks |
| Threshold memory, thmem (mV) | 1.41 | 0.94 | 1.09 | 0.16 | 0.16 | 0.16 | thmem bench |
| Offset after trim, worst of 20 samples (mV) | 8.04 | 7.99 | 8.35 | 8.81 | 5.91 | 5.82 | slicer bench |

Runs: kick/out-model-CORNER (block simulations only, parameter sets kick/params_CORNER.json), out-thmem-CORNER and out-slicer-CORNER, all schematic. The sampling delay is unchanged (113.5, 147.3 and 88.1 ps). Every figure that the first attempt's whole run also gave (LSBs, memory and offset after trim) came out the same, so the cells reproduce. The worst offset samples are 7 at tt, 5 at ss and 14 at ff. The resolving time grows by 5%, 8% and 4%, which leaves 274 ps plus 129 ps of mux_latch at ss (403 ps) inside the 440 ps of the h1 loop.

The logic now carries h1 to the data slicers with H1_SCALE (reset value 28, that is 1.75, sized on the committed cells' ratio of 1.69 to 1.82). With the halved pairs the ratio is 1.19 to 1.31, so A and B would take 1.34 (tt) to 1.47 (ff) times h1. On the nominal channel the lane's h1 is -6.2 mV at tt and -0.2 mV at ff, so A and B sit at most about 2 mV (one data-slicer LSB) beyond it, but cells with halved pairs need a reset value near 20. The trainings below ran at the reset value.

We trained the real RTL on these parameter sets with the model bench's own code (PRBS31, seed 1, 300,000 UI, echo at 3 to 8 UI, the channel without echo, PRBS7 at 6 and 7 UI), at each set's bring-up code and at code 6 for ss. The block simulations were replaced by the stored parameter set, and the rest of model/model_bench.py ran as it is. The "committed RTL" rows ran before the signed search was merged. These are model figures with the real RTL.

| Corner, code, RTL | Placed cursor, echo at 3 to 8 UI, present / halved | cursor_hits | settle_ui | ambiguous_misses |
|---|---|---|---|---|
| ff, 7, committed RTL | 3, 4, 5, 6, 7, 7 / 3, 4, FAIL 3 (on 3), 6, 7, 7 | 5 / 4 | 81,920 / 300,000 | 1 / 1 |
| ff, 7, signed search | 3, 4, 5, 6, 7, 8 / 3, 4, 5, 6, 7, 8 | 6 / 6 | 81,920 / 82,432 | 0 / 0 |
| tt, 7, signed search | 3, 4, 5, 6, 7, 8 / 3, 4, 5, 6, 7, 8 | 6 / 6 | 81,920 / 81,920 | 0 / 0 |
| ss, 7, signed search | FAIL 4 (on 3), 4, 5, 6, FAIL 3 (on 3), 8 / FAIL 4 (on 3), 4, 5, 6, 3, 8 | 4 / 4 | 300,000 / 300,000 | 1 / 1 |
| ss, 6, signed search | 3, 4, 5, 6, 7, 8 / 3, 4, 5, 6, 7, 8 | 6 / 6 | 80,384 / 80,640 | 0 / 0 |

Runs: kick/train-present-rtl/{present,halved}-ff and kick/train-merged/{present,halved}-CORNER (code 6 in the folders ending -code6). At ss code 7 both cells miss in the same way, from the CTLE tail at 3 UI (-11.6 mV), and with the halved pairs the echo at 7 UI locks on cursor 3 instead of ending ambiguous. The ff training that ended ambiguous in the first attempt now places every echo.

The lane ran at ff, and then at tt, with the signed search (`signoff sim signoff/gumtap.toml lane --corner CORNER -j 1`, run folders kick/out-lane-CORNER, schematic). The present cells' column is the fresh-clone CI run, which had the committed RTL.

| Figure | tt present | tt halved | ff present | ff halved |
|---|---|---|---|---|
| train_state, train_ui | LOCKED, 105,296 | LOCKED, 105,296 | LOCKED, 105,296 | LOCKED, 105,296 |
| slide_position, echo_cursor | 5, 5 | 5, 5 | 5, 5 | 5, 5 |
| prbs_errors (prbs_bits) | 0 (162) | 0 (162) | 0 (162) | 0 (162) |
| eye_height_mv | 438.3 | 438.0 | 327.0 | 324.9 |
| model_eye_mv, model_eye_error_pct | 454.74, 3.74 | 455.82, 4.06 | 343.15, 4.94 | 341.03, 4.95 |
| bus_order_errors | 8 | 10 | 2 | 5 |
| energy_pj_per_bit | 18.35 | 18.36 | 19.67 | 19.64 |
| pad_mean_mv | -5.41 | -5.43 | -4.97 | -4.97 |
| edge_to_sampling_ps | 32.09 | 32.12 | 20.25 | 20.22 |
| op_supply_ma | 12.57 | 12.64 | 12.84 | 12.90 |

Every lane row that the present cells meet at tt and ff is met, and the ff training that placed the tap on cursor 3 in the first attempt now locks on the echo. bus_order_errors, already missed, rose from 8 to 10 at tt and from 2 to 5 at ff, where the first attempt also gave 5 at ff. The lane was not run at ss.

The short benches whose decks hold slicers also ran on the halved cells (run folders kick/out-slide_mux-CORNER and out-summer-CORNER, schematic). sliding_candidate_margin came out at 286.1, 252.7 and 353.0 ps at tt, ss and ff against 296, 238 and 358 ps in the CI run on 369485f, on the same previous summer, which lies within the 4 to 55 ps that this figure moves with the solver's steps. The CI runs on 01b4f7b and 1847d45 give 341, 228 and 410 ps on the present summer. sliding_retime_slack was 395.5, 317.5 and 450.9 ps. The summer's h2 settling with its three halved slicers took 303.1, 278.4 and 245.0 ps against 302, 287 and 245 ps on the committed cells, so the 400 ps row holds.

Every met row that these runs cover holds with the halved pairs: offset after trim, threshold memory, the lane rows at tt and ff, the slide_mux rows and the summer's h2 settling. The model bench's placements are the same as on the committed cells at every corner and code. These runs stand on the summer of the code they branched from, and the ss lane, the crossed corners and a whole `signoff run` were not repeated. A change of the summer (its output common mode or load) would need the block figures and the lane again.

The halved pairs were not taken into the committed cells. The summer was redrawn in the same change (summer notes), so every figure above stands on the previous summer, the lane at ss was not run with them, and H1_SCALE would need a reset value near 20 instead of 28. The committed slicer and thdac therefore stay, and the kickback stays open (signoff/pending) until the halved pairs are run on the present summer at every corner.

### Attempt: sampling switches in front of the error slicer (not kept)

This attempt was built, run and then taken out again, so the committed rx_half still has its error slicer on the shared summer output. The leaf (xschem/errhold.sch) and its bench changes are in the project's history, in the merge of the attempt and its revert. It is the third recorded attempt against the error slicer's history-dependent trip, after the halved, neutralised pairs and their second trial (above).

The error slicer of each half decided on a copy of the summer output held from the slicer clock edge (xschem/errhold.sch, instantiated in rx_half as xhx). Two PMOS switches (M1, M2) connect sump and sumn to the error slicer's inputs while clk is low and open as clk rises. A 1 kohm poly resistor in series with their gates delays the opening by about 20 ps, to land the hold on the clock edge. Two half-size dummies (M3, M4) on the held nodes, driven by clk inverted, take back the switches' clock feedthrough. Two inverters (M5 to M8) give the error slicer its own clock, kx, 60 to 90 ps after clk, so that it starts from a settled held copy, where neither the data slicers' kickback nor the summer output's slope after the edge can reach it. The data slicers and the mux_latch are unchanged and still clocked by clk.

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | summer output |
| clk | in | the half's slicer clock, low tracks |
| hp, hn | out | held copy, to the error slicer's inputs |
| clkd | out | the error slicer's clock |
| vdd, vss | supply | |

We measured the trip after a 0 and after a 1 in design probes: two rx_half copies behind the extracted summer, each with its own clock buffer, A at +4, B at -4 and the error slicer at code 100. Every tested UI follows one UI at the level of a 0 (-230 mV at the summer input) in one copy and of a 1 (+230 mV) in the other, and the step into the tested UI comes half a UI before the slicer clock edge through a 200 ps RC, so that a one after a zero is still rising at the edge as in the lane. The test levels step by 6 mV at the summer input, and the trip is the summer output at the clock edge midway between the last 0 and the first 1, known to about 3 mV. The shift is the trip after a 1 less the trip after a 0 (run folders under errpath/probe/runs, extracted summer, other leaves schematic).

| Trip after a 1 less after a 0 (mV) | tt | ss | ff |
|---|---|---|---|
| committed slicer on the summer output (base200-CORNER) | +8.0 | +13.1 | not run |
| sampling switches, ideal 1 kohm gate resistor (g1000-CORNER) | -0.3 | +1.8 | -4.6 |
| sampling switches as built, poly gate resistor (final-tt, final-ss, final2-ff) | -0.3 | +7.4 | -10.3 |

The probe gives a smaller shift than the lane (about 20 mV at tt and 50 mV at ss), because its inputs are plainer than the channel's. The poly gate resistor is 1,025, 1,187 and 881 ohm at tt, ss and ff, so at ff the hold comes earlier than with 1 kohm, and the ff shift is close to the 10 mV guard.

The lane bench ran once at ss on this circuit (`signoff sim signoff/gumtap.toml lane --corner ss -j 1`, run folder errpath/lane-ss, extracted summer, other leaves schematic). It trained to LOCKED with the sliding tap on the echo's cursor (5), and compared 162 PRBS7 bits without error.

| Lane at ss | CI run on 2ab6c63 | sampling switches |
|---|---|---|
| bus_order_errors | 2 | 0 |
| eye_height_mv | 371.4 | 359.4 |
| model_eye_mv, model_eye_error_pct | 388.5, 4.61 | 389.47, 8.38 |
| energy_pj_per_bit | 17.44 | 17.73 |
| pad_mean_mv | -5.9 | -5.857 |
| error-slicer LSB and offset behind the summer (mV) | 1.95 | 3.330, -45.30 |

The eye at the summer output is 12 mV lower, most likely from the switches' load, which the model's front end (bare slicers on the summer) does not carry, so the model eye error doubled. With the error slicers' LSB now 2.54 times the data slicers' (3.33 against 1.31 mV), the H1_SCALE default of 28 sixteenths carries only about 0.69 of h1 (22.09 mV here) to A and B. The lane was not run at tt or ff.

Other figures of the sizes as built:

- Trip at code 100 after a 0, referred to the summer output at the edge: 342 mV at tt and 304 mV at ss, against 235 and 197 mV on the committed slicer. The held copy is about 0.81 of the summer output at the edge, and the slicer's own kickback on the floating inputs takes more. The model's error-slicer line on this circuit gives an LSB of 3.874 mV and an offset of -60.3 mV at ss (probe/model-ss). At ff its search found no trip at code 60 below the top of its span (199 mV at the summer output), so the model's block simulations fail at ff on this circuit (probe/model-ff).
- Load on each summer output with the clock low, from AC at 1.5 GHz: 30.2, 31.3 and 29.2 fF at tt, ss and ff, against 7.25, 7.19 and 7.42 fF for the error slicer alone (probe/load). The switches' channel and junctions are most of it.
- h2 settling of the extracted summer with the third slicer behind the switches: 297.7, 392.4 and 236.6 ps at tt, ss and ff, against 245.7, 327.4 and 196.6 ps (`signoff run signoff/summer.toml`, run folder errpath/summer-signoff, SIGNOFF PASS). The row's 400 ps still holds at ss, with 7.6 ps to spare.
- Sliding candidate margin at ss: 50.3 ps, against 117.3 ps in the CI run on 2ab6c63, with sliding_retime_slack 317.5 ps (run folder errpath/slide-ss). The row holds, but the switches' load on the summer output costs 67 ps of it.
- Slicer offset after trim at ss, samples 1 and 2 only: 4.73 and 2.58 mV, with the bench's operating-point check passed (run folder errpath/slicer-ss2). The 20 samples and the other corners were not run.
- Clock to err at ss, the slowest decision of the probe: 354.5 ps. The capture flop on the other phase takes it 625 ps after the edge, and its setup at ss is 196 ps (digital notes), which leaves 74 ps.

Sizes:

- M1, M2 (W 8): the low side of the summer output, near 1.2 V with the signal, has only about 0.3 V of overdrive on a PMOS with its body at vdd. At 4 um the held copy lagged the summer output by about 30 ps.
- R1 (about 1 kohm): gated straight from clk, the 8 um switches held the summer output about 20 ps before the edge (shift -13.1 mV at tt, v4-tt), and 12 um switches did worse (-17.2 mV, v5-tt). 500 ohm left -6.7 mV (g500-tt).
- M3, M4 (W 4, half the switch): without them the feedthrough of the clock's rising edge lifted the held inputs by about 250 mV at tt, and the error slicer found no trip in the probe's range.
- M5 to M8 (8/4 and 16/8): the error slicer's clock pin is about 30 fF. With 1/0.5 and 4/2 inverters kx came 130 ps after clk.

The rx_half pin list was unchanged. The leaf was in every cell list of signoff/gumtap.toml, in the fixtures of signoff/summer.toml, and in the behavioural cells (a plain pass-through), and the slicer, summer and slide_mux benches put it in front of their third slicer.

We took it out because it fails three things that a landing needs, although it met the bus order at ss:

- The switches load each summer output with about 23 fF more than the error slicer alone, which leaves h2 settling 7.6 ps under its 400 ps row at ss and costs 67 ps of the sliding candidate margin.
- The error slicer's own kickback pulls the floating held copy down. In the model's block simulations at tt the held common mode fell to about 0.95 V (run folder h1scale/dbg), where the input pair of the four-input slicer carries little of the tail current against the threshold pair, so the trip line bends and the halves search of the model found no trip inside its span at code 140 (tt, ff) and a trip that was not monotonic at ss (run folders h1scale/tt, ss, ff, extracted summer).
- The probe still shows a 10.3 mV shift at ff, at the guard.

A next attempt needs a held copy whose common mode holds through the decision, for example a hold capacitance large enough for the slicer's gate charge behind a buffer that keeps it off the summer output, and a switch that tracks both sides alike (a PMOS with its body on its source, or a bootstrapped gate).

### Bench run time

The thmem and slicer benches already ran with KLU and bypass. Both figures hang on single decisions near a trip, so they follow the solver's small errors, and a longer step that saves time moves them. Both benches therefore keep their 10 ps step and now save only the nets they measure, which leaves every printed figure as it was. The trials ran at tt on copies of the decks of the fresh-clone CI run, on one thread under signoff's start-up file, two at a time on the loaded machine. The CPU time is the analysis time that ngspice reports (rusage). The unchanged thmem deck ran twice, beside the 25 ps trial (532 s) and beside the saved-nets trial (460 s).

| Deck at tt | Step | CPU (s) | Figures |
|---|---|---|---|
| thmem, as in CI | 10 ps | 532, 460 | trip_up_mv 11.02, trip_down_mv 12.42, memory_mv 1.41 |
| thmem, measured nets saved | 10 ps | 412 | as in CI |
| thmem, measured nets saved | 5 ps | 584 | trip_up_mv 11.02, trip_down_mv 11.33, memory_mv 0.31 |
| thmem, measured nets saved, reltol 1e-4 | 10 ps | 484 | trip_up_mv 9.77, trip_down_mv 9.14, memory_mv 0.63 |
| thmem, measured nets saved | 15 ps | 305 | trip_up_mv 10.70, trip_down_mv 10.39, memory_mv 0.31 |
| thmem, measured nets saved | 25 ps | 263 | trip_up_mv 9.92, trip_down_mv 12.42, memory_mv 2.50 |
| slicer sample 1, as in CI | 10 ps | 61 | trims -2, 3, -3, offset_mv 3.77 |
| slicer sample 1, measured nets saved | 10 ps | 56 | as in CI |
| slicer sample 1 | 20 ps | 40 | trims -1, 4, -3, offset_mv 3.11 |
| slicer sample 1 | 30 ps | 35 | trims -2, 4, -4, offset_mv 3.46 |
| slicer sample 1 | 50 ps | 31 | trims -5, 4, -5, offset_mv 3.50 |

Through signoff sim the committed decks print the figures of the CI run exactly, for thmem at tt and for slicer samples 1 to 3 at tt and ss (ss sample 3 is the worst of the 20 at ss).

In thmem the trips moved by up to 2 mV with the step and the tolerance. trip_up_mv less trip_down_mv was -0.31 mV at 5 ps, -1.41 mV at 10 ps, +0.31 mV at 15 ps, -2.50 mV at 25 ps and +0.63 mV at 10 ps with reltol 1e-4. The memory figure is therefore known to about 2 mV, not to the search's 0.16 mV, although every run stays inside the 3 mV row. The cause was not traced. In the slicer bench the trim's last bits are single decisions on a residue below one threshold LSB (1.7 mV at tt), and the ramps read each trip at levels 2.5 mV apart (5 mV at the time of these trials), so a small change in the summer output can move a trip to the next level.

Runs: decktime/trials/thmem-base, thmem-25p, thmem-base2, thmem-save, thmem-15p, thmem-5p, thmem-reltol, slicer-base2-tt1, slicer-save-tt1, slicer-20p-tt1, slicer-30p-tt1 and slicer-50p-tt1 (trials), decktime/out-thmem-tt1, out-slicer-tt1 and out-slicer-ss1 (signoff sim, schematic).

### Shorter runs

In the fresh-clone CI run on da1ef12 the slicer bench took 5,184 CPU seconds (60 samples of about 86 s) and thmem 1,198 s (about 400 s a corner), under eight jobs at a time. Both were looked at again for work that a run repeats.

thmem finds each trip with a fresh 31.4 ns transient per test level, so the 24 cycles before the test are simulated again for every level. The search after +150 mV still takes nine halvings. After -150 mV it now starts from the cell of the first trip, tests the cell edge above it, steps out by 1, 1, 2, 4 ... cells until the decision changes, and then halves. For a decision that rises with the test level, which the halving assumes as well, it ends in the same cell as nine halvings. A memory of one cell or less takes two or three runs, so a corner needs 11 or 12 transients instead of 18. The count is printed as search_runs. tests/test_thmem_search.py runs the bench's own search on an ideal comparator and checks both trips against nine halvings, for trips in one cell, one cell apart either way, far apart and outside the +-40 mV window.

Every figure came out as in the CI run, and the second search tested the same levels with the same decisions as the halving's last steps. The resolution is the search's cell of 0.16 mV.

| thmem (extracted summer, other leaves schematic) | tt | ss | ff |
|---|---|---|---|
| trip_up_mv / trip_down_mv, CI run on da1ef12 | 11.6406 / 11.7969 | 8.51562 / 8.67188 | 12.4219 / 12.2656 |
| memory_mv, CI run on da1ef12 | 0.1563 | 0.15626 | 0.1563 |
| trip_up_mv / trip_down_mv, new search | 11.6406 / 11.7969 | 8.51562 / 8.67188 | 12.4219 / 12.2656 |
| memory_mv, new search | 0.1563 | 0.15626 | 0.1563 |
| transients, before / after | 18 / 11 | 18 / 11 | 18 / 12 |
| accepted time points of all transients, before / after | 62,226 / 38,027 | 61,776 / 37,752 | 62,226 / 41,484 |
| CPU (s), CI run under load | 393 | 397 | 408 |
| CPU (s), old deck / new deck, one job on the loaded machine | 375 / 174 | 396 / 213 | 335 / 238 |

The CPU times are user time from /usr/bin/time around signoff sim. Identical runs on the shared machine scattered by up to 30% (182 and 238 s for the new deck at ff), so the accepted time points, 39% fewer at tt and ss and 33% fewer at ff, measure the saving better.

Runs: decks/thmem-final-tt, thmem-final-ss and thmem-final-ff (signoff sim on the new deck), decks/base-thmem-tt, base-thmem-ss and base-thmem-ff (signoff sim on the deck before the change), all with the extracted summer. The runs in decks/thmem-tt, thmem-ss and thmem-ff, on the search before its last fix for a first trip in the top cell, printed the same figures.

The slicer bench was not changed. A profile of tt sample 1 (65.5 s of CPU on the loaded machine, run folder decks/exp/slprof) put 25.5 s in the 23.7 ns of the trim, where PRBS7 drives the pads, 10.9 s in the 15 ns of the two runs after it and 29.1 s in the 37.9 ns of the two ramps and the run between them. The step is already the largest that keeps the trim codes (Bench run time). Two shorter sequences were tried on copies of the CI deck for single samples:

| Trial | CPU (s) | tt sample 1 | ff sample 3 | ff sample 16 |
|---|---|---|---|---|
| CI run on da1ef12 (trims a, b, x and offset_mv) | 53.7 (tt 1) | -3, -9, -7, 3.80 | -15, 6, 0, 10.75 | 0, -12, 3, 4.68 |
| each trim decision on the first clock edge after the code change, so the trim takes 9 periods instead of 18 | 40.6 (tt 1) | -3, -8, -8, 5.24 | -15, 6, 1, 10.82 | 0, -12, 3, 2.32 |
| the first -150 mV run after the trim cut from 6 to 3 cycles | 54.5 (ff 16) | | | 0, -12, 3, 3.03 |

Both moved a sample's figure by more than a trip's resolution of about 1.3 mV, so neither was kept. The one-edge trim then ran for all 20 ff samples. The trims of 18 samples changed, 12 samples moved by 1.3 mV or more (by up to 4.0 mV, sample 8 from 9.50 to 5.50 mV), and the worst sample stayed sample 3 at 10.82 mV against 10.75 mV. It saved about a quarter of the CPU time of a sample. In ff sample 16 the trims and the null stayed (3.59 and 3.63 mV against 3.59 mV), but slicer b's trip after the -150 mV run moved from 4.68 to 2.16 and 2.19 mV, one ramp level. This is the dependence on earlier decisions of the pending row slicer_bench_resolution. Any change before the last ramp moves the decisions there, so only the 0.5 ns after the last read (0.5% of the run) could go without moving a figure, and that was not worth a rerun of the 60 samples.

Runs: decks/exp/trial/s1-tt_sample_1, s1-ff_sample_1 to s1-ff_sample_20 and s3-ff_sample_16 (copies of the CI decks with the CI run's header and cells, extracted summer), decks/exp/base_tt1 (the CI deck of tt sample 1 on this machine).

## Design notes

- We first drew the wide devices with nf = 2 and nf = 4. The threshold came out 0.15 V high and one geometry stopped the simulator, so every device has nf = 1 and width is made with mult.
- Without the xa and xb precharge, and without equalizers, the first cut looked 75 ps faster on an alternating pattern but failed a pattern that repeats a small decision after a large one. It then kept the equalizers M12 and M13 but left xa and xb to charge to about 1 V through M6 and M7 in subthreshold. With 50 ohm behind the thresholds that left no measurable memory, but behind the 1.6 kohm thdac the trip after +150 mV runs sat 3.3 mV (tt) and 9.1 mV (ss) below the trip after -150 mV runs (runs thmem-fin-tt and thmem-fin-ss). The pair drains start each decision from where the last input left them, and their kick into a high-impedance threshold differs with it. M30 and M31 precharge xa and xb to vdd. In development runs of the memory bench (seven halvings, 0.6 mV resolution, fixed common mode, no summer in the deck) this took ss to 0.0 mV but left tt at 3.1 mV, and halving the thdac's loads to 0.8 kohm brought the final figures under the 3 mV of the plan. It also made the slicer faster at ss (257 ps instead of 284 ps for a rising q), because the latch starts from full headroom.
- With standard-Vt set devices in a NAND SR latch on the StrongARM outputs, the slicer favoured its last decision by 7.5 mV at tt. High-Vt set devices cut this, but with the summer's 550 ohm at the input and three slicers on it the trip still moved by 2.8 mV with the last decision alone (24 cycles of one sign with the last cycle of the other gave the trips of the other sign). An ideal buffer in front of the whole latch removed it (0.0 mV at 0.3 mV resolution), in front of the PMOS set devices alone left 0.6 mV. The gate charge of those W 4 devices depends on whether their drain (q or qb) is high or low, so the load on each StrongARM output depended on the held state. The inverters in front of the output latch fix this, because their outputs are low at the start of every evaluation.
- A NOR SR latch behind the inverters removed the hysteresis (0.3 mV) but q rose in 376 ps at ss, because q then rises through two series PMOS after qb has fallen. A ratioed latch (set NMOS against cross-coupled inverters) held q at 0 at ss. The present latch drives each output directly from its own decision path: q rose in 284 ps and fell in 208 ps at ss before the pair drains were precharged.
- Both pairs share one tail, so the pair with the higher common mode takes more of the current at the start of evaluation. The trip moves by about 4% of the threshold per 10 mV of common-mode difference between inp/inn and thp/thn, so the thdac common mode follows the summer's.
- The ratio of the trip to thp - thn depends on the source impedance on each side, because kickback on the pair that conducts more is larger. With a 1.6 kohm thdac it was 1.26 in the lane's fixture (trips at codes +-100), and with the 0.8 kohm thdac it is 1.14 at tt and 1.18 at ff. The DAC LSB was set for the 1.6 kohm ratio, which leaves the ff LSB at the slicer input just above the 1.5 mV floor (see the thdac note).
- Decision time at ss still misses the 200 ps budget of the plan (253 ps for a rising q, 219 ps falling, against 266 ps for the first cut). The h1 loop still fits: 253 ps plus 129 ps of mux_latch (a or b to q, rising at ss, in the mux runs of the digital notes, muxchar.py, schematic) is 382 ps against 440 ps. The 120 ps that this sum used before is the mux_latch budget, which the cell misses.

## Failures met

- **Error slicer trip far above its code behind the summer.** The three slicers of a half draw gate charge from the shared summer output as they start to evaluate, in proportion to the signal. The pairs (m 4) pull the node down by 15% within 25 ps of the clock edge, so the error slicer's LSB referred to the summer output at the edge is 1.8 times the data slicers' LSB from the slicer blocks. Halved, neutralised pairs cut it to 1.2 to 1.3 times, but the lane rows did not improve and the ff training ended ambiguous, so that attempt was not kept (see "Attempt against the kickback on the summer output"). A second trial with the signed search placed every echo at ff and held every met row that it ran, with the error slicers' LSB 1.19 to 1.31 times the data slicers' (see "Second trial with the signed search"). Open.
- **Error slicer's trip moved with the previous bit.** Read on the shared summer output, the error slicer keeps resolving after the clock edge, while a one after a zero is still rising and the data slicers' kickback pulls the node down. We tried sampling switches in front of it (Attempt: sampling switches in front of the error slicer). These failures were met on the way, each in the probe at tt unless stated:
  - Switches of 4 um gated by clk, without dummies and with slow inverters: the feedthrough lifted the held inputs by 250 mV, and at ss the decisions were not monotonic along the ramp (new1-ss). Fix: dummies and faster inverters.
  - Switches gated by clk held the summer output too early (above). Fix: the gate resistor.
  - A series resistor alone (1 and 2 kohm, no switches) between the summer output and the error slicer: the slicer's own kickback on the resistor raised its trip above 355 mV at code 100 (rc1000-tt, rc2000-tt). Not kept.
  - The threshold lines held by matching switches as well: the trip's gain came back (LSB 1.84 mV at ff, probe/model-sym4-ff), but the trip after a 0 stayed 11 to 21 mV above the trip after a 1 for 4, 6 and 8 um switches and gate resistors of 0.5 to 3.5 kohm (sym4-tt to sym8r1500-tt). After a 0 the held copy is about 0.80 of the summer output at the edge, after a 1 about 0.87, because the copy lags a rising input. Not kept.
  - The switches as built still left a 10.3 mV shift at ff in the probe, let the held common mode fall under the slicer's own kickback, and loaded each summer output with about 23 fF more than the error slicer did (h2 settling 392.4 ps at ss). Taken out again (Attempt: sampling switches in front of the error slicer). Open.
- **False operating point of the slicer bench at ff, on the replica-biased summer.** In the fresh-clone CI run (build/signoff/gumtap/spec/slicer of a fresh clone) ff samples 9, 13 and 19 printed no offset. Under the kit's ngbehavior=hsa, plain Newton from the all-zero start failed, dynamic gmin stepping failed, and true gmin stepping stopped on this point:

  | Node | False point (sample 9) | Real point (sample 13) |
  |---|---|---|
  | vbn | 9 mV | 0.933 V |
  | cp, cn | 0.12 V | 1.56 V |
  | sump, sumn | 0.16 V | 1.41 V |
  | xsum.vtail | 1.18 V | 0.863 V |
  | xsum.pg | 1.13 V | 0.779 V |
  | xsum.rep (vref 1.47 V) | 0.04 V | 1.469 V |
  | xsum.vcas | 1.60 V | 1.37 V |
  | supply current | 591 mA | 8.6 mA |

  That point does not solve the circuit. The 50 uA of iref flows into the bias diode at 9 mV, and no device carries the 591 mA that vdd delivers. The transient could not take its first step from it ("Too many iterations without convergence"), and the trim railed. With source stepping (`gminsteps=0`) sample 13 failed too, and ngspice then fell back to its own transient operating point, which starts every capacitor at 0 V and leaves the pads near 0 V behind the 100 nF caps. In operating-point runs of all 60 samples the same source stepping left the pads at 3 to 200 mV in 17 tt and 8 ss samples, with vbn and the summer in place, and the bench did not check the pads.

  We tried the start on the failing samples with operating-point runs only (run folder t under slicerop). Nodesets on the bias line and the summer's loop alone (vbn, iref, pads, CTLE and summer outputs, vtail, pg, rep, oa, ot, rx, vcas) did not help, nor did spice3 gmin stepping, 1000 Newton iterations or a rounded set of 111 nodes without the DAC cells' internal nodes (ff sample 19 still failed). The deck now sets a nodeset on every node of the circuit that no source drives (222 nodes), at the tt point of sample 1 rounded to 10 mV, with the latches in fixed states. From there plain Newton converges in all 60 samples at tt, ss and ff without any stepping, and it lands on the analog point of the CI run's converged samples (vbn, pads and summer outputs within 10 uV). Only the latch states differ, since the CI run's gmin stepping left several output latches at their metastable points near 0.85 V. The nodesets name inner nets of the schematics, so they must be mapped when a layout is extracted.

  Every run now prints its operating point at t = 0 and stops with "Error: false operating point" outside these windows, so a false start voids the run instead of giving a figure:

  | Figure | Window | tt | ss | ff |
  |---|---|---|---|---|
  | op_bias_v (V) | 0.85 to 1.10 | 0.954 to 0.979 | 0.994 to 1.020 | 0.922 to 0.947 |
  | op_summer_v, output common mode (V) | 1.10 to 1.65 | 1.347 to 1.397 | 1.297 to 1.342 | 1.398 to 1.453 |
  | op_pad_v (V) | 0.95 to 1.25 | 1.100 to 1.105 | 1.045 to 1.049 | 1.155 to 1.160 |
  | op_supply_ma (mA) | 6 to 20 | 7.62 to 8.25 | 7.16 to 7.66 | 8.18 to 8.95 |

  These windows alone let a railed replica loop through, so the check now also holds rep against vref and the main tails' gate (Operating-point check on the replica loop).

  The summer's loop has no second state. A power-up of the whole deck from 0 V (vdd ramped over 2 ns, `uic`, coupling caps charged to the pads' common mode) reaches the Newton point at tt and in ff samples 9 and 13: at 400 ns vtail is 0.859 and 0.863 V and rep 1.471 and 1.467 V at ff, against 0.859 and 0.863 V and 1.472 and 1.469 V from Newton. The tails carry no current for the first 100 ns or so while the error amplifier pulls pg down from vdd across CC, and the loop then settles by 200 ns. The false point came from the solver, not from the circuit.

  With this start the bench ran all 20 samples at each corner (run folders out-tt, out-ss and out-ff2 under slicerop, `signoff sim` on the committed deck). No sample needed gmin or source stepping.

  | Corner | Samples with a figure | Worst offset after trim (mV) |
  |---|---|---|
  | tt | 20 | 8.59 (sample 20) |
  | ss | 20 | 8.35 (sample 17) |
  | ff | 19 | 10.33 (sample 10) |

  ff sample 16 prints "a trip lies outside its ramp". Its operating point is the real one (vbn 0.927 V, pads 1.158 V, 8.34 mA), and its trim gives codes 10, -9 and -6. Slicer A trips 5.2 mV below the null on the falling ramp, but after the -150 mV run it decides 1 on every edge of the rising ramp from -11.4 mV on, so its trip there lies more than 10.5 mV below the null. In the CI run the same sample trimmed A to the same code 10 (B to -10) and A tripped 3.3 mV below the null. Rerun by hand with the output latches of A and B started in the opposite states (run folder t/s16flip), the trim gave codes 11, -9 and -7 and the sample 5.74 mV. The first decisions of the trim therefore depend on the state the output latches start in, and one code of A moves its trip after the -150 mV run by more than 7 mV in this sample. The ff row stays open on this sample until that is understood. It is not an operating-point failure, and the start was not tuned to hide it. After the summer's tap drivers were resized for its layout (summer notes, Tap drivers), the ff bench gave a figure in all 20 samples, worst 10.53 mV, with the summer's schematic in front (run folder hsfix/slicer-ff). The dependence on the latches' first states was not studied further, so it may return with another change in front of the slicer.
- **Tail window at the crossed corners.** The operating-point check picks its vtail window by the supply, so a crossed corner is held to the window of the locked corner with the same supply. At ss_rc_low (1.8 V), ss_hot_rc_low (1.71 V) and ff_cold_rc_high (1.89 V) on the extracted summer vtail sat at 0.912 to 0.927, 0.880 to 0.896 and 0.849 to 0.860 V with the loop within 13.2 mV of vref, and every sample was voided (run folder crossed/slicer). With the window widened to 0.80 to 0.95 V in a private copy all 60 samples gave figures, at most 7.93 mV (crossed/slicerwin-out, corner notes). The fix is a window for each corner, passed by the configuration, with the supply's window as the default at the locked corners. It is not made yet.
