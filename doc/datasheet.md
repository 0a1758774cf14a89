# gumtap datasheet

gumtap is a half-rate NRZ receiver lane for SKY130 at 1.8 V. It receives 1.6 Gb/s from two pads and delivers 16-bit words at 100 MHz. The analog lane (spice/rx_lane.spice) holds the pads, a 2 x 50 ohm termination, a CTLE and two half-rate paths. Each half has a current-mode summer with an h2 DAC and a sliding-tap DAC, an unrolled h1 with two StrongARM data slicers, and an error slicer for sign-sign LMS. A latch history feeds the taps, and a 4-bit deserialiser hands the decisions and error signs over at 400 MHz. The logic (rtl/, top gumtap_logic) calibrates the slicer offsets, trains the levels, h2 and the sliding tap, places the sliding tap on the echo's cursor, builds the 16-bit words and checks PRBS7.

The lane is designed for a link between cards in a rugged stack joined by board-to-board stacking connectors. Two low-impedance connector pairs trap an echo, and the sliding tap cancels one cursor chosen from 3 to 8 UI. The lane recovers no clock. Its four 800 MHz clock phases are inputs, and the phase of ck0 against the data is set outside the IP.

## Block diagram

```
 driver --> 100 nF --> channel --> inp, inn
                                      |
 rx_lane (spice/rx_lane.spice)        v
   rx_pad x 2 --> rx_term, 2 x 50 ohm --> CTLE (ctle_c0..2) --+--> even half, clocked by ck0
                                                               +--> odd half, clocked by ck180
   each half: summer (h2 DAC, sliding DAC) --> slicers A, B, E --> mux_latch (h1 unrolled)
   history chains (ck0, ck180) --> h2_d, and slide_mux (hs_pos) --> retiming flop --> hs_d
   history chains --> capture on the falling edge of clk400 --> rx_data0..3, rx_err0..3
   ck90 --> div --> clk400, clk100
                                      |
 gumtap_logic (rtl/)                  v
   gearbox --> word[15:0], word_valid --> PRBS7 checker
           --> word statistics --> sequencer, offset calibration, LMS, sliding-tap search
   registers (reg_addr, reg_wdata, reg_we, reg_rdata) <--> sequencer
   codes (ctle_code, h2_code, hs_code, hs_pos, thr_*, cal_en, cal_force) --> rx_lane
```

The mux_latch of each half passes slicer A when the other half's latest decision was 1 and slicer B when it was 0. The summer's h2 DAC takes history position 2, and the sliding DAC takes the position that hs_pos selects.

## Operating conditions

| Condition | Value |
|---|---|
| Supply (vdd) | 1.8 V within 5% |
| Temperature | -40 to 125 C |
| Locked corners | tt (1.8 V, 27 C), ss (1.71 V, 125 C, res and cap high), ff (1.89 V, -40 C, res and cap low) |
| Data rate | 1.6 Gb/s NRZ (UI 625 ps) |
| Clocks | ck0, ck90, ck180, ck270 at 800 MHz, in quadrature |
| Reference current | 50 uA into iref |
| Coupling | AC, 100 nF per leg at the driver |
| Training pattern | PRBS31 or random data |

The benches drive each clock phase from 50 ohm with 50 ps edges. ck0 rises at the model link's sampling phase less the slicers' sampling delay (113.5, 138.8 and 88.1 ps at tt, ss and ff, lane bench, in CI 01b4f7b on the summer's schematic and again in CI 2ab6c63 on the extracted summer). The bench driver gives 800 mVppd into 100 ohm with 100 ps edges and holds zero differential through the operating point.

## Ports

### rx_lane

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | line inputs, terminated on chip by rx_term (100 ohm differential, common mode about 1.1 V) |
| vdd, vss | supply | 1.8 V and ground |
| iref | in | 50 uA reference current into the bias cell |
| rst_n | in | asynchronous reset of the divider, active low, released on a ck90 edge inside |
| ck0, ck180 | in | slicer clocks of the even and odd halves (high evaluates), which also clock the odd and even history chains |
| ck90 | in | divider clock |
| ck270 | in | buffered into a dummy load, so that the four phases see equal loads |
| ctle_c0 to ctle_c2 | in | CTLE boost code, binary, c0 is bit 0, code 7 gives the most boost |
| h2_s, h2_m0 to h2_m4 | in | h2 tap, sign and magnitude, m0 is the LSB, a positive code cancels a positive cursor |
| hs_s, hs_m0 to hs_m4 | in | sliding tap, coded as h2 |
| hs_pos0 to hs_pos2 | in | sliding position, binary, 0 to 5 selects cursor 3 to 8 (6 and 7 also select cursor 8) |
| thr_e_a0 to thr_e_a8, thr_e_b0 to thr_e_b8, thr_e_x0 to thr_e_x8 | in | thresholds of the even half's slicers A, B and error slicer, 9-bit two's complement, bit 8 is the sign |
| thr_o_a0 to thr_o_a8, thr_o_b0 to thr_o_b8, thr_o_x0 to thr_o_x8 | in | the same for the odd half |
| cal_en | in | nulls the CTLE's input for offset calibration |
| cal_fa, cal_fb | in | force both mux_latches to slicer A (cal_fa wins) or to slicer B |
| rx_data0 to rx_data3 | out | decisions, launched on the falling edge of clk400, bit 0 is the oldest and always an even bit |
| rx_err0 to rx_err3 | out | error signs, rx_err(i) belongs to rx_data(i) |
| clk400 | out | ck90 divided by 2 |
| clk100 | out | ck90 divided by 8, rises with clk400 |

Every code input is a static CMOS level. In reset clk400 and clk100 are low, and their first rise comes on the third ck90 edge after rst_n is released. clk100 stops while rst_n is low, so rst_n must come from an asynchronous reset and never from logic that needs clk100 to leave reset.

### gumtap_logic

| Port | Dir | Width | Clock | Meaning |
|---|---|---|---|---|
| clk400 | in | 1 | | from rx_lane clk400 |
| clk100 | in | 1 | | from rx_lane clk100 |
| rst_n | in | 1 | async | active low, synchronised inside for each clock |
| rx_data | in | 4 | clk400 | from rx_lane rx_data0 to rx_data3, taken on the rising edge |
| rx_err | in | 4 | clk400 | from rx_lane rx_err0 to rx_err3 |
| reg_addr | in | 5 | clk100 | register address |
| reg_wdata | in | 16 | clk100 | write data |
| reg_we | in | 1 | clk100 | write enable, sampled on the rising edge |
| reg_rdata | out | 16 | | read data, combinational on reg_addr |
| ctle_code | out | 3 | clk100 | to ctle_c0 to ctle_c2, changes only in LOAD |
| h2_code | out | 6 | clk100 | to h2_s (bit 5) and h2_m0 to h2_m4 (bits 0 to 4) |
| hs_code | out | 6 | clk100 | to hs_s and hs_m0 to hs_m4, as h2_code |
| hs_pos | out | 3 | clk100 | to hs_pos0 to hs_pos2 |
| thr_e_a, thr_e_b, thr_e_x | out | 9 each | clk100 | to the even thresholds, saturated two's complement |
| thr_o_a, thr_o_b, thr_o_x | out | 9 each | clk100 | to the odd thresholds |
| cal_en | out | 1 | clk100 | to cal_en, high in CAL |
| cal_force | out | 2 | clk100 | bit 0 to cal_fa, bit 1 to cal_fb |
| word | out | 16 | clk100 | received bits, bit 0 is the oldest, even positions are even-half samples |
| word_valid | out | 1 | clk100 | high once four captures have been made after reset |
| prbs_errors | out | 16 | clk100 | PRBS7 error count, as register PRBS_ERRORS |
| status | out | 16 | clk100 | as register STATUS |

Every code output leaves through a clk100 flop, so the lane's codes change only on a rising edge of clk100. A new word appears on every clk100 cycle, and consecutive words are contiguous. The constraints (flow/gumtap_logic.sdc) time clk100 as clk400 divided by 4 with a common origin, so the path from the gearbox's clk400 shift register to its clk100 flops is timed in one clk400 period. They assume the port timing below, and the routed logic meets it at the slow and fast corners (Performance).

| Ports | Timing assumed | Min | Max |
|---|---|---|---|
| clk100 | rise after the coinciding clk400 rise (source latency) | 0.2 ps | 0.8 ps |
| rx_data, rx_err | input delay after the falling edge of clk400 | 85 ps | 164 ps |
| reg_addr, reg_wdata, reg_we | input delay after the rising edge of clk100 | 0.5 ns | 2.0 ns |
| reg_rdata | output delay, the host's share before the next rising edge of clk100 | 0 ns | 2.0 ns |

The clk100 offset and the rx_data and rx_err delays were measured at 50% of vdd on the transistor lane's waves at tt, ss and ff (flow/lane_timing.py on run folder full1/gumtap/spec/lane). rx_data and rx_err cross 113 to 135 ps, 134 to 164 ps and 85 to 102 ps after the falling clk400 edge at tt, ss and ff. The host drives the register port from clk100 and reads reg_rdata one period after the address, and each side takes a fifth of the period. rst_n is not timed, because it asserts asynchronously and each clock's synchroniser releases it. The inputs are driven by a sky130_fd_sc_hd__buf_2 and every output carries 10 fF.

## Registers

All registers are 16 bits on clk100. A write to a read-only register, or of a value outside the accepted writes, changes no register and sets STATUS bit 8 (refused write), which stays set until STATUS is written. Signed codes read sign-extended. One clk100 cycle is 10 ns (16 UI).

| Address | Name | Access | Reset | Accepted writes | Fields |
|---|---|---|---|---|---|
| 0x00 | CTRL | rw | 0 | 0 to 3 | bit 0 run, bit 1 keep_adapt (LMS stays on in LOCKED), and an accepted write restarts the sequencer from RESET and clears PRBS_ERRORS |
| 0x01 | STATUS | ro, write clears bit 8 | 0 | any | bits 2:0 state, bits 7:4 FAIL cause, bit 8 refused write, bit 9 PRBS7 checker locked, bit 10 sliding tap off (no echo above the search floor), other bits 0 |
| 0x02 | CTLE | rw | 4 | 0 to 7 | bits 2:0 CTLE code, applied in LOAD |
| 0x03 | H2 | ro | 0 | none | bits 5:0 h2_code as driven (bit 5 sign) |
| 0x04 | HS | ro | 0 | none | bits 5:0 hs_code as driven (bit 5 sign) |
| 0x05 | HS_POS | ro | 0 | none | bits 2:0 sliding position, 0 to 5 for cursor 3 to 8 |
| 0x06 | LEVEL_EVEN | ro | 0 | none | even data level (h0 + h1) in error-slicer codes, signed 9 bits |
| 0x07 | LEVEL_ODD | ro | 0 | none | odd data level (h0 - h1), signed 9 bits |
| 0x08 | TRIM_E_A | ro | 0 | none | trim of the even slicer A, signed 9 bits |
| 0x09 | TRIM_E_B | ro | 0 | none | trim of the even slicer B, signed 9 bits |
| 0x0a | TRIM_E_X | ro | 0 | none | trim of the even error slicer, signed 9 bits |
| 0x0b | TRIM_O_A | ro | 0 | none | trim of the odd slicer A, signed 9 bits |
| 0x0c | TRIM_O_B | ro | 0 | none | trim of the odd slicer B, signed 9 bits |
| 0x0d | TRIM_O_X | ro | 0 | none | trim of the odd error slicer, signed 9 bits |
| 0x0e | PRBS_ERRORS | rw | 0 | 0 only | PRBS7 error count, saturates at 65535, a write of 0 clears it |
| 0x0f | SEARCH_BEST | ro | 0 | none | bits 13:0 largest search score, halved (counts) |
| 0x10 | SEARCH_SECOND | ro | 0 | none | bits 13:0 second largest score, halved (counts) |
| 0x11 | TIMEOUT_RESET | rw | 64 | 1 to 65535 | time-out of RESET (clk100 cycles) |
| 0x12 | TIMEOUT_LOAD | rw | 128 | 1 to 65535 | time-out of LOAD (clk100 cycles) |
| 0x13 | TIMEOUT_CAL | rw | 512 | 1 to 65535 | time-out of CAL (clk100 cycles) |
| 0x14 | TIMEOUT_ADAPT | rw | 4096 | 1 to 65535 | time-out of ADAPT (clk100 cycles) |
| 0x15 | TIMEOUT_SEARCH | rw | 1536 | 1 to 65535 | time-out of SEARCH (clk100 cycles) |
| 0x16 | TIMEOUT_TRACK | rw | 4096 | 1 to 65535 | time-out of TRACK (clk100 cycles) |
| 0x17 | SEARCH_MARGIN | rw | 32 | 0 to 4095 | bits 11:0 least margin of the winner over the runner-up, halved (counts) |
| 0x18 | LEVEL_STEP | rw | 16 | 1 to 1023 | bits 9:0 LMS accumulator threshold of the levels |
| 0x19 | H2_STEP | rw | 16 | 1 to 1023 | bits 9:0 LMS accumulator threshold of h2 |
| 0x1a | HS_STEP | rw | 16 | 1 to 1023 | bits 9:0 LMS accumulator threshold of the sliding tap |
| 0x1b | ADAPT_SAMPLES | rw | 8192 | 1 to 65535 | usable samples of LMS in ADAPT |
| 0x1c | TRACK_SAMPLES | rw | 8192 | 1 to 65535 | usable samples of TRACK |
| 0x1d | SEARCH_RESULT | ro | 0 | none | bits 2:0 winner (0 to 5 for cursor 3 to 8), bit 3 winner tied to another lag |
| 0x1e | SEARCH_FLOOR | rw | 976 (0x03d0) | bits 14:12 zero | bits 11:0 least score of a winner, halved (counts), bit 15 set when the echo's centre lobe is expected positive |
| 0x1f | H1_SCALE | rw | 23 | 0 to 63 | bits 5:0 error-slicer LSB over data-slicer LSB, in sixteenths |

The data slicers take h1 = (LEVEL_EVEN - LEVEL_ODD) x H1_SCALE / 32, rounded to nearest. A sets its threshold at h1 plus its trim, B at -h1 plus its trim, and each error slicer at its half's level plus its trim. The default of 23 (1.44) comes from the model's block simulations on the extracted summer with 4.5 um load fingers, which give error- and data-slicer LSBs of 2.565 and 1.780 mV at tt, 1.798 and 1.310 mV at ss and 3.165 and 2.220 mV at ff, a ratio of 23.1, 22.0 and 22.8 sixteenths (make model-params and the same block simulations at ss and ff on commit 39b6883, run folder final). The data-slicer LSB in this ratio is read on the slicer blocks alone, each fed from 200 ohm, and the error slicer's behind the shared summer. The default is therefore not shown to put A and B at h1 in the lane. The logic bench's large-h1 case on that parameter set leaves A and B within 2.8 data-slicer LSB of h1. A characterised part can have its own ratio written.

## Bring-up

1. Apply vdd, iref and the four clock phases, and hold rst_n low on rx_lane and gumtap_logic together. Release it once the clocks run.
2. Write CTLE with the recommended code (below), because its reset value is 4.
3. Leave SEARCH_FLOOR bit 15 clear for an echo from two like low-impedance discontinuities (negative centre lobe). Set it for a channel whose echo has a positive centre lobe.
4. Send PRBS31 or random data, and write CTRL = 0x0001.
5. Poll STATUS until the state is LOCKED (6) or FAIL (7). On FAIL, read the cause and the search registers, then write CTRL again to retry. LOCKED with STATUS bit 10 set is a normal lock (see below).
6. For a PRBS7 check after LOCKED, send PRBS7, write 0 to PRBS_ERRORS, wait for STATUS bit 9 and read PRBS_ERRORS.

The sequencer times every training state in clk100 cycles from its entry. A state still in place when its timer reaches its TIMEOUT register ends in FAIL with cause 1. With run clear the sequencer waits in RESET with the taps and thresholds at zero, and LOCKED and FAIL hold until CTRL is written.

| State | Code | Does | Leaves when | Time-out (cycles, default) |
|---|---|---|---|---|
| RESET | 0 | clears codes, trims, levels and position | run set, words valid, 4 cycles after entry | 64 |
| LOAD | 1 | drives ctle_code from CTLE, waits for the CTLE to settle | 32 cycles after entry | 128 |
| CAL | 2 | cal_en high, taps at 0, binary search of the six trims | the search ends | 512 |
| ADAPT | 3 | coarse search of both levels, then LMS on the levels and h2 | ADAPT_SAMPLES usable samples after the coarse search | 4096 |
| SEARCH | 4 | correlations over 2048 usable samples, placement of the sliding tap (or tap left off), LMS continues | the ranking ends | 1536 |
| TRACK | 5 | LMS on the levels, h2 and the sliding tap (unless it was left off) | TRACK_SAMPLES usable samples | 4096 |
| LOCKED | 6 | codes frozen, or still adapting with CTRL bit 1 | CTRL write | none |
| FAIL | 7 | codes held, cal_en low, cause in STATUS | CTRL write | none |

| Cause | Meaning |
|---|---|
| 1 | time-out of a training state |
| 2 | a trim ended at -256 or 255 at the end of CAL |
| 3 | ambiguous search: the winner is tied to another lag, or it reaches the floor in SEARCH_FLOOR and is ahead of the runner-up by less than SEARCH_MARGIN |
| 4 | a level or h2 at its rail at the end of ADAPT, or a level, h2 or the sliding tap at its rail at the end of TRACK |

A training without a failure takes about 5,320 cycles (53 us, 85,000 UI) on random data, and the time-outs add up to 10,432 cycles (104 us, 166,912 UI). Codes freeze in LOCKED, so every tap is final at the lock.

When no lag scores as high as SEARCH_FLOOR, the channel shows no echo that stands out of its own tail. The search then leaves the sliding tap off (HS reads 0, HS_POS 0) and sets STATUS bit 10, and training goes on through TRACK to LOCKED. The lane carries data with the levels, h1 and h2 trained, and this is not a fault. A channel without an echo locks this way. On a channel that does have an echo near 5 UI, bit 10 means that its echo scored under the floor and is not cancelled, so the eye is smaller than with the tap placed. The bit is cleared by the next write to CTRL.

Training on PRBS7 ties the lags at 6 to 8 UI, so a search won at one of them ends in FAIL cause 3, while a winner at 3 to 5 UI is not tied and is placed. Train on PRBS31 or random data. FAIL holds the codes, so after cause 3 the lane keeps the levels, h1 and h2 as trained so far, with the sliding tap at zero. No figure in this datasheet comes from that state.

### Recommended CTLE code

The model bench picks the bring-up code as the code with the largest trained eye among those whose tail at 3 UI stays within half the echo at 8 UI. These are the codes of CI fd27398 (model on the extracted summer), whose tails and budgets are in the Performance table.

| Corner | Code | Codes in budget | Tail at 3 UI against its budget (mV) |
|---|---|---|---|
| tt | 5 | 4, 5 | -1.17 / 3.87 |
| ss | 4 | 3, 4 | -3.29 / 4.70 |
| ff | 7 | 6, 7 | -0.54 / 3.24 |

The CTLE's degeneration unit is 288 fF. With the earlier 206 fF unit the zero at code 7 sat 37% higher at ff than at tt (low poly resistance and MIM capacitance), the tail at 3 UI was positive and over budget at every code there, and the bench fell back to code 7 (CTLE notes, Tail at 3 UI at ff). Higher codes over-equalise at tt and ss.

## Channel

The lane was designed for the channel model in channel/ (channel/params.toml, channel/channel.spice), generated from one parameter file.

| Item | Value |
|---|---|
| Trace | 40 in of 50 ohm stripline, 160.3 ps/in, lumped skin and dielectric loss |
| Connector pairs | j1 and j4 at 42 ohm (40 ps), j2 and j3 at 22 ohm (100 ps), lossless |
| Stub | 0.5 in open, at the receiver side of j3 |
| Echo | j2 and j3, 9 in apart, centre lobe 5.00 UI after the main peak at the pads |
| SDD21 at 800 MHz | -14.00 dB for the trace alone, -15.45 dB for the nominal channel |
| Echo at the pads (nominal) | centre lobe -4.17 mV between side lobes of +4.20 and +0.93 mV, main peak 136.1 mV |
| Placements | echo card of 5.15 to 14.71 in puts the centre lobe at 3 to 8 UI |

The echo's centre lobe is negative between two positive side lobes, because both echo connectors are lower in impedance than the line. In the lane bench's former pulse-response runs at the summer output (tt, CTLE code 7, schematic, channel notes) the nominal echo's centre lobe is -13.0 mV, and cursor 5 samples -12.1 mV of it against a main cursor of 267 mV.

## Performance

Every figure below names its source and its run. CI fd27398 is the fresh-clone CI run (`.ci/run`, which calls `signoff run` at the locked corners) on that commit. In it every bench that contains a summer (lane, lane_2g, model, slicer, thmem, slide_mux and posmap) simulated the summer's extracted netlist, with its 4.5 um load fingers, and every other leaf as its schematic. Rows that name another run (the summer's own rows, the gain deck, the BER estimate) were not repeated in it.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s on the trained codes (bits compared) | 0 (162) | 0 (162) | 0 (162) | 0 (at least 127 bits) | lane bench, extracted summer, other leaves schematic, CI fd27398 |
| Eye height at the summer output, at the slicer clock edges (mV) | 380.4 | 417.2 | 361.9 | at least 40 at ss with the summer extracted | lane bench, extracted summer, other leaves schematic, CI fd27398 |
| Model eye for the same codes, bits and instants (mV) | 382.1 | 415.0 | 362.6 | none | lane bench, model, CI fd27398 |
| Model eye against the transistor eye (%) | 0.46 | -0.54 | 0.19 | at most 20 | lane bench, extracted summer, other leaves schematic, CI fd27398 |
| Energy of the analog lane with clock buffers (pJ/bit) | 19.91 | 17.45 | 22.67 | at most 28 at tt | lane bench, extracted summer, other leaves schematic, CI fd27398 |
| Energy of the whole IP in mission mode, lane plus routed logic (pJ/bit) | | 19.42 | 25.46 | at most 28 at ss and ff (project row) | lane bench, CI fd27398, with the logic's power at the flow's slow (ss) and fast (ff) corner from `make flow` on 17d7803 |
| Energy of the whole IP in training (pJ/bit) | | 29.84 | 40.66 | none | same |
| Supply current of the analog lane at its operating point (mA) | 13.83 | 12.57 | 15.24 | none | lane bench, extracted summer, other leaves schematic, CI fd27398 |
| Mean pad differential over the compared bits (mV) | -5.4 | -5.8 | -4.9 | -10 to 10 | lane bench, extracted summer, other leaves schematic, CI fd27398 |
| rx_err and bit-0 order errors (bits) | 6 | 1 | 7 | 0 | lane bench, extracted summer, other leaves schematic, CI fd27398 |
| Sliding position placed by the logic in the lane, echo's cursor | 5, 5 | 5, 5 | 5, 5 | equal | lane bench, model, CI fd27398 |
| Sampling phase with a model BER estimate under 1e-12 (UI) | about -0.36 to +0.37 | not made | not made | none | model bench, model, CI fd27398 (extracted summer) |
| CTLE boost at 800 MHz over DC, code 7 (dB) | 13.1 | 12.0 | 12.6 | at least 7 | ctle bench, schematic, CI fd27398 |
| Differential input return loss to 800 MHz (dB) | -23.0 | -17.6 | -19.9 | at most -10 | input bench, schematic, CI fd27398 |
| rx_term DC resistance, inp to inn (ohm) | 99.8 | 118.6 | 83.9 | 80 to 120 | resmult bench, schematic, CI fd27398 |
| Pad common mode (V) | 1.102 | 1.047 | 1.157 | none | resmult bench, schematic, runs resmult/out-resmult-tt, -ss, -ff |
| Slicer offset after trim, worst of 20 mismatch samples (mV) | 4.79 | 6.40 | 8.18 | at most 12 | slicer bench, extracted summer, other leaves schematic, CI fd27398 |
| Threshold memory, +150 mV history less -150 mV history (mV) | 1.25 | 0.47 | 0.63 | -3 to 3 | thmem bench, extracted summer, other leaves schematic, CI fd27398 |
| Summer main tail margin, lowest (mV) | 224.8 | 56.7 | 413.5 | at least 0 | summer bench, extracted layout, run rload/summer-signoff |
| Summer output common mode (V) | 1.363 to 1.364 | 1.315 to 1.318 | 1.421 | 1.2 to 1.5 | summer bench, extracted layout, run rload/summer-signoff |
| Sliding DAC full scale (mV) | 45.98 | 44.43 | 45.81 | at least 36 | summer bench, extracted layout, run rload/summer-signoff |
| Sliding DAC 16-cell bit margin (mV) | 208.5 | 120.2 | 231.4 | at least 0 | summer bench, extracted layout, run rload/summer-signoff |
| h2 settling, full-scale step, slower edge (ps) | 236.2 | 321.8 | 189.7 | at most 400 | summer bench, extracted layout, CI fd27398 (its h2 code flop is the sized dff) |
| h2 LSB at the summer output (mV) | 2.642 | 2.541 | 2.635 | none | summer bench, extracted layout, run rload/summer-signoff |
| Summer bandwidth with 55 fF per output (GHz) | 4.38 | 3.62 | 5.34 | none | gain deck, extracted layout, runs rload/drawn and rload/cur |
| Summer DC gain with 55 fF per output | 1.130 | 1.114 | 1.167 | none | gain deck, extracted layout, runs rload/drawn and rload/cur |
| Summer gain at 800 MHz with 55 fF per output | 1.106 | 1.078 | 1.152 | none | gain deck, extracted layout, runs rload/drawn and rload/cur |
| Summer and bias cell supply current (mA) | 2.35 | 1.86 | 2.93 | none | gain deck, extracted layout, runs rload/drawn and rload/cur |
| Sliding candidate margin to the sampling edge (ps) | 261.2 | 116.4 | 363.0 | at least 0 | slide_mux bench, extracted summer, other leaves schematic, CI fd27398 |
| slide_mux positions that do not select cursor hs_pos + 3 | 0 | 0 | 0 | 0 | posmap bench, extracted summer, other leaves schematic, CI fd27398 |
| Divider word-phase errors over 8 reset releases | 0 | 0 | 0 | 0 | div bench, schematic, CI fd27398 |
| Echo placements of 3 to 8 UI on which the trained tap lands | 6 | 6 | 6 | 6 | model bench, model with the real RTL, CI fd27398 |
| UI until every tap is within 2 LSB of final, worst placement | 80,640 | 81,664 | 72,192 | at most 200,000 | model bench, model with the real RTL, CI fd27398 |
| Search cases that did not end as they must (of 3: the channel without echo LOCKED with the sliding tap off, PRBS7 at 6 and 7 UI in FAIL cause 3) | 0 | 0 | 0 | 0 | model bench, model with the real RTL, CI fd27398 |
| Bring-up CTLE code | 5 | 4 | 7 | none | model bench, model, CI fd27398 |
| Tail at 3 UI against its budget at the bring-up code (mV) | -1.17 / 3.87 | -3.29 / 4.70 | -0.54 / 3.24 | tail under budget | model bench, model, CI fd27398 |
| PRBS7 model eye of the trained codes, with / without the sliding tap (mV) | 388.0 / 382.9 | 415.7 / 415.7 | 360.7 / 351.2 | none | model bench, model, CI fd27398 |
| Logic bench failures (of 30 cases) | 0 | | | 0 | logic bench, RTL in Icarus, CI fd27398 |
| Reset unknowns | 0 | | | 0 | reset bench, RTL in Icarus, CI fd27398 |

The model bench's block simulations in CI fd27398 also ran on the extracted summer, so every model figure above is on its block figures.

The BER estimate is taken at tt for the codes that the RTL trained with the echo at 5 UI. It assumes the summer's output noise of 0.74 mV rms, from .noise at the bring-up code, and 1% UI rms of jitter. It is an estimate from Gaussian noise and jitter, not a simulated error rate.

The summer's load fingers were shortened from 6 um to 4.5 um (about 415 ohm per side) in the schematic and the layout together, which brought the extracted output pole back near the schematic's (4.48, 3.63 and 5.55 GHz with 6 um fingers). The replica loop raises every tail and DAC current by the same ratio, so the output common mode and both LSBs stay where they were, while the gain falls. The lane's main cursor is 224.9, 238.4 and 173.8 mV at tt, ss and ff (lane bench, CI 2ab6c63), against 267, 306 and 206 mV on the summer's schematic with 6 um fingers in the fresh-clone CI run on 6cf05aa, and the eyes are lower by about as much (365.0, 371.4 and 281.8 mV against 434.0, 465.9 and 325.5 mV). At ss the bring-up code moved from 6 to 5. The summer alone draws about 2.87 mA at ff, over the plan's 2.5 mA budget for it.

### Routed logic

gumtap_logic is placed and routed by the kit's stock OpenROAD flow for sky130hd (flow/run.sh, `make flow`) at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, on the constraints given under Ports. Place and route take about 25 minutes on two cores, so CI does not run them. `make flow` records its figures in flow/result.txt with a digest of the RTL, the flow files and the benches that make the switching activity, and the flow bench in CI reads that record.

Four clock gates stop the logic that has no work. Calibration and the search are clocked only in training. Word statistics and LMS also stop in LOCKED and FAIL, unless CTRL bit 1 (keep_adapt) is set. The register block is clocked only on a write. The sequencer, the thresholds and the flops that drive the lane's codes run while a training engine works and for four clk100 cycles after a write, so a write of H1_SCALE in LOCKED reaches the A and B thresholds. The PRBS7 error count and the drop of STATUS bit 9 on a loss of lock come one clk100 cycle after the word that caused them.

| Figure | slow | fast | Limit | Source |
|---|---|---|---|---|
| Worst setup slack, clock gating checks included (ns) | 0.109 | 1.290 | at least 0 | flow, `make flow` on 17d7803 |
| Worst hold slack (ns) | 0.227 | 0.124 | at least 0 | flow, `make flow` on 17d7803 |
| Routing and antenna violations | 0 | | 0 | flow, `make flow` on 17d7803 |
| Timing derate, early and late (%) | 5 | 5 | at least 5 | flow, `make flow` on 17d7803 |
| Power in mission mode, LOCKED with PRBS7 traffic (mW) | 3.14 | 4.47 | | flow power with simulated activity |
| Energy in mission mode at 1.6 Gb/s (pJ/bit) | 1.96 | 2.79 | | same |
| Power in training, reset to LOCKED (mW) | 19.8 | 28.8 | | same |
| Energy in training at 1.6 Gb/s (pJ/bit) | 12.4 | 18.0 | | same |

The power comes from OpenSTA on the routed netlist and its parasitics, with the switching activity of two Icarus runs of the logic bench: training from reset to LOCKED, and 32,768 UI of PRBS7 traffic in LOCKED. The runs annotate 92% of the flops and 16% of the cell outputs, and the tool propagates activity to the other cells. The routed logic has 11,960 cells with 114,510 um2 of cell area, on a die of 261,714 um2. The whole IP's energy per bit, the analog lane plus the routed logic, is given with the corner figures.

### 2 Gb/s stretch

The lane bench also ran at tt at 2 Gb/s (GUMTAP_RATE=2e9, UI 500 ps, 1 GHz clock phases, clk400 at 500 MHz and clk100 at 125 MHz). At 2 Gb/s the echo's centre lobe lies 6.22 UI after the main peak, split over cursors 6 and 7, where the channel's tail cancels it, so no lag scores as high as the floor. In CI fd27398 the training therefore locked with the sliding tap off and STATUS bit 10 set, and the lane compared 162 PRBS7 bits without an error with an eye of 274.6 mV at the summer output (lane_2g bench, extracted summer, other leaves schematic). In CI 2ab6c63, before a winner under the floor left the tap off, the same training ended in FAIL cause 3. Its row (prbs_errors_2g) is a stretch and gates nothing. The logic's timing at 125 MHz is not proven, because the flow constrains clk400 at 2.5 ns.

The eye at the summer output (doc/eye_tt.png), the training trace (doc/model_training_tt.png) and the bathtub (doc/model_bathtub_tt.png) are drawn at tt from the lane and model benches of CI fd27398, on the extracted summer (lane/plot_eye.py, model/plots.py). `make channel` draws the channel's loss (channel/loss.png).

## Known limits

signoff/pending lists every item that is not met or not built:

- Error-sign order (lane_bus_order). The error slicer shares the summer output with both data slicers. Their kickback and the output's own slope after the clock edge move its trip with the previous bit, so 6, 1 and 7 of 162 error signs disagree with the summer output against the trained level at tt, ss and ff (CI fd27398). The model carries the error slicer's trip after a 0 and after a 1, so the logic trains the levels where the transistors trip, and the trained levels sit 4 to 14 mV above the summer output's own levels. The same runs gave no PRBS7 error.
- Slicer kickback (slicer_kickback). The kickback dips the summer output by about 15% at the sampling instant. H1_SCALE scales h1 by the ratio of the two LSBs (Registers), but the kickback itself is not reduced.
- Crossed corners (crossed_corners). `make crossed` on the CTLE's earlier 206 fF unit: at five of six crossings the lane is error-free over 162 bits with the tap on the echo, but the bus-order count misses at four, and at ss_rc_low the model's error-slicer search stops on a decision that falls back near its trip. The slicer bench's operating-point check voids the samples at three crossings (crossed-corner notes).
- Leaf budgets (block_budgets). At ss dff clock to q takes 129 ps against the plan's 120 ps, and the slicer decision more than 200 ps. mux_latch meets its 120 ps (117 ps).
- Multi-finger devices (nf_bins). mux_latch and slide_mux are drawn with single fingers. At ss and ff the multi-finger devices of clkbuf, div, ctle and summer still differ from single fingers by up to 15% near threshold.
- Slicer bench resolution (slicer_bench_resolution, slicer_loop_window). Near its trip a slicer's decision at ff depends on its earlier decisions over a band of several mV, so a trip read on a ramp moves with the ramp's levels. The operating-point check holds the replica loop within 30 mV of its reference, not 10 mV.
- Two sliding taps (second_sliding_tap). Not built. Room is kept for a second one in the summer and the search.
- The 2 Gb/s tap (lane_2g_tap). At 2 Gb/s the training locks with the sliding tap off (2 Gb/s stretch).
- CI time (ci_time). The fresh-clone CI run takes longer than its 30-minute aim (README).

Some limits of the training belong to the channel rather than to a row:

- The search floor lies about two standard deviations of a score's spread from both the tail at ss code 6 and the echo at 8 UI at ff, so a small share of trainings on those channels can end on the wrong side of it. The tail then gets the sliding tap on cursor 3, or the echo at 8 UI is left uncancelled in LOCKED with STATUS bit 10 set.
- SEARCH_FLOOR bit 15 must match the echo's polarity. With the default on a channel whose echo has a positive centre, the search places the echo's negative leading lobe.
- A data level beyond 255 error-slicer codes cannot be reached, and ADAPT then ends in FAIL cause 4.
