# Logic benches

The logic has two benches. The logic bench (dv/logic_bench.py, signoff bench `logic`) closes the logic's loops around the link model in Icarus through cocotb, and the reset test (dv/reset_bench.py, signoff bench `reset`) runs the RTL alone in Icarus. Both take the RTL list from RTL_FILES in rtl/rtl.mk through `make dv-rtl-files`, and neither depends on a transistor corner.

## Harness

dv/tb_gumtap.sv is the testbench top. It makes clk400 (2.5 ns) and clk100 (10 ns) in one process, so both rising edges fall in the same time step and every flop of either domain samples the values from before the edge. clk100 rises on clk400 rising edge number divider_phase (mod 4), given as a plusarg. rst_n goes low at 0.5 ns, so every asynchronous reset sees an edge, and is released after 40 clk400 cycles at a fixed time, so the release moves against clk100 with the divider phase.

dv/harness.py runs inside the simulation. Once per clk100 period, on the clk400 falling edge after the clk100 rising edge, it reads every code output as one 75-bit probe, calls Link.capture() four times with those codes and writes the four {rx_err, rx_data} captures into a 32-bit register. The testbench plays one capture per clk400 falling edge from it, which is when the lane launches them. This is exact only while the codes change on clk100 rising edges alone, so the testbench counts every other change of the probe and the runner fails a run that has one.

The captures that fall before the first clk100 edge are dropped, so the word boundary sits divider_phase captures into the model's stream. The register helper drives reg_addr, reg_wdata and reg_we from clk100 falling edges and samples reg_rdata one full period after the address, which suits either read timing.

tests/test_dv_stream.py runs the harness against a stand-in logic (tests/cases/dv_echo_logic.sv) that shows its two newest captures on two threshold outputs, and a link stand-in whose captures count up. It pins the slot order, the latency from capture to code and the divider phase offset.

dv/sim.py compiles the RTL and the testbench once per process (iverilog -g2012 through cocotb_tools.runner) and runs each session of dv/sessions.py as its own simulation, with a JSON configuration in and a JSON result out, under the caller's folder. A session that raises, a result that is missing and an unknown code output all fail the run.

## Training runner

dv/train.py gives train(), which the model, lane and logic benches share. It makes the register writes it is given (a masked write reads the register first and changes only the masked bits), writes CTLE when a code is given, writes CTRL with the run bit, and streams until the sequencer has held LOCKED or FAIL for 20,000 UI or until the UI count runs out. The result holds:

| Key | Meaning |
|---|---|
| state | STATUS state name (LOCKED, FAIL, ...) |
| cause | FAIL cause, 0 to 4 |
| codes, hs_pos | code outputs at the end, as Link.capture() takes them |
| trace | (UI, codes) every 256 UI |
| locked_ui | UI of the last entry into LOCKED, or None |
| history | (UI, state, cause) at every state change |
| registers | reads of addresses 0 to 31 at the end |
| main_cursors | h0 and h1 of each half at the final CTLE code, added cursors included (V) |
| start_ui | stream UI of the CTRL write |

Every UI counts from the CTRL write. A sequencer still in a training state at the end of the count raises TrainingTimeout, which carries the partial result, and a failed simulation raises SimulationError.

## Logic bench

The bench reads the committed model parameter set tests/cases/model_tt.json (tt), trains at its bring-up CTLE code, and stops with an error when the file is missing. Each session is one simulation of at most 300,000 UI after the run bit, with PRBS31 seed 1 and the echo placed at 5 UI unless the table says otherwise. Two sessions run at a time. A case prints one line, PASS or FAIL with what was seen, and the bench ends with `failures = N`. A session that cannot run fails its cases and makes the bench exit non-zero.

| Case | Setup | Passes when |
|---|---|---|
| training_prbs31 | divider phase 0 | LOCKED with hs_pos + 3 on the link's echo_cursor and STATUS bit 10 clear |
| prbs7_after_lock | after LOCKED, a second link instance with PRBS7 | checker locked within 4,096 UI, then 0 errors over 32,768 UI after clearing PRBS_ERRORS |
| checker_counts_injected | 12 rx_data bits inverted between the model and the logic, 1,001 UI apart | the count rises by exactly 12 |
| calibration_fail | offset of slicer e_a at 1.5 times the widest trim range (256 threshold LSB) | FAIL cause 2, never LOCKED |
| clocks_stopped_in_fail | the same session, 8,192 UI more once FAIL has held | no rising edge of a gated clock (train_clk, adapt_clk, reg_clk, control_clk) while clk100 runs, state FAIL throughout |
| sliding_tap_rail | 2.5 times the sliding DAC's full scale (31 LSB) taken from the echo cursor | FAIL cause 4 at the end of TRACK with hs_code at +-31 |
| restart_after_lock | a CTRL write once LOCKED | CAL seen with h2_code and hs_code at 0 in every word of it (they were not 0 before), then LOCKED on the echo again |
| clocks_stopped_in_locked | after LOCKED, PRBS7 from a second link instance, 32,768 UI once the checker has locked, with 12 bits inverted 1,001 UI apart | no rising edge of a gated clock over the stretch, state LOCKED throughout, the checker locked and counting exactly 12 |
| restart_with_keep_adapt | then a CTRL write of 3 (run and keep_adapt) on a fresh PRBS31 link | restart_after_lock's verdict on the second training |
| keep_adapt_runs_lms | 32,768 UI in LOCKED after that training | adapt_clk on every clk100 edge, no train_clk edge, and an LMS accumulator (levels, h2 or hs) moving in at least half of the clk100 periods |
| refused_read_only | write 0x0001 to SEARCH_BEST (0x0f), idle sequencer | STATUS bit 8 set, all 32 addresses read back unchanged (STATUS aside), bit 8 cleared by a STATUS write |
| refused_ctle_8 | write 8 to CTLE | as above |
| refused_search_floor_bit12 | write 0x1000 to SEARCH_FLOOR | as above |
| refused_h1_scale_64 | write 64 to H1_SCALE | as above |
| accepted_ctle_5 | write 5 to CTLE | taken, no bit 8, no other register moved |
| accepted_search_floor_positive | write 0x8064 to SEARCH_FLOOR | as above |
| accepted_h1_scale_29 | write 29 to H1_SCALE | as above |
| gated_clocks_idle_without_writes | after LOCKED, 8,192 UI without a write | no rising edge of a gated clock, state LOCKED throughout |
| register_writes_in_locked | then a refused write to SEARCH_BEST, a STATUS write, and writes of 0x1234 to TIMEOUT_TRACK, 100 to SEARCH_MARGIN and 46 to H1_SCALE, in that order | STATUS bit 8 set by the refused write and cleared by the STATUS write, the three registers read back as written, exactly one reg_clk edge for each of the five writes, state LOCKED, and A and B of both halves moved to the codes that the levels, the trims and the new H1_SCALE give |
| divider_phase_1 to 3 | clk100 on clk400 edge 1, 2 or 3 | LOCKED on the echo |
| prbs7_training_echo6 | PRBS7 training, echo at 6 UI | FAIL cause 3 without passing through TRACK or LOCKED, STATUS bit 10 clear |
| no_echo_tap_off | channel without echo | LOCKED through SEARCH and TRACK with STATUS bit 10 set, hs_code 0 in every trace row and at the end, SEARCH_BEST under the floor in SEARCH_FLOOR |
| restart_clears_tap_off | channel without echo, a CTRL write once LOCKED with the tap off | STATUS bit 10 clear in every word of CAL after the restart, then no_echo_tap_off's verdict on the second training |
| lead_under_margin_ambiguous | SEARCH_MARGIN written to 4095 | FAIL cause 3 without TRACK or LOCKED, STATUS bit 10 clear, winner untied (SEARCH_RESULT bit 3) and SEARCH_BEST at or over the floor, with a lead under SEARCH_MARGIN |
| echo_under_floor_tap_off | SEARCH_FLOOR bits 11:0 written to 4095 | as no_echo_tap_off: the echo scores under that floor, so its tap is left off |
| positive_echo_placed | echo alone from cursor 2 on mirrored (positive centre), SEARCH_FLOOR bit 15 set | LOCKED on the echo's cursor |
| leading_lobe_at_centre_size | the echo's leading lobe raised to the size of its centre, default polarity | LOCKED on the echo's cursor |
| large_h1_thresholds | -45 mV added to h1 (about -52 mV in all), default H1_SCALE | LOCKED, link h1 of 40 mV or more, and every A and B code less its trim within 4 data-slicer LSB of +h1 (A) or -h1 (B) |

Divider phase 0 is the first case. Every case that asks for LOCKED on the echo also asks for STATUS bit 10 clear, so a tap left off never passes for a placement. The extra cursor of the rail case is 2.5 times the full scale with the sign of the echo's centre, so the echo plus it lies beyond the DAC and still has the polarity that the search expects. The rail case also checks where the FAIL came from, because a fault that rails h2 in ADAPT gives the same cause.

The mirrored echo of the polarity case leaves cursors 0 and 1 alone, because the echo alone (with the connectors less without) also holds the connectors' change of the main pulse, -29 mV on h0 and +35 mV on h1 at tt. The h1 case takes the link's h1 as the mean of the two halves' cursor 1 at the trained code, and A and B as their codes less their trims, so the calibration does not enter. A scale of one (H1_SCALE = 16) would leave them about 14 LSB short.

The gating cases count the rising edges of clk100 and of the four gated clocks inside the logic, and the LMS case reads the four accumulators of gumtap_adapt once per clk100 period. A copy of the RTL whose clock gate passes clk100 straight through (the behavioural branch of gumtap_clock_gate.sv edited by hand, run folder gating/fault_open) fails clocks_stopped_in_fail, clocks_stopped_in_locked and keep_adapt_runs_lms, each with the gated clocks on all 513 or 2,049 clk100 edges, and passes the rest.

H1_SCALE is written last in register_writes_in_locked, so no later write clocks the threshold pipeline and only the control gate's hold after a write can carry the new scale to A and B. Three copies of the RTL edited by hand fail the two new cases and pass the other (run folder gating2, fault_regopen, fault_nosettle and fault_controlopen):

| Copy | gated_clocks_idle_without_writes | register_writes_in_locked |
|---|---|---|
| reg_gate enabled always | FAIL, reg_clk on 513 of 513 clk100 edges | FAIL, 14 reg_clk edges for 5 writes |
| control gate without its hold (adapt_enable or reg_we alone) | PASS | FAIL, A and B still at -2 and -4 instead of 0 and -6 |
| control gate enabled always | FAIL, control_clk on 513 of 513 clk100 edges | PASS |

## Waveforms for power

dv/power_waves.py runs two sessions with the logic dumped to VCD (the testbench's +vcd plusarg), on PRBS31 seed 1 with the echo at 5 UI and the bring-up code of the committed parameter set. dump_training dumps from 1 ns, inside reset, to the first LOCKED (about 85,300 UI after the run bit). dump_mission trains without a dump, moves to PRBS7 as prbs7_after_lock does, and dumps 32,768 UI of traffic once the checker has locked. `make flow` makes them in build/activity, and they are never committed. cocotb's Icarus runner passes vvp -none unless it is asked for its own FST, which also silences the testbench's $dumpfile, so these two sessions run through a runner that passes -vcd instead.

## Reset test

The reset test generates its testbench (tb_reset.sv in its run folder) from the port list of the interface. It drives X on every input but the clocks and rst_n, asserts rst_n at 0.5 ns and holds it for 20 clk100 cycles, then releases it with every input at 0. Every output bit is sampled 0.5 ns after each clk400 edge for the following 400 clk100 cycles, and a bit counts once if it was ever x or z. The bench prints the names of those bits and `unknown_outputs = N`, and a compile error, a simulation error or a garbled log fails it.

## Results

The logic bench was run with `python3 dv/logic_bench.py --jobs 1` on the RTL that leaves the sliding tap off under the floor (floor 976 counts, H1_SCALE 28) and on the committed parameter set (model, tt, bring-up code 7), run folder search/tapoff-logic2, and the same way on a copy with the planted fault dv/faults/lms_sign.patch, run folder search/logic1_fault (the last two cases in search/logic1_fault_extra). One session ran at a time, and the sessions of the clean run took 161 s in all on a shared machine. An earlier clean run without the last two cases (search/tapoff-logic) gave the same verdicts and figures.

| Case | Clean | With the fault |
|---|---|---|
| training_prbs31 | PASS, LOCKED at 85,280 UI, hs_pos 2 (cursor 5) | FAIL, cause 4 |
| prbs7_after_lock | PASS, 0 errors in 32,784 bits | FAIL, not reached |
| checker_counts_injected | PASS, 12 of 12 | FAIL, not reached |
| calibration_fail | PASS, FAIL cause 2 from CAL | PASS |
| sliding_tap_rail | PASS, FAIL cause 4 from TRACK, hs_code -31 | FAIL, rail from ADAPT |
| restart_after_lock | PASS, h2 and hs were -8 and -8, held at 0 in CAL, LOCKED again at 84,752 UI | FAIL |
| refused_read_only, refused_ctle_8 | PASS | PASS |
| refused_search_floor_bit12, refused_h1_scale_64 | PASS | PASS |
| accepted_ctle_5, accepted_search_floor_positive, accepted_h1_scale_29 | PASS | PASS |
| divider_phase_1 to 3 | PASS, LOCKED at 85,280 UI on cursor 5 | FAIL, cause 4 |
| prbs7_training_echo6 | PASS, FAIL cause 3 from SEARCH, winner tied (SEARCH_BEST 2496) | FAIL, cause 4 |
| no_echo_tap_off | PASS, LOCKED at 85,280 UI with the tap off, SEARCH_BEST 315 under the floor of 976 | FAIL, cause 4 |
| restart_clears_tap_off | PASS, bit 10 clear through CAL, LOCKED again at 84,752 UI with the tap off, SEARCH_BEST 375 | FAIL, not reached |
| lead_under_margin_ambiguous | PASS, FAIL cause 3, SEARCH_BEST 1604 over the floor of 976, lead 741 under 4095, winner untied | FAIL, cause 4 |
| echo_under_floor_tap_off | PASS, LOCKED at 85,408 UI with the tap off, SEARCH_BEST 1609 under 4095 | FAIL, cause 4 |
| positive_echo_placed | PASS, LOCKED at 85,408 UI on cursor 5 | FAIL, cause 4 |
| leading_lobe_at_centre_size | PASS, LOCKED at 85,280 UI on cursor 5 | FAIL, cause 4 |
| large_h1_thresholds | PASS, h1 -52.1 mV, A and B within 1.0 data-slicer LSB | FAIL, cause 4 |
| failures | 0 | 16 |

Before the tap could be left off, no_echo_under_floor asked for FAIL cause 3 on the same link and passed with SEARCH_BEST 327 (run folder search/signoff-logic).

The same large-h1 link with H1_SCALE written to 16, which is the scale of the previous RTL, leaves A and B 13.7 LSB short, and the case fails (run folder search/side).

The reset test prints `unknown_outputs = 0` on this RTL, run folder search/tapoff-reset. Its unit tests show that an output flop without reset gives 16 unknown bits, named.

With the clock gates (H1_SCALE 23), `python3 dv/logic_bench.py --jobs 2` passes all 28 cases, run folder gating/logic3. The 24 earlier cases print the same figures as before the gates (LOCKED at 85,280 UI on cursor 5 for training_prbs31, the restart at 84,752 UI). The gating cases saw no gated edge over 513 clk100 periods in FAIL and 2,049 in LOCKED with 12 errors counted for 12 injected, the second training with keep_adapt locked at 85,344 UI on cursor 5, and with keep_adapt the LMS accumulators moved in 2,002 of 2,048 periods. The reset test prints `unknown_outputs = 0` on the same RTL (run folder gating/reset3).

With the register, control and statistics-copy gates and the retimed checker, `python3 dv/logic_bench.py --jobs 2` passes all 30 cases, run folder gating2/logic_final. The 28 earlier cases print the same lines as in gating/logic3. The new cases saw no gated edge over 513 clk100 periods in LOCKED without a write, and five writes in LOCKED on five reg_clk edges, with A and B of both halves moving from -2 and -4 to 0 and -6 after H1_SCALE went from 23 to 46. The reset test prints `unknown_outputs = 0` on the same RTL (run folder gating2/reset1).

## Speed

The harness reads the outputs and writes the captures once per clk100 period, so its own cost is small next to the RTL in Icarus and the model's set-up. We timed the first 40,000 UI (10,000 clk400 cycles) of a training at tt with the committed RTL while other simulations shared the machine (load average about 7, run folders out-time-null, out-time-model and replay):

| Run | Wall time |
|---|---|
| harness and RTL with a link stand-in that returns fixed captures (RTL in FAIL after its own time-out) | 1.4 s |
| harness, RTL and the link model, sequencer in ADAPT | 14.2 s in the simulator |
| of which Link.from_file (channel ports) | 4.7 s |
| of which Link.capture | about 1.3 s |
| the same capture stream replayed into the RTL by a plain Verilog testbench, without cocotb | 7.1 to 7.5 s |

So the RTL itself costs about 0.7 ms of Icarus per clk400 cycle while it adapts. Turning off the lag correlations or the lag-pair relations of gumtap_word_stats in a scratch copy of the RTL saved about 2 s each in the replay. A whole bench run is seventeen sessions of 7,000 to about 210,000 UI (the two restart sessions and the gating session train twice).

## Failures met

- **Codes unknown at the first batch.** rst_n was 0 from time 0, which is no edge, so the asynchronous resets took effect only at the first clock edge. With divider phase 3 the first clk100 edge came after the first read of the codes, which were still x. rst_n now starts at x and falls at 0.5 ns.
- **Batch started on slot 1.** The wake signal was high on slots 0 and 1, and with divider phase 3 the first falling edge is slot 1, so the first batch started one capture late. Wake is now high on slot 0 alone.
- **Runner without a build.** cocotb_tools' Icarus runner raised an AttributeError from test() on a runner object that had not built, because it looks for the VHDL sources of the build. The runner now passes hdl_toplevel_lang. Its test() also calls sys.exit() when the simulator fails, so sim.py catches SystemExit too.
- **Rail case passed for the wrong reason.** With the planted LMS sign fault, h2 ran to its rail in ADAPT and the rail case, which first asked only for FAIL cause 4, still passed. It now asks for FAIL from TRACK with hs_code at +-31.
- **Ambiguous search at echo 5.** With SEARCH_MARGIN at 128 counts every training on the model at echo 5 ended in FAIL cause 3 (run folder out-signoff-logic-final). The search ranked cursor 5 first, but SEARCH_BEST (1592) led SEARCH_SECOND (1542) by only 50 counts. The model's cursors at code 7 (h3 to h7 at -4.20, +11.06, -9.54, +8.21 and +3.58 mV) put the excess at cursor 4 within 7% of that at cursor 5. The logic's default margin is now 32 counts, and the same cases pass.
- **Rail case ended ambiguous.** The rail case added 2.5 times the sliding DAC's full scale, positive, to the echo's cursor. Once the search expected a negative centre lobe, that cursor had the wrong sign and scored nothing, so the search ended in FAIL cause 3 instead of the rail (run folder search/logic1). The added cursor now has the sign of the echo's centre.
- **Mirrored echo moved the levels.** The first positive echo was the whole echo alone inverted. The echo alone also holds the connectors' change of the main pulse (-29 mV on h0 and +35 mV on h1 at tt), so the levels ended 49 codes apart instead of 4. Only the echo from cursor 2 on is mirrored now.
- **No reserved address left.** SEARCH_FLOOR and H1_SCALE took 0x1e and 0x1f, so the refused write of 0x0001 to 0x1f became a write to the read-only SEARCH_BEST, and the new fields got their own refused and accepted writes.
- **Threshold hold not caught.** The first register_writes_in_locked wrote H1_SCALE before the other writes, and each later write clocked the threshold pipeline one step. The copy whose control gate had no hold after a write therefore passed. H1_SCALE is now the last write, and that copy fails.
