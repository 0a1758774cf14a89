Design review
=============

The plan was reviewed before design work by readers who had no part in it and got only the
requirement text, the plan and the locked limits. They worked concrete cases by hand. A second
reading of the plan added the cases C1 to C4. Each case below failed the plan as written, and the
plan was changed before the circuits were drawn. "Not built yet" means that the covering test
belongs to a part that is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Training on PRBS7 ties d[n-6], d[n-7] and d[n-8] on every sample the error slicers
       judge, so the search ties at 6 to 8 and LMS aliases those taps.
     - blocks the sliding-tap row
     - Train and search on PRBS31. PRBS7 serves the checker after LOCKED and the transistor
       lane. An ambiguous search is a FAIL cause.
     - model bench PRBS7 cases at 6 and 7 UI (project row search_ambiguous_cases); logic bench
       PRBS7 case
   * - R2
     - The 100 nF coupling capacitors charge to the first bit at the operating point, so the
       pads sit 360 mV off for the whole run.
     - breaks every lane run
     - The driver holds zero differential through the operating point and a lead-in. The lane
       bench fails when the mean pad differential over the compared bits exceeds 10 mV.
     - lane bench (pad_mean_mv), driver zero-start test
   * - R3
     - Clocks placed at the model's eye centre sample late by the clock buffer and StrongARM
       delay (up to 0.35 UI), so the taps are wrong by tens of mV.
     - erodes the eye
     - The clock-pin-to-sampling delay is measured at each corner by a clock buffer and slicer
       run, and the bench clock is the eye centre less that delay.
     - lane bench (sampling_delay_ps), every corner
   * - R4
     - The residual h3 after the CTLE is as large as an echo at 8 UI, so a largest-magnitude
       search picks 3.
     - blocks the sliding-tap row
     - The search places the tap where the correlation stands out from its neighbours, and a
       budget keeps the tail at 3 UI under half the echo at 8 UI.
     - model bench (placements at 3 to 8 UI, channel without echo, tail_3ui_mv); tests/test_fit.py
   * - R5
     - Trims found on a mismatched model would be loaded into corner lanes without mismatch.
     - breaks PRBS at ss
     - Codes for a lane use the offsets of the lane's own slicer instances at that corner.
     - lane bench (slicer_offset_mv), every corner
   * - R6
     - Calibration through a dummy pair cancelled the dummy's offset, and a restart calibrated
       with h2 still applied.
     - hides offset
     - cal_en nulls at the CTLE outputs with the summers' main pairs in circuit. CAL holds the
       taps at zero.
     - slicer bench (summer in front, traffic at the pads); logic bench restart case
   * - R7
     - An 8-bit threshold DAC cannot give both a fine LSB and +-300 mV over the poly spread.
       A level at its rail still reached LOCKED, and level plus trim could wrap.
     - degrades margin at ff
     - 9-bit thdac, LSB 1.5 to 2.5 mV, range +-350 mV at every corner. The sum saturates. A
       code at its rail is a FAIL cause.
     - thdac block runs (doc/notes/thdac.md), logic bench rail case
   * - R8
     - A sliding-DAC fault could not be caught, because the search runs with the tap at zero
       and the model had no position map.
     - the fault would fail CI
     - The model steps every position in a block run. The fault is a slide_mux decode slip.
       Because sliding_tap_cursor is still missed, the fault is caught by the model's own
       position-map run as a bench of its own, which must read cursors 3 to 8 with a plus sign.
     - posmap bench at every corner (project row sliding_position_map); fault entry
       slide_mux_decode (tests/faults/slide_mux_decode.patch)
   * - R9
     - The CI estimate left out repeated block runs, lane_2g, slicer samples and faults.
     - misses the CI aim
     - Echo placements are convolved in Python from one front-end response per code. The lane
       powers up on a copy of the channel without its T lines and its four clock phases share
       their breakpoints, the error slicer's trip is found in three short runs, and the divider
       and slide_mux decks run under KLU (lane, model, digital and slicer notes, run time).
     - CI run time, printed by .ci/run
   * - C1
     - During CAL the partner keeps sending PRBS31. Gates across the CTLE outputs leave about a
       fifth of the signal at ss, so the majority of 64 decisions is chance and the trims can
       be wrong by more than 12 mV. The slicer bench has no traffic.
     - breaks slicer offset
     - cal_en also steers the CTLE input pair's tail current into matched devices that feed
       both loads equally, so no traffic passes. The slicer bench and the model's calibration
       must run with traffic at the pads.
     - ctle cal residual in doc/notes/ctle.md; slicer bench with traffic
   * - C2
     - With a 4 mV sliding LSB the allowed residual of 2 LSB exceeds the whole echo, so a tap
       stuck at zero passes every row.
     - hides a dead tap
     - A fine sliding DAC, so 2 LSB stays well under the smallest echo. It is now about 1.1 mV
       (31 steps cover about 34 mV at tt), because 0.6 mV could not reach the echo at 3 UI. The
       model bench holds the final residual under a third of the echo. Superseded by T4 (LSB
       1.447 mV, full scale 44.85 mV at tt).
     - summer block runs (slide_lsb_mv in the lane and model benches); model bench
       (cursor_hits counts a placement only with that residual)
   * - C3
     - The order of rx_data and rx_err by half was undefined, so calibration could watch the
       wrong half on silicon while every row passed.
     - breaks CAL on silicon
     - Bit 0 of rx_data is always an even bit and rx_err(i) belongs to rx_data(i). The lane
       bench checks the parity of bit 0 and each error sign against the summer output and its
       loaded level.
     - lane bench (bus_order_errors), project row lane_bus_order
   * - C4
     - The timing between the lane and the logic was undefined, so zero slack in the flow did
       not protect the 400 MHz capture or the clk400 to clk100 crossing.
     - corrupts words
     - rx_data and rx_err are launched on the falling edge of clk400 and captured by the logic
       on its rising edge. The flow's constraints must carry the simulated data delays and
       the clk400 to clk100 offset.
     - rx_lane capture flops on clk400b; flow constraints (not built yet)

Review of the first lane
------------------------

The first transistor lane was read again after it ran, with its netlists, benches, notes and
waveforms, and single blocks were reproduced at one corner. Each case below was seen in a run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The fit placed the sliding tap by the largest cursor magnitude, so at tt it sat on the
       CTLE's tail at 3 UI and never on the echo.
     - defeats the sliding tap
     - Every placement (lane fit, logic search, model) uses the excess over the neighbours.
       The lane bench prints the position that the trained logic placed, the echo's cursor
       (from the model's pulses with and without the echo connectors) and their difference.
       Superseded by T2.
     - tests/test_fit.py (excess rule); lane bench row lane_tap_on_echo, met at tt and ff and
       missed by one cursor at ss (signoff/pending)
   * - L2
     - The echo's centre lobe arrived 5.43 UI after the sampling instant, so cursor 5 sampled
       its flank.
     - blocks the sliding-tap rows
     - The stripline delay (160.3 ps/in, within FR4's range) puts the centre lobe exactly 5 UI
       after the main pulse's peak at the pads. Placements of 3 to 8 UI move only the spacing.
     - tests/test_channel.py (echo alone peaks on its cursor within 0.15 UI for 3 to 8 UI)
   * - L3
     - The thdac's 37 kohm loads and 0.5 pF integrated the latch's kickback, so the trip moved
       by 25 mV between long runs of +150 and -150 mV, and a trim found with cal_en did not hold
       in traffic.
     - breaks slicer offset in traffic
     - 0.8 kohm thdac loads without capacitors, with the cell current raised to keep the LSB,
       and the slicer's pair drains precharged.
     - benches/thmem.sp (project row threshold_memory); slicer bench with traffic
       (slicer_offset)
   * - L4
     - At ff gmin stepping under signoff's start-up file settled on a false operating point, and
       the bench stopped only by chance.
     - blocks the ff lane
     - Source stepping in every block deck, and a check of the bias line, common modes and
       supply current after every operating point, with a clear failure. The whole lane starts
       from a power-up transient with the coupling capacitors charged to their DC voltage, and
       its end becomes the nodesets of the lane's own operating point, at every corner.
     - tests/test_lane.py (real and false ff points, power-up deck); lane bench at ff
   * - L5
     - The loss fit was refitted for every echo variant, so moving the echo changed the trace.
     - skews the model's placements
     - The skin coefficient is fitted once on the bare trace, and the connectors are added to
       that same trace for every placement and for the channel without echo.
     - tests/test_channel.py (one trace for every variant)
   * - L6
     - The divider had no reset and started in one of 8 word alignments, once with a 2.5 ns
       first clk100 period.
     - undefined word phase
     - rst_n on rx_lane and div, synchronised inside the lane and released on a clock edge.
     - benches/div.sp (project rows div_word_phase and div_first_period); lane bench reset
       figures; logic bench at every word phase
   * - L7
     - The capture flops loaded the odd history chain, leaving about 6 ps of sliding-tap margin
       at ss.
     - thin timing margin
     - The slide_mux moved out of the 1 UI loop: it picks among the chain's inputs, and a flop on
       the chain's clock retimes its output, so only a flop's clock to output remains in the loop.
       The flops take a buffered input (2.6 fF instead of 13.8 fF). The slide_mux bench loads the
       mux as in the lane.
     - benches/slide_mux.sp at every corner (project rows sliding_candidate_margin and
       sliding_retime_slack)
   * - L8
     - The CTLE was fixed at code 7, which over-equalises at tt and doubles the tail at 3 UI.
     - erodes margin, confuses the search
     - The model sweeps every code with a trained eye at each corner and picks the largest.
       It still picks code 7 at every corner, and the tail at 3 UI misses its budget at ss and
       ff (signoff/pending). Superseded by T1.
     - model bench (ctle_code, tail_3ui_mv)
   * - L9
     - Tests that could not fail: a period-long list against a 127-bit list, no test of
       pulse_response, lane_codes or lane_figures, a tie rule against its docstring.
     - hides faults
     - Known-answer tests for each, which catch a flipped pulse, an hs_pos off by one, a swapped
       bus bit and a swapped level.
     - tests/test_lane.py, tests/test_measure.py, tests/test_driver.py
   * - L10
     - Most devices of mux_latch, dff, div, slide_mux and clkbuf had no sizing reason, notes were
       stale, and multi-finger devices were listed as unchecked.
     - style, stale notes
     - A reason beside every device or matched group, notes corrected, and a run comparing every
       multi-finger device with single fingers.
     - reading; the nf run in doc/notes/digital.md

Found while closing the corners
-------------------------------

These cases came up when the lane first ran on the codes that the logic trained on the model, and
in the study of the sliding-tap placement. Each was seen in a run named in the notes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The three slicers of a half share the summer output (about 550 ohm per side). As they
       start to evaluate, their kickback pulls the node to about 0.81 of the model's summer
       output at the effective sampling instant, so the transistor eye read there was 22% (tt)
       and 26% (ss) below the model's. Behind the summer the error slicer trips about 1.8 times
       its thdac step above the null, while the model had measured each slicer alone from
       200 ohm, so rx_err never read 1 in the lane.
     - breaks model agreement and the error signs
     - Both eyes are read at the slicer clock edges, as the plan defines the eye, before the
       kickback. The model measures the error slicers in two rx_half copies behind the summer.
       The kickback itself is not reduced: the error slicer's trip still moves with the
       previous bit, and the logic's h1 reaches the data slicers at about 0.55 of its size,
       because it assumes one LSB for all slicers. Halved pairs with cross-coupled
       neutralisation dummies and a 28-finger thdac cut the dip at the shared node from 15% to
       6 to 9% and the LSB ratio from 1.8 to 1.3, but in a whole run no missed lane row became
       met and the ff training ended ambiguous, so that attempt was not kept (signoff/pending).
       A second trial with the signed search (T2) placed every echo at ff and held every met
       row it ran at tt and ff, on the previous summer and without the ss lane, so the cells are
       not taken in yet. The logic's H1_SCALE now carries h1 at full size (T6).
     - lane bench (model_eye_error_pct, bus_order_errors); slicer notes (kickback on the
       summer output, with the attempts)
   * - K2
     - At the summer output the echo is three-lobed, its leading lobe 0.36 to 0.78 of its
       centre, and the single-zero CTLE leaves a tail of 1.3 to 4.1 mV from 5 to 12 UI. No
       placement rule on cursors 2 to 9 puts the tap on the echo's cursor at every placement
       and corner, and at ss the tail at 3 UI (-11.5 mV at code 7) wins on the channel without
       echo.
     - blocks sliding_tap_cursor
     - The search ranks the signed curvature with the echo's expected polarity, has a floor
       on the winner's score, and the bring-up code keeps the tail at 3 UI in budget where a
       code can (T1 to T3 below). The study showed that the rule, not the front end, was the
       cause: no low-frequency equaliser was needed.
     - make search-study (model notes, fourth attempt); model bench (sliding_tap_cursor)
   * - K3
     - The sliding DAC's 16-cell current cells leave saturation at every corner once its feed
       was doubled, so its full scale is 6.3% short of linear at tt and 20.4% at ss.
     - narrows the sliding range
     - The sliding cells were redrawn at W 2, L 2 with wider enable switches (T4 below).
     - crossed-corner runs (corners notes); signoff/pending
   * - K4
     - Figures that hang on single decisions near a trip follow the simulator's step. The
       threshold memory at tt read -0.31, -1.41, +0.31 and -2.50 mV at 5, 10, 15 and 25 ps
       maximum steps, and +0.63 mV at 10 ps with reltol 1e-4. A 20 ps step in the lane moved
       bus_order_errors at tt from 9 to 23, and two 10 ps lane runs at ss whose time points
       differ gave eyes 1.5% apart.
     - figures known to about 2 mV, not to the search's resolution
     - Every deck keeps a 10 ps maximum step (5 ps in slide_mux, 12 ps in the divider, whose
       figures did not move), and the notes give the spread beside the figure. The 3 mV memory
       row is met at every step tried.
     - slicer notes (bench run time); lane notes (run time)
   * - K5
     - The lane's reset check released rst_n at about 5.7 ns while its clocks only started
       with the data, near 11 ns, so clk400 could not move while rst_n was low and the count of
       clk400 edges in reset could not fail.
     - a check that could not fail
     - The lane's clocks run from the first period, so rst_n is low through four ck90 periods
       of running clocks before its release. The divider bench holds rst_n through running
       clocks at eight phases as before.
     - lane bench (reset_clk400_edges, reset_release_cycles); test_lane.py

Review of the trained lane
--------------------------

The lane with its logic, model and three corners was read again with a fresh-clone CI run's
figures, the model's block simulations at ss, trainings of the RTL on the model and a ranking of
placement rules on the model's cursors. Each case below was seen in a run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The bring-up CTLE code ignored the tail budget. At ss the sweep took code 7, whose tail
       at 3 UI (-11.5 mV) is beyond half the echo at 8 UI (6.7 mV), so with the echo at 3 UI
       cursor 3 reached -35.2 mV and the sliding code railed, and with the echo at 7 UI the
       search took cursor 3.
     - breaks sliding_tap_cursor at ss
     - The bring-up code is the largest trained eye among the codes whose tail at 3 UI is
       under the budget, and the code of the smallest tail ratio when none is. The model bench
       prints the code, its tail and the budget. At ss it takes code 6; at ff no code meets the
       budget, because the tail there is positive at every code, and code 7 is taken.
     - model bench (ctle_code, tail_3ui_mv, tail_budget_mv, tail_in_budget);
       tests/test_model.py
   * - T2
     - The search ranked the magnitude of the curvature and so discarded the echo's polarity.
       The positive side lobes of the negative centre scored nearly as high as the centre
       (runner-up over winner 0.90 to 0.99), and the search ended ambiguous or on a side lobe.
     - breaks sliding_tap_cursor at every corner
     - A polarity bit in SEARCH_FLOOR (negative centre lobe by default). A lag is eligible only
       when its own correlation has that sign, and the eligible lags are ranked by the signed
       curvature. The model's Python LMS and phase choice use the same rule (model/placement.py).
       In the study no kept rule places a side lobe with the leading lobe raised to 0.8 or 1.0
       of the centre.
     - model bench (sliding_tap_cursor); make search-study (model notes, fourth attempt);
       logic bench cases positive_echo_placed and leading_lobe_at_centre_size
   * - T3
     - Ambiguity was judged only against the runner-up, so the channel without echo locked on
       the tail at 3 UI (best 327 and second 246 counts at tt).
     - breaks search_ambiguous_cases
     - A floor on the winner's score (SEARCH_FLOOR, 976 counts by default), midway between the
       largest tail and the smallest echo over six seeds at the bring-up codes.
     - model bench (search_ambiguous_cases); logic bench case no_echo_under_floor
   * - T4
     - The sliding DAC's full scale was 34.8 mV at ss against the 35.2 mV of cursor 3 with the
       echo at 3 UI, 26.5 mV at ss_hot_rc_low, and its 16-cell bit sat 24 to 252 mV below
       saturation at every locked corner.
     - narrows the sliding tap, breaks 3 UI
     - Sliding cells redrawn at W 2, L 2 with wider enable switches and a larger feed. The full
       scale is 41.3 mV or more at every locked and crossed corner, with the 16-cell bit 94 mV
       or more in saturation, and the LSB at ff is 1.45 mV.
     - summer bench rows summer_hs_full_scale and summer_hs_cell_margin at every corner;
       crossed-corner notes; model bench. On the drawn summer's extraction with 4.5 um load
       fingers (signoff/summer.toml, run folder rload/summer-signoff) the full scale is
       44.43 mV or more and the 16-cell bit 120.2 mV or more at tt, ss and ff. At the crossings
       the 16-cell bit keeps only 16.6 mV at ss_hot_rc_low (run folder xsum/out, crossed-corner
       notes).
   * - T5
     - The summer's main tail sat 25 mV below saturation at ss and its output common mode
       reached 1.513 V at ff, above the slicer's input range, because the poly loads and the
       fixed tails let vdd and the sheet resistance move the drop.
     - erodes gain at ss, slicer range at ff
     - A replica loop inside the summer sets the tail current so that the drop across the poly
       loads is 2/9 of vdd, and the tails were redrawn for a lower vdsat. The tail keeps 107 mV
       or more and the common mode stays within 1.307 to 1.432 V at every locked and crossed
       corner.
     - summer bench rows summer_tail_margin and summer_out_cm at every corner;
       crossed-corner notes. On the drawn summer's extraction with 4.5 um load fingers
       (signoff/summer.toml, run folder rload/summer-signoff) the tail keeps 56.7 mV or more
       and the common mode stays within 1.315 to 1.421 V at tt, ss and ff. At the crossings
       the tail keeps 76.4 mV or more (ss_hot_rc_low, run folder xsum/out, crossed-corner
       notes).
   * - T6
     - The logic put h1, counted in error-slicer codes, on the data slicers, whose LSB is about
       1.75 times smaller, so A and B carried 0.55 of h1.
     - erodes margin, grows with h1
     - The logic scales h1 by H1_SCALE (error-slicer over data-slicer LSB in 1/16, 28 by
       default, within 3.7% of the model's ratio at every corner). The lane bench and the
       model's LMS apply the same scale.
     - logic bench case large_h1_thresholds (h1 of -51.7 mV, A and B within 0.7 data-slicer LSB);
       tests/test_lane.py (scaled_h1). With the extracted summer and its 4.5 um loads the lane
       measures a ratio of 1.486, 1.485 and 1.454 at tt, ss and ff (fresh-clone CI run on
       2ab6c63), so the default of 28 is about 18% high there and stands in signoff/pending
       (h1_scale).
   * - T7
     - The slide_mux fault moved only a project row, so no circuit fault moved a row of the
       model.
     - a required check missing
     - The slide_mux decode fault is aimed at sliding_tap_cursor, which the shifted position
       map breaks in the model.
     - [[fault]] slide_mux_decode
   * - T8
     - Records that were not true: pending reasons of the sliding-tap rows, the model notes'
       resolving time and level code at ss, and the memory time constant said to be in the
       logic bench's parameter set.
     - hides the real causes
     - Each corrected from the files and runs.
     - reading (signoff/pending, model notes)
   * - M1
     - ngspice hands an instance's m into a subcircuit only when the deck also calls that
       subcircuit with m written out, so m on a fixed-width res_high_po wrapper, or on a
       subcircuit around a generic device, can be dropped.
     - a resistor off by its multiplier
     - Cells put m only on the generic res_high_po and cap_mim_m3_1 and draw wrapper fingers as
       separate instances. A deck holds rx_term's and the CTLE's multiplied devices to m times
       one finger, and a second deck shows the drop.
     - resmult bench (rows res_mult_generic, res_mult_nested, mim_mult, ctle_load_mult,
       rx_term_resistance); mult_drop bench

Review of the drawn summer and the routed logic
-----------------------------------------------

The lane on the drawn summer's extraction, the routed logic, the datasheet and the report were read
again with the diff since the trained lane, AC runs of the summer's replica loop on its extraction,
placements on the model's cursors, trainings of the RTL on the model and a fresh-clone CI run. Each
case below was seen in a run or computed from a run's figures. D1 belongs to the second sliding tap,
which is not built yet (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D2
     - The error slicers' signs depend on the previous bit. Behind the shared summer output a one
       after a zero read 1 some 15 mV (tt) to 27 mV (ss) below its level, and a one after a one
       needed 5 to 25 mV above it (lane_bus_order 11 / 2 / 3 bits), while the model that the RTL
       trains on had no such term, so SS-LMS in silicon would leave h1 10 to 25 mV short.
     - erodes slicer margin in silicon; the trained lane is shown on the model only
     - The model's block simulations measure each error slicer's trip after a 0 and after a 1
       behind the summer at every corner (history_shift), and the link model and the model's LMS
       move the error slicer's threshold by it after a decided 1. The error slicers judge the
       model's summer output at their clock edge, where their trips are referred, and A and B at
       the sampling instant. The lane bench prints each half's trained level against the summer
       output's own level at the slicer clock edges. The circuit is not repaired: sampling
       switches in front of the error slicer met the bus order at ss (0 bits) but loaded the
       summer beyond its settling budget and bent the trip line at ff, so they were taken out
       (slicer notes). In the fresh-clone CI run on e7360d1 the count is 3, 2 and 0 bits at tt,
       ss and ff, and the trained levels sit 3.1 to 14.1 mV above the summer output's own, so
       lane_bus_order stays in signoff/pending after three recorded attempts.
     - lane bench (level_trained_*_mv, level_summer_*_mv, level_diff_*_mv, bus_order_errors) at
       tt, ss and ff; model bench (error_history_shift_code100_mv); tests/test_model.py
       (history shift and instants)
   * - D3
     - H1_SCALE's default of 28 came from the schematic summer, while the extracted summer gives
       about 23 sixteenths, so A and B carried h1 18% too large, and the logic bench's parameter
       set still held the schematic summer's LSBs, so its large-h1 case could not see it.
     - erodes margin; the bench hid it
     - The default is 23, from the model's block simulations on the extracted summer (23.1, 22.0
       and 22.8 sixteenths at tt, ss and ff), in the RTL, the model's LMS and the lane bench.
       tests/cases/model_tt.json is regenerated by `make model-params` on the extracted summer,
       and the large-h1 case keeps its 4 LSB tolerance.
     - logic bench large_h1_thresholds on the regenerated set; lane bench threshold LSBs at every
       corner
   * - D4
     - The slicer bench's operating-point check accepted a summer common mode of 1.10 to 1.65 V
       and 6 to 20 mA, so a railed replica loop (rep about 0.2 V above vref) passed. A copy with
       the loop's first, too small error amplifier gave rep 210 mV above vref, vtail 0.784 V, a
       common mode of 1.594 V and 7.20 mA at tt, inside every old window.
     - hides a fault
     - The check (benches/slicer_op.inc) also holds rep against vref and the main tail node in a
       window per corner. The loop window is 30 mV, not 10 mV: the error amplifier's mismatch
       offset (about 6.5 mV rms) puts 10 of the 60 sampled points of tt, ss and ff 10 to 12.5 mV
       from vref, and a railed loop sits about 200 mV away (slicer notes). Started from 0 V at ff,
       the bench reaches the nodeset start's operating point within 0.2 mV on rep, vref, pg, vtail
       and the common mode.
     - slicer bench at every corner; tests/test_slicer_opcheck.py (rep 0.2 V above and below
       vref, the tail outside its window, a missing node)
   * - D5
     - The routed logic drew 30.4 mW at slow and 44.1 mW at fast with the flow's default
       activity, more than the analog lane: calibration, word statistics, LMS and the search kept
       switching after LOCKED, where only the gearbox, the PRBS checker and the registers have
       work. The datasheet gave the logic's power in mW only.
     - energy per bit of the product
     - Four clock gates on the kit's integrated gate cell: calibration and the search stop outside
       training, word statistics and LMS also in LOCKED unless keep_adapt is set, the register
       block runs only on a write, and the sequencer, thresholds and output flops run while an
       engine works and for four cycles after a write. The flow reports power with the activity
       of the logic bench's training and of LOCKED PRBS7 traffic: 3.14 mW at slow and 4.47 mW at
       fast in mission mode, 19.8 and 28.8 mW in training (make flow on 17d7803, run folder
       gating2; the activity annotates 92% of the flops and 16% of the cell outputs, the rest is
       propagated by the tool). The whole IP in mission mode is held to 28 pJ/bit.
     - flow bench (power per mode and corner from the recorded result); logic bench cases
       clocks_stopped_in_locked, clocks_stopped_in_fail, keep_adapt_runs_lms,
       restart_with_keep_adapt, gated_clocks_idle_without_writes and register_writes_in_locked;
       project row ip_energy_mission (lane bench at ss and ff)
   * - D6
     - A search whose winner was under the floor ended training in FAIL 3, so the channel without
       echo failed (best 787 counts at tt against 976), and at 2 Gb/s the logic reported FAIL
       while the lane carried 162 bits without an error with the tap off.
     - blocks link-up on clean channels
     - An untied winner under the floor leaves the sliding tap off, sets STATUS bit 10 and goes on
       through TRACK to LOCKED. A tie, or a winner at or above the floor that leads the runner-up
       by less than SEARCH_MARGIN, is still an ambiguous FAIL, so PRBS7 training still fails.
       The model's placement follows the same rule.
     - model bench (the channel without echo must end LOCKED with the tap off and the PRBS7
       cases in an ambiguous FAIL, project row search_ambiguous_cases); logic bench cases
       no_echo_tap_off, restart_clears_tap_off, lead_under_margin_ambiguous and
       echo_under_floor_tap_off; lane_2g prints train_state and sliding_tap_on
   * - W1
     - Documents said H1_SCALE's default puts A and B at h1, and PRBS7 training fails on any
       channel.
     - overclaim
     - Both read points of the ratio are named; PRBS7 fails only on a winner at 6 to 8 UI.
     - no test: documents only
