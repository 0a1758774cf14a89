# Logic

gumtap_logic turns the lane's 4-bit captures into 16-bit words, trains every code of the lane on live traffic and checks PRBS7 once it is trained. It is synthesisable SystemVerilog in rtl/, one module a file, listed in elaboration order as RTL_FILES in rtl/rtl.mk. Everything runs on clk100 except the capture side of the gearbox, which runs on clk400.

| File | Contents |
|---|---|
| gumtap_logic.sv | top, output flops to the lane |
| gumtap_reset_sync.sv | asynchronous assert, synchronous release, one per clock |
| gumtap_clock_gate.sv | clock gate, the kit's cell in synthesis |
| gumtap_gearbox.sv | 400 MHz capture and handoff to clk100 |
| gumtap_word_stats.sv | usable samples, sign sums and correlations of one word |
| gumtap_sequencer.sv | states, time-outs and FAIL causes |
| gumtap_offset_cal.sv | trim search of the six slicers |
| gumtap_sar.sv | nine-step binary search of a 9-bit code |
| gumtap_adapt.sv | coarse level search, LMS on levels, h2 and the sliding tap |
| gumtap_lms_tap.sv | up/down accumulator and code of one tap |
| gumtap_sliding_search.sv | correlations at lags 2 to 9, placement and tie detection |
| gumtap_thresholds.sv | threshold codes, saturated |
| gumtap_prbs7_checker.sv | PRBS7 checker |
| gumtap_regs.sv | register block |

Every code that reaches the lane leaves through a flop on control_clk, a gated copy of clk100, so the codes only change on a rising edge of clk100. reg_rdata is combinational on reg_addr. Only the gearbox's clk100 side, the PRBS7 checker and a few control flops run on clk100 itself, and everything else runs on gated copies of it (Clock gating and power).

## Gearbox

The lane launches rx_data and rx_err on the falling edge of clk400, and the gearbox takes them on the rising edge into the top nibble of two 16-bit shift registers. Each clk400 cycle shifts the registers down by four, so bit 0 is always the oldest bit. Because every capture starts on an even bit, bit 0 of the word and every even position is an even-half sample whatever the word boundary.

clk100 flops take the whole data shift register on every rising edge of clk100. The word they take is the last four captures, launched one clk400 period (2.5 ns) earlier, so consecutive words are contiguous for every one of the four divider phases. A capture counter sets word_valid once four captures have been made after reset. The statistics take their own copy of the data and error words on adapt_clk, on the same edges, and the error word goes nowhere else.

The handoff assumes the following:

- clk100 rises on a rising edge of clk400 from the same divider, and at the logic's flops the two edges stay within the hold margin of the shift register (its clock to Q). Static timing must treat clk100 as clk400 divided by 4 (a generated clock, or two clocks with a common origin), so that the path from the shift register to the clk100 flops is timed in one clk400 period and held against the coinciding edge.
- Nothing else crosses between the two clocks. Each clock has its own reset synchroniser.

## Word statistics

A sample is usable for LMS when its own bit is 1 and the bit before it matches the half's level pattern: an even bit after a 1 (level h0+h1), an odd bit after a 0 (level h0-h1). The history is the previous word, so every lag up to 16 is available at every bit, across the word boundary. For each word the statistics give:

- the ones among the eight even and eight odd decisions and error signs (calibration);
- the usable samples of each half and how many of them had the error sign 1 (levels);
- sums of s(e) s(d[n-p]) for p = 2 to 9, with s(x) = 2x - 1 (search), of which p = 2 feeds h2 and p = hs_pos + 3 feeds the sliding tap;
- for every pair of lags in 2 to 9 and each half, whether the two decisions agreed and whether they differed on a usable sample (tie detection).

Every count is a balanced tree of small adders, and a sign sum is twice the agreements less the usable count. The statistics take two clk100 stages, counts first and sign sums second, because the popcount trees and the subtraction do not fit in one cycle at the slow corner.

## Sequencer

After reset the sequencer waits in RESET. An accepted write to CTRL restarts it from RESET, which clears the tap codes, trims, levels and position. With run set it goes on through the states below, and with run clear it stays in RESET with those codes at zero. ctle_code is not cleared. It keeps its value (4 after reset, or the last code loaded) and changes only in LOAD. A timer counts clk100 cycles from the entry of each state, and a state that is still in place when the timer reaches its time-out register ends in FAIL with cause 1. LOCKED and FAIL have no time-out and hold until CTRL is written.

| State | Code | Does | Leaves when |
|---|---|---|---|
| RESET | 0 | clears tap codes, trims, levels, position (ctle_code kept) | run set, words valid, 4 cycles after entry |
| LOAD | 1 | drives ctle_code from the CTLE register | 32 cycles after entry |
| CAL | 2 | cal_en, h2_code and hs_code held at 0, trim search | the search ends (FAIL cause 2 if a trim is at -256 or 255) |
| ADAPT | 3 | coarse level search, then LMS on both levels and h2 | ADAPT_SAMPLES usable samples after the coarse search (FAIL cause 4 if a level or h2 is at its rail) |
| SEARCH | 4 | correlations over 2048 usable samples, LMS continues | ranking ends (FAIL cause 3 if ambiguous, sliding tap left off if no echo reaches the floor) |
| TRACK | 5 | LMS on levels, h2 and the sliding tap (unless it was left off) | TRACK_SAMPLES usable samples (FAIL cause 4 if a level, h2 or hs is at its rail) |
| LOCKED | 6 | codes frozen, or adapting if CTRL.keep_adapt | CTRL write |
| FAIL | 7 | codes held, cal_en low, cause in STATUS | CTRL write |

The ctle_code output changes only in LOAD, so a write to the CTLE register during training takes effect at the next run.

## Offset calibration

CAL asserts cal_en, which nulls both summer inputs, and holds h2_code and hs_code at zero. Phase A forces both mux_latches to slicer A (cal_force = 1). The A slicers of both halves are then seen in rx_data (even and odd positions) and the two error slicers in rx_err, so four trims are searched together. Phase B forces slicer B (cal_force = 2) and searches the two B trims.

Each trim is a binary search over -256 to 255 that starts at 0. A decision of 1 means the nulled input is above code x LSB plus the slicer's offset, so a majority of ones among 64 decisions (8 words of 8) keeps the trial bit and the code rises. Eight words are thrown away after every trial code. They cover the output flops, the thdac's settling (about 20 ns), the slicers, the history and capture flops, the gearbox and the two stages of the statistics. The trim ends within one LSB below the code where the decisions split. A trim that ends at -256 or 255 cannot be told from one beyond the range, so it is a calibration failure.

## Thresholds

| Output | Code |
|---|---|
| thr_e_a, thr_o_a | h1_data + trim |
| thr_e_b, thr_o_b | -h1_data + trim |
| thr_e_x | level_even + trim_e_x |
| thr_o_x | level_odd + trim_o_x |

The levels are counted in error-slicer codes, and h1 is half their difference. Behind the summer the error slicers' LSB is about 1.8 times that of the data slicers on the slicer blocks alone, because their trip includes the kickback of A and B (model notes). The data slicers therefore take h1_data = (level_even - level_odd) x H1_SCALE / 32, rounded to nearest (half up), where H1_SCALE is the ratio of the two LSBs in sixteenths. Without the scale, A and B would carry 0.55 of h1, which on a channel with h1 near 50 mV leaves them 22 mV short.

The difference, the product with the rounding constant, a clamp to -512..511 and the sums each have their own flop, so A and B follow a level change four clk100 cycles later. Every sum saturates to -256..255 and never wraps, and the clamp does not change any saturated result because the trims lie within -256..255. h1 is held at zero through CAL and the coarse level search, so the data slicers decide at their trims while the levels are still far off.

## Adaptation

The data levels can lie 150 to 260 codes from zero. Sign-sign LMS from zero would need one accumulator period per code, so ADAPT first bisects both levels together. Each of nine steps waits eight words, then takes the majority of the error signs of at least 64 usable samples per half, and raises the level when most samples were above it. The result is the median of the summer output on the half's pattern, which is also where LMS settles.

LMS then runs on every usable sample, with e the error sign of that sample:

- level (of the sample's half) += s(e)
- h2 += s(e) s(d[n-2])
- hs += s(e) s(d[n-p]), p = hs_pos + 3 (TRACK and later, and only when the search placed the tap)

Each tap sums its updates in a signed accumulator. When the accumulator has reached +threshold or -threshold, the code steps one LSB up or down on the next word and the accumulator restarts from that word's sum. Deciding on the registered accumulator keeps the adder and the compare out of series. h2 and hs run from -31 to 31 and leave as sign-magnitude codes, and a positive code cancels a positive cursor. Codes stop at their rails, and a rail at the end of ADAPT or TRACK is FAIL cause 4. The sliding tap starts adapting four cycles into TRACK, after hs_pos has passed its output flop and the word statistics.

## Sliding-tap search

SEARCH waits eight words and then sums c_p, the correlation of s(e) with s(d[n-p]) for p = 2 to 9, over 2048 usable samples. h2 has been adapted in ADAPT, so c_2 is close to zero. A residual cursor of the same sign as the main cursor gives a positive c_p.

The echo of two like connector discontinuities (both low in impedance) has a negative centre lobe on a positive main cursor and positive side lobes of 0.36 to 0.8 of the centre. The search therefore expects a polarity, negative by default and positive when SEARCH_FLOOR bit 15 is set, with s = -1 or +1 to match. For each candidate p = 3 to 8 it forms the curvature t(p) = 2 c_p - c_(p-1) - c_(p+1). The score of p is s t(p) when c_p itself has the sign s and s t(p) is positive, and 0 otherwise. The tap is placed at the largest score.

- The curvature, not c_p alone, is used because the smooth post-cursor tail after the CTLE can be as large at 3 UI as an echo at 8 UI, while only the echo stands out from its neighbours.
- The sign of the curvature keeps the ranking from treating a side lobe like the centre. A side lobe is a peak of the other sign, so its signed curvature is negative.
- The gate on c_p's own sign removes the remaining case, a cursor of the other sign that sits in a dip between two larger side lobes or tail cursors. A side lobe of the opposite sign can never score, however large it is.

After the sums are complete, the candidates go one a cycle through a short pipeline (selection, sum of the neighbours and the sign of c_p, difference, signed score, compare with the two best so far). The negation of the signed score is a 16-bit adder like the magnitude it replaced, so no stage gained an adder.

Every search ends in exactly one of three ways, judged in this order:

| End | When | Then |
|---|---|---|
| ambiguous | the winner's lag is tied to another lag on the usable samples (at any score), or the winner reaches the floor in SEARCH_FLOOR bits 11:0 and leads the runner-up by less than SEARCH_MARGIN | FAIL cause 3, nothing placed |
| off | no candidate scored, or the winner is untied and under the floor | STATUS bit 10 set, hs_code held at 0 and hs_pos at 0, on to TRACK and LOCKED |
| placed | the winner reaches the floor and leads by SEARCH_MARGIN or more | hs_pos set, hs adapted in TRACK |

"Reaches the floor" is SEARCH_BEST >= SEARCH_FLOOR bits 11:0, both halved, and "leads by less than the margin" is SEARCH_BEST - SEARCH_SECOND < SEARCH_MARGIN, both on the unhalved scores. model/placement.py holds the same rule on the model's counts (twice the registers), and the Python LMS of the model uses it.

The floor handles a channel without echo. Its tail still has a winner, and with a clear lead when the other lags score 0, so the margin alone would place the tap on the tail. Under the floor no echo stands out of the tail, and the lane carries data without the sliding tap, so the search leaves the tap off and training goes on. A channel must not be refused for having no echo. The margin only judges a winner that has reached the floor, because a lead among scores under it says nothing about an echo. A tie is ambiguous at any score, because it comes from the data pattern (PRBS7) and not from the channel, and training must then be repeated on random data. The default of the floor is sized under Defaults.

STATUS bit 10 is set at the end of the ranking and cleared with the codes in RESET, so every CTRL write clears it within two cycles. The sequencer keeps adapt_sliding low while it is set, in TRACK and in LOCKED with keep_adapt.

A tie is what PRBS7 (x^7 + x^6 + 1) does to the search. On a usable sample d[n] = 1 and d[n-1] is fixed, so d[n-6], d[n-7] and d[n-8] are one variable up to sign, and c_6 = -c_7 exactly. With a side lobe of the echo next to them, the score of one of these lags can still lead by well over a margin set for noise. For every pair of lags and each half the search counts the words in which the two decisions agreed and the words in which they differed. A pair with fewer than three words of either kind in either half is tied. Counting words rather than setting a flag keeps one decision error from hiding a tie. On PRBS31 every pair sees both relations within the first few words.

SEARCH_BEST and SEARCH_SECOND hold the two largest scores, halved, and SEARCH_RESULT holds the winner and whether it was tied, so a failed search, or one that left the tap off, can be read back.

## PRBS7 checker

The checker works on whole words and needs no alignment. While unlocked it seeds its seven-bit state from the last seven received bits of each word, predicts the next word with d[n] = d[n-6] xor d[n-7], and locks after two consecutive words are predicted exactly. An all-zero seed never counts, because it is the generator's stuck state. Once locked it runs free on its own prediction, so a single bit error is counted once (a self-synchronising checker would count it three times). Acquisition compares each word as it arrives (no mismatch at all). The count and the loss of lock work on the difference word from a flop, so a word's errors reach the count two cycles after the word, and the count saturates at 65535. A word with five or more errors drops lock one cycle after it, and the next word is then handled as if lock had dropped on time: it reseeds the state and is not counted. STATUS bit 9 therefore falls one clk100 cycle later than the word that lost lock. The count is cleared by a write of 0 to PRBS_ERRORS and by any CTRL write. STATUS bit 9 shows lock.

## Registers

All registers are 16 bits on reg_clk, clk100 gated by reg_we, so they take a clock edge only for a write. Every address of the 5-bit space is in use. A write to a read-only register, or a value outside a field's range, leaves every register unchanged and sets STATUS bit 8. Bit 8 stays set until STATUS is written (with any value). Signed codes read sign-extended to 16 bits.

| Address | Name | Access | Reset | Range | Contents |
|---|---|---|---|---|---|
| 0x00 | CTRL | rw | 0 | 0 to 3 | bit 0 run (a write restarts from RESET), bit 1 keep_adapt |
| 0x01 | STATUS | ro, write clears bit 8 | 0 | | bits 2:0 state, 7:4 FAIL cause, 8 refused write, 9 checker locked, 10 sliding tap left off by the search (bit 3 reads 0) |
| 0x02 | CTLE | rw | 4 | 0 to 7 | CTLE boost code, applied in LOAD |
| 0x03 | H2 | ro | 0 | | h2_code as driven (sign-magnitude) |
| 0x04 | HS | ro | 0 | | hs_code as driven (sign-magnitude) |
| 0x05 | HS_POS | ro | 0 | | sliding position, 0 to 5 for 3 to 8 UI |
| 0x06 | LEVEL_EVEN | ro | 0 | | even data level (h0+h1), threshold codes |
| 0x07 | LEVEL_ODD | ro | 0 | | odd data level (h0-h1) |
| 0x08 to 0x0d | TRIM_E_A, TRIM_E_B, TRIM_E_X, TRIM_O_A, TRIM_O_B, TRIM_O_X | ro | 0 | | calibration trims |
| 0x0e | PRBS_ERRORS | rw | 0 | 0 only | checker error count, a write of 0 clears it |
| 0x0f | SEARCH_BEST | ro | 0 | | largest score, halved (counts) |
| 0x10 | SEARCH_SECOND | ro | 0 | | second largest score, halved |
| 0x11 | TIMEOUT_RESET | rw | 64 | 1 to 65535 | time-out of RESET (cycles) |
| 0x12 | TIMEOUT_LOAD | rw | 128 | 1 to 65535 | time-out of LOAD |
| 0x13 | TIMEOUT_CAL | rw | 512 | 1 to 65535 | time-out of CAL |
| 0x14 | TIMEOUT_ADAPT | rw | 4096 | 1 to 65535 | time-out of ADAPT |
| 0x15 | TIMEOUT_SEARCH | rw | 1536 | 1 to 65535 | time-out of SEARCH |
| 0x16 | TIMEOUT_TRACK | rw | 4096 | 1 to 65535 | time-out of TRACK |
| 0x17 | SEARCH_MARGIN | rw | 32 | 0 to 4095 | least lead of the winner's score, halved (counts) |
| 0x18 | LEVEL_STEP | rw | 16 | 1 to 1023 | accumulator threshold of the levels |
| 0x19 | H2_STEP | rw | 16 | 1 to 1023 | accumulator threshold of h2 |
| 0x1a | HS_STEP | rw | 16 | 1 to 1023 | accumulator threshold of the sliding tap |
| 0x1b | ADAPT_SAMPLES | rw | 8192 | 1 to 65535 | usable samples of LMS in ADAPT |
| 0x1c | TRACK_SAMPLES | rw | 8192 | 1 to 65535 | usable samples of TRACK |
| 0x1d | SEARCH_RESULT | ro | 0 | | bits 2:0 winner (0 to 5), bit 3 winner tied |
| 0x1e | SEARCH_FLOOR | rw | 976 | bits 11:0 and 15 (bits 14:12 zero) | least score of a winner, halved (counts), in bits 11:0, and bit 15 set when the echo's centre lobe is expected positive |
| 0x1f | H1_SCALE | rw | 23 | 0 to 63 | error-slicer LSB over data-slicer LSB, in sixteenths |

## Defaults

On random data a bit is usable with probability 1/4, so a word carries 4 usable samples on average (2 per half). One clk100 cycle is 16 UI. The budget is the specification's 200,000 UI (12,500 cycles) from the run bit to settled taps.

| State | Work | Cycles | Time-out |
|---|---|---|---|
| RESET | 4 cycles after entry, words valid | 5 | 64 |
| LOAD | fixed wait | 33 | 128 |
| CAL | 2 phases x 9 steps x (8 + 8 words) | 290 | 512 |
| ADAPT | 9 steps x (8 + about 32 words for 64 per half), then 8192 / 4 | about 2,410 | 4096 |
| SEARCH | 8 + 2048 / 4 + 11 ranking | about 530 | 1536 |
| TRACK | 8192 / 4 | about 2,050 | 4096 |
| Total | | about 5,320 (85,000 UI) | 10,432 (166,912 UI) |

Codes freeze in LOCKED, so every tap is final from the lock. The time-outs add up to 166,912 UI, so a training that does not fail has locked within the budget even on traffic with half the usual density of usable samples (the ADAPT and TRACK time-outs are twice their nominal length).

The accumulator thresholds set speed against wander. With a threshold of 16 and a correlation of 0.2 between the error sign and the data, a tap moves one LSB per 16 / (4 x 0.2) = 20 cycles, so a full swing of 31 codes takes about 620 cycles. This is well inside the 2048 cycles of LMS in ADAPT and TRACK. At the optimum the sign-sign loop wanders by about 1 to 2 LSB. The levels need no fast path after the coarse search, which leaves them within a few codes.

SEARCH_MARGIN only guards against near ties, because ties from the pattern itself are caught by the tie detection whatever the winner's margin. We ran the logic on the link model with the tt parameter set that the logic bench uses and its bring-up CTLE code (7). These figures come from the model. With the echo at 5 and 8 UI and four seeds each, the echo's cursor won seven of the eight searches with leads of 4 to 110 counts, and the one wrong winner (lag 4 for the echo at 5 UI) led by 25 counts. The echo's side lobe next to the centre and the positive tail make the two lags nearly equal there. A margin of 32 counts turns the wrong winner and the closest true one into an ambiguous search and places the rest. A margin of 128 counts, our first value, made every one of these eight searches ambiguous. These figures are from the excess rule. With the signed rule every placed echo at tt, ss code 6 and ff led its runner-up by 403 counts or more (run folders under search/final2).

The floor must pass the smallest echo to be placed and stop the tail of the channel without echo. We trained the RTL on the link model with the model bench's trainings (PRBS31, seed 1, echo at 3 to 8 UI and the channel without echo) on parameter sets of the present blocks at tt, ss and ff (run folders under search/train1). SEARCH_BEST read:

| Corner, CTLE code | Smallest echo placed (echo at) | Channel without echo (winner) |
|---|---|---|
| tt, 7 | 1382 (8 UI) | 327 (cursor 3) |
| ss, 6 | 1304 (7 UI) | 765 (cursor 3) |
| ff, 7 | 1142 (8 UI) | 0 (no lag scored) |
| ss, 7 | 1280 (8 UI), and cursor 3 at 1171 with the echo at 7 UI | 1219 (cursor 3) |

The two cases that bound the floor are the tail at ss code 6 and the echo at 8 UI at ff, so we trained them again with seeds 2 to 6 (run folders under search/seeds). Over the six seeds the tail at ss code 6 scored 717 to 937 counts (mean 823) and the echo at 8 UI at ff 1013 to 1218 (mean 1140). The echo at 7 UI at ss code 6 scored 1169 to 1314, and at tt the tail 327 to 489 and the echo at 8 UI 1287 to 1382 (seeds 1 to 3).

The default of 976 counts lies midway between the highest tail and the lowest echo that we saw, and within 5 counts of midway between the two means. The curvature has six times the variance of one correlation over 2048 samples, so a score (halved) has a noise of about sqrt(6 x 2048) / 2 = 55 counts rms, and the seeds spread by 72 to 78 counts rms. The floor is therefore about two standard deviations from either mean, and a training at ss code 6 without echo, or at ff with the echo at 8 UI, can still end on the wrong side. The two scores differ by the ratio of the cursors themselves (14.6 mV of curvature for the tail against 20.2 mV for the echo in the model notes' study), so a longer search is the way to more margin. At 4096 samples the gap between the means would grow to about three standard deviations each way. At ss code 7 the tail at 3 UI (-11.5 mV) scores as high as the echoes, and no floor separates them. That code breaks the tail budget at 3 UI, and the bring-up code at ss is to move to 6.

H1_SCALE is the ratio of the error slicers' LSB behind the summer to the data slicers' LSB on the slicer blocks alone, each fed from 200 ohm. Behind the shared summer the data slicers' trip grows as the error slicer's does, so this ratio is not shown to put A and B at h1 in the lane. The model's parameter sets give 3.161 / 1.740 mV = 1.817 at tt, 2.919 / 1.708 mV = 1.709 at ss and 2.604 / 1.541 mV = 1.689 at ff. The default of 28 (1.75) lies within 3.7% of that ratio at every corner, which on an h1 of 52 mV is 1.9 mV, or 1.1 data-slicer LSB. A finer step would not help, because the spread comes from the corners. On the redrawn summer the fresh-clone CI run (commit 01b4f7b, lane bench slicer blocks and rx_half fixture, schematic) gives 3.026 / 1.740 mV = 1.739 at tt, 2.218 / 1.310 mV = 1.693 at ss and 3.590 / 2.220 mV = 1.617 at ff, because the slicers' input LSB follows the summer's output common mode. The default of 28 is then within 0.6%, 3.4% and 8.2%, which on an h1 of 52 mV at ff would leave A and B 4 mV (1.9 data-slicer LSB) beyond it. A part that is characterised can have its own ratio written.

On the extracted summer with 4.5 um load fingers the model's block simulations (make model-params at tt and the same runs at ss and ff on commit 39b6883, run folder final) give 2.565 / 1.780 mV = 23.1 sixteenths at tt, 1.798 / 1.310 mV = 22.0 at ss and 3.165 / 2.220 mV = 22.8 at ff. The reset value is now 23, within 4.7% of that ratio at every corner, where 28 lay 18 to 21% above. The routed logic was rerun on it (make flow). The logic bench's large-h1 case on the regenerated parameter set leaves A and B within 2.8 data-slicer LSB of h1 (tolerance 4).

## Known limits

We trained the logic on the link model with the model bench's own trainings (PRBS31, seed 1, 300,000 UI) on parameter sets of the present blocks, at the bring-up code of each set and at code 6 for ss (run folders under search/final2). These are model figures with the real RTL.

| Corner, CTLE code | Placed cursor, echo at 3 to 8 UI | cursor_hits | settle_ui | ambiguous_misses |
|---|---|---|---|---|
| tt, 7 | 3, 4, 5, 6, 7, 8 | 6 | 81,920 | 0 |
| ss, 6 | 3, 4, 5, 6, 7, 8 | 6 | 80,384 | 0 |
| ff, 7 | 3, 4, 5, 6, 7, 8 | 6 | 81,920 | 0 |
| ss, 7 | FAIL 4 (on 3), 4, 5, 6, FAIL 3, 8 | 4 | 300,000 | 1 |

At ss code 7 the tail at 3 UI is -11.5 mV, and two cases fail there:

- Echo at 3 UI: cursor 3 holds the echo and the tail, beyond the sliding DAC's full scale, so hs ends at -31 and TRACK ends in FAIL cause 4.
- Echo at 7 UI and no echo: the tail's score at 3 UI (1171 and 1219 counts) is as large as an echo's. With the echo at 7 UI it ties the echo (1150 counts) and the search is ambiguous, and without echo it passes the floor and the tap is placed on cursor 3.

Both are gone at code 6, where the tail is -6.1 mV.

The floor is about two standard deviations of a score's seed-to-seed spread from both the tail at ss code 6 and the echo at 8 UI at ff (see Defaults), so a small share of trainings on those two channels can still end on the wrong side of it. A tail over the floor gets the sliding tap on cursor 3, and an echo at 8 UI under it is left uncancelled, with LOCKED and STATUS bit 10 set. Before the tap could be left off, that echo ended in FAIL cause 3 and a retry.

The polarity in SEARCH_FLOOR must match the channel. With the default (negative) on a channel whose echo has a positive centre, the search places the echo's negative leading lobe (see Failures met).

A data level beyond 255 codes cannot be reached by a 9-bit threshold. Such a level ends at its rail and ADAPT ends in FAIL cause 4.

## Lint and synthesis

`make rtl-lint` reads the kit's typical Liberty as black boxes and every file with Yosys's read_slang and SYNTHESIS defined, so the clock gate is the kit's cell, elaborates gumtap_logic, runs proc and fails on any latch or any problem that `check` finds, then runs `synth -top gumtap_logic` to show that the design maps. The same sources compile in Icarus with -g2012. Icarus prints "constant selects in always_* processes are not fully supported" for a few part-selects. That only widens the sensitivity list and does not change the result.

The logic needs its adders built by ABC for the clock period, not from the platform's full-adder cells. A sky130_fd_sc_hd full adder takes about 0.8 ns from carry in to carry out at the slow corner, so a ripple chain of 14 bits fills a clk100 cycle on its own. We ran the kit's stock OpenROAD flow to clock tree synthesis as a trial (slow and fast corners, clk400 at 2.5 ns and clk100 at 10 ns with a common origin, input delays of 0.3 ns after the falling edge of clk400). With the platform's adder map the slow corner was 2.1 ns short. With ADDER_MAP_FILE left empty, as in the stock gcd design, the final RTL met setup with 0.63 ns of slack and hold with 0.14 ns (11,048 cells, 99,235 um2 of cells). The worst setup path there is the clk400 to clk100 handoff, behind a delay cell that the hold repair inserted because the clk100 tree reached its flops about 1 ns after the clk400 tree (slow corner). The clk100 logic on its own reported a minimum period of 8.8 ns. The flow should therefore clear ADDER_MAP_FILE and keep the two clock trees balanced.

The signed search, the floor and the h1 scale were first checked without the kit's flow. As a rough check, the two changed modules alone were mapped by Yosys and ABC to the slow library (ss, 100 C, 1.60 V) and buffered by OpenROAD's repair_design, without wires, placement or sizing (run folder search/sta). The worst paths are adders that were already there, the subtraction of the neighbours in the search (10.0 ns) and h1 into the B thresholds (9.0 ns), not the score stage or the product. The same check on the previous RTL puts its worst paths on the same adders at 9.2 and 8.5 ns, so the difference is the spread of ABC's mapping of one ripple adder, which sizing in the real flow should absorb.

## Place and route

`make flow` (flow/run.sh) takes the logic through the stock OpenROAD flow for sky130hd, from synthesis with read_slang to detailed routing and the final timing report, into build/flow. It stops there, because the flow's own `make lvs` fails as installed, so no GDS is merged. The design configuration (flow/config.mk) and the constraints (flow/gumtap_logic.sdc) are our own, and the flow's platform and scripts are used as installed.

- The flow repairs and reports at two corners, ss at 100 C and 1.60 V (slow) and ff at -40 C and 1.95 V (fast), with a hold margin of 0.1 ns.
- ADDER_MAP_FILE is empty, as the trial to clock tree synthesis showed.
- Every cell is padded by two sites in global placement and one in detailed placement. Without padding the detailed router still had 5,531 violations (mostly met1 shorts at pin access) after its second pass, at about 6 minutes a pass.
- After the trees are built, flow/balance_clocks.tcl puts clkbuf_16 cells ahead of the clk400 root until its latency at the slow corner matches clk100's (five were needed), and only then runs the flow's timing repair. Unbalanced, clk100 reached its registers 0.95 ns after clk400 at the slow corner and hold repair put 43 buffers into the gearbox handoff. Balanced, it needed 13, all on the rx_data and rx_err inputs.

The SDC times clk400 (2.5 ns) and clk100 (10 ns) as related clocks. The lane's figures in it come from flow/lane_timing.py on the transistor lane's waves of the run folder full1/gumtap/spec/lane, at 50% of each corner's vdd over tt, ss and ff:

| Figure | tt | ss | ff | In the SDC |
|---|---|---|---|---|
| clk100 rise after the nearest clk400 rise (ps) | 0.3 | 0.6 to 0.8 | 0.2 to 0.3 | source latency of clk100, 0.2 early, 0.8 late |
| rx_data and rx_err crossing after the falling clk400 edge (ps) | 113 to 135 | 134 to 164 | 85 to 102 | input delay, 85 min, 164 max |

The register port has a fifth of the clk100 period on each side (2.0 ns max, 0.5 ns min in, 0 ns min out), rst_n is a false path, and every delay is derated by 5% early and late at both corners.

The routed result with the four clock gates (run folder gating2, `make flow` on the RTL of commit 17d7803, reports in gating2/repo/build/flow):

| Figure | slow | fast |
|---|---|---|
| Worst setup slack (ns) | 0.109 | 1.290 |
| Worst hold slack (ns) | 0.227 | 0.124 |
| Gearbox handoff (word, statistics copy), setup / hold slack (ns) | 0.420 / 0.524 | 1.804 / 0.132 |
| Clock gating check at the four gates, setup / hold slack (ns) | 2.129 / 1.577 | 7.148 / 0.843 |
| Register clock latency, clk100 / clk400 (ns) | 1.91 to 2.27 / 2.05 to 2.31 | 0.74 to 0.89 / 0.79 to 0.89 |
| Total power, the tool's default activity (mW) | 20.6 | 29.8 |

- The worst setup path at the slow corner is the register port, reg_addr through the read multiplexer to reg_rdata, which has 2 ns of input delay and 2 ns of output delay.
- The clock tree builder takes each gate's output as a clock net of its own (644 sinks behind train_clk, 564 behind adapt_clk, 195 behind reg_clk, 150 behind control_clk, 73 on clk100 directly) and delays the clk100 register tree to match them. Eight clkbuf_16 cells balance clk400 against it.
- The worst clock gating check is control_gate's setup at the slow corner, from the state decode, and reg_gate's hold, from the reg_we port.
- The router and the antenna check left no violation.
- The logic has 11,960 cells with 114,510 um2 of cell area, without taps and fill, on a die of 261,714 um2.
- Power with the activity of the logic bench is in Clock gating and power.
- The place and route took 25 minutes on two cores. Earlier runs without the gates took 34 minutes, about half of it in the detailed router, so CI does not run the flow. `make flow` ends by recording the figures of its reports in flow/result.txt, with a SHA-256 digest of the RTL files, the flow's own files and the inputs of the simulated activity, and the flow bench reads that record. Only a change to the RTL or the flow's own files reruns place and route, and a change to the benches reruns the waveforms and the power reports alone. The bench fails when the record is missing or unreadable, lacks a figure, or was made for other inputs, and the recording fails when a report is missing or older than its inputs.

## Clock gating and power

Calibration, the sliding-tap search, the word statistics and LMS have work only while the sequencer trains. The register block has work only on a write, and the sequencer, the thresholds and the output flops only while the engines run or after a write. Four latch-based gates (gumtap_clock_gate.sv) stop their clocks otherwise. Each is the kit's integrated gate sky130_fd_sc_hd__dlclkp_1 in synthesis and a latch and an AND in Icarus. The latch is open while clk100 is low, so an enable that changes after a rising edge reaches the gate before the next one, and the flow times it as a clock gating check.

| Gated clock | Drives | Enabled |
|---|---|---|
| train_clk | gumtap_offset_cal (with its six SARs), gumtap_sliding_search | every state but LOCKED and FAIL, and the first cycle after them |
| adapt_clk | the gearbox's word copy for the statistics, gumtap_word_stats, gumtap_adapt (coarse search, SARs, four LMS taps) | as train_clk, and in LOCKED while CTRL.keep_adapt is set |
| reg_clk | gumtap_regs | reg_we |
| control_clk | gumtap_sequencer, gumtap_thresholds, the output flops to the lane | adapt_clk's enable or reg_we, and the four cycles after either |

Only the gearbox (clk400 and its clk100 word), the PRBS7 checker, the reset synchronisers and three control flops (training_held and the four-bit settle shift register) stay on ungated clocks. They are what mission mode needs.

- The enables are decoded from the sequencer's state, so they open in the first cycle of RESET after a CTRL write. RESET's clear then reaches every engine as it does without the gates, and the trained codes are cleared as before.
- The enables close one cycle after the state leaves training (a flop, training_held). An engine that a time-out left busy then takes its abort into FAIL, so cal_force and the engines' state end as they would ungated.
- Trained codes (trims, levels, h2, hs, position, search results) are held in their flops while the clocks are stopped. The outputs to the lane come from them through the control_clk flops, so nothing the lane sees changes.
- The thresholds are a pipeline of four flops from the levels, the trims and H1_SCALE to the codes. control_clk therefore stays open for four cycles after the last adapt_clk edge and after every write, so the last level and a write of H1_SCALE in LOCKED reach A and B. In LOCKED without a write, control_clk is stopped.
- The sequencer moves out of LOCKED or FAIL only on a CTRL write, which opens control_clk through reg_we. With keep_adapt it is clocked in LOCKED, as before.
- The statistics take their word from their own flops on adapt_clk, so their adder trees hold still while the clock is stopped and the checker's word no longer drives them. When the gate opens after a restart, the first word they count is the one held from before, in RESET, where nothing reads it.
- The sequencer counts usable samples only in ADAPT after its coarse search and in TRACK, where the count is read. It used to count in every later state as well.

keep_adapt can only change with a CTRL write, which is a restart, so the statistics never reopen in LOCKED on stale words.

The logic bench checks the gates (logic bench notes): no gated edge in FAIL, none in LOCKED over 32,768 UI of PRBS7 while the checker counts injected errors, none in LOCKED over 8,192 UI without a write, exactly one reg_clk edge for each write in LOCKED with A and B following a new H1_SCALE, and with keep_adapt adapt_clk on every edge and the LMS accumulators moving.

### Power with simulated activity

`make flow` ends by measuring power on the routed netlist with the activity of two simulations of the logic bench (logic bench notes, Waveforms for power): training, from reset to the first LOCKED, and mission mode, 32,768 UI of PRBS7 in LOCKED. The RTL waveforms do not name the routed netlist's pins, so flow/activity.py moves them onto it, and flow/power.tcl reads the result with read_vcd into OpenSTA and reports power at the slow and fast Liberty corners with the final SPEF.

- Each flop's output takes its register bit. Synthesis names every flop after its register, with the flat bit index.
- The driver of every net that kept an RTL name takes that signal, and the input ports take theirs.
- The clock trees follow their roots (clk100, clk400 and each gate's output) through buffers and inverters.
- A register with a flop beyond its RTL width has been re-encoded by synthesis (the search's phase became one-hot), and it is left out whole. A register re-encoded at its own width would not be caught this way.

OpenSTA propagates the activity from these pins through the combinational cells. The annotation covers the flops well and the combinational pins only through that propagation:

| Annotated by the waveforms | Training | Mission mode |
|---|---|---|
| Flops | 1,536 of 1,664 (92.3%) | 1,536 of 1,664 (92.3%) |
| Cell output pins | 1,901 of 11,774 (16.1%) | 1,901 of 11,774 (16.1%) |

The flops that are left out are the correlations of the search (search.corr, 112 flops, an unpacked array that Icarus does not dump), the search's candidate pipeline positions (12, also unpacked) and the search's one-hot phase. The flow bench fails when OpenSTA annotates another number of pins than activity.py wrote, because a name that did not match would otherwise drop out silently.

| Routed logic, run folder gating2 (`make flow` on the RTL of commit 17d7803, reports in gating2/repo/build/flow) | slow | fast |
|---|---|---|
| Power, the tool's default activity (mW) | 20.6 | 29.8 |
| Power in training, simulated activity (mW) | 19.8 | 28.8 |
| Power in mission mode, simulated activity (mW) | 3.14 | 4.47 |
| Energy per bit at 1.6 Gb/s, training (pJ/bit) | 12.4 | 18.0 |
| Energy per bit at 1.6 Gb/s, mission mode (pJ/bit) | 1.96 | 2.79 |

In mission mode the whole IP at 1.6 Gb/s, the analog lane at ff (22.61 pJ/bit, lane bench, extracted summer, other leaves schematic) with the logic at the fast corner, comes to 25.40 pJ/bit against the 28 pJ/bit limit. With the lane at ss (17.42 pJ/bit) and the logic at the slow corner it is 19.38 pJ/bit. The logic's share at fast may grow to 5.39 pJ/bit (8.6 mW) before the limit is reached.

The reports are build/flow/reports/sky130hd/gumtap_logic/base/7_power_training.rpt and 7_power_mission.rpt, with the coverage in build/activity, and `make flow` records them:

| Key in flow/result.txt | Figure |
|---|---|
| power_slow_mw, power_fast_mw | power with the tool's default activity |
| power_train_slow_mw, power_train_fast_mw | power in training |
| power_mission_slow_mw, power_mission_fast_mw | power in mission mode |
| annotated_train_flops_pct, annotated_train_drivers_pct | share of flops and of cell output pins annotated in training |
| annotated_mission_flops_pct, annotated_mission_drivers_pct | the same in mission mode |

These are OpenSTA's figures on the routed netlist and its extracted SPEF with simulated activity, not from a transistor simulation. Training takes about 85,000 UI (53 us), so the mission-mode figure is the one that lasts.

The figure with the tool's default activity is kept for comparison with earlier runs, but it is no measure of the gates. Without waveforms the gates' enables take a default activity like every other net, and the figure rose from 28.3 mW (gates alone) to 31.9 mW at slow when the held inputs were added, while both simulated figures fell.

The routed logic has 11,960 cells (114,510 um2 of cell area) and met timing with no routing or antenna violation (Place and route). The inputs of the waveforms are in the digest of flow/result.txt, except the link model's code, which makes the captures. A change there that moves the training calls for `make flow` by hand.

We measured the gates in two steps. With the clocks gated alone (run folder gating/flow_gated) mission mode drew 11.74 mW at slow and 16.91 mW at fast, training 21.72 and 31.59 mW. Setting the activity of the gearbox's word flops to zero in mission mode took the slow figure to 5.66 mW, so about 5.8 mW went into the statistics' trees (and the small PRBS7 checker) switching on the live word behind a stopped clock. The held inputs took mission mode to 7.8 mW with no change to any logic bench figure. The routed logic before the gates drew 29.6 mW at slow with the default activity (19 pJ/bit), and no simulated figure exists for it.

With the two training gates and the held inputs (run folder gating, RTL of commit f2aeb9e) mission mode drew 7.82 mW at slow and 11.28 mW at fast, 7.1 pJ/bit at fast and 29.7 pJ/bit for the whole IP with the lane at ff, over the limit. We split that run's report by instance (report_power per cell at fast, each combinational cell charged to the flops its output reaches, analysis scripts in run folder gating2/analysis) and found three large consumers that mission mode does not need:

- The PRBS7 checker's logic drew 3.0 mW of the 11.3 mW, 2.3 mW of it in the popcount that feeds the count. The word and the prediction come from different flops, and OpenSTA takes their activities as independent, so the difference of two equal words toggled as if it were random and the adder tree multiplied that. In silicon the tree would also glitch on the skew between the two. The count and the loss of lock now take the difference from a flop, whose activity comes from the waveforms (PRBS7 checker).
- The ungated clk100 tree and the registers on it drew about 2.2 mW in the tree and 0.9 mW in the register block's flops alone, which were clocked every cycle. The register block, the sequencer, the thresholds and the output flops now have their own gates, and 73 registers remain on clk100 itself.
- The buffer trees of the gearbox's word into the statistics drew about 0.8 mW, although the statistics' inputs were held at zero. The statistics now take their own copy of the word on adapt_clk.

The logic bench gave the same figures as before on every earlier case (run folder gating2/logic_final), and the three changes took mission mode to 3.14 mW at slow and 4.47 mW at fast. The checker's count and loss of lock are one clk100 cycle later than before. A comparison of the old and the new checker in Icarus on 200,000 words of PRBS7 with single and burst errors, clears and gaps in word_valid (run folder gating2/checker_equiv) found the new count always equal to the old one a cycle earlier, and lock equal except in the cycle after each of the 2,423 losses of lock.

What remains in mission mode, from the same split of the new run (fast corner, 4.47 mW):

| Consumer | mW | Share |
|---|---|---|
| clk400 clock tree (38 sinks) | 1.10 | 24.6% |
| Gearbox capture shift registers on clk400 (data, error, counter) | 0.94 | 21.0% |
| clk100 clock tree up to the gates and to its 73 registers | 0.77 | 17.2% |
| Eight clkbuf_16 cells that balance clk400 against clk100 | 0.75 | 16.9% |
| PRBS7 checker, flops and logic | 0.53 | 11.9% |
| Gearbox word flops on clk100 | 0.17 | 3.8% |
| Everything else (hold buffers, synchronisers, gates, word port) | 0.21 | 4.7% |

The clk400 side is now 2.8 mW, or 62%. Its error shift register is used by the statistics alone, so a gate on clk400 for it, and cheaper balance cells, are the next steps if the budget tightens.

## Failures met

- An instance named checker stopped read_slang, because checker is a SystemVerilog keyword. It is now prbs_checker.
- Icarus refused a sign extension written as a replication with a variable array index, and nested packed selects with a loop variable as the outer index. Correlations are now signed unpacked arrays, and the pair logic is built from generate blocks.
- A latch written as always_comb with a missing else did not show up as a latch cell in Yosys with read_slang, but as a combinational loop. The lint target therefore fails on `check -assert` as well as on latch cells.
- On a stand-in link with PRBS7 and an echo at 6 UI, the excess of lag 6 led lag 7 by about 160 counts, because the echo's side lobe at 5 UI breaks the symmetry of the tied lags. The search placed the tap instead of failing. We added the tie detection described above, after which every PRBS7 case with the echo at 6 or 7 UI ended ambiguous. On the link model at tt the leads were larger still (410 counts with the echo at 6 UI, 152 at 7 UI), and both searches ended ambiguous on the tie alone.
- The first SEARCH_MARGIN of 128 counts came from the noise of a correlation over 2048 samples. On the link model it made the searches with the echo at 5 and 8 UI ambiguous even where the echo's cursor won, so the default is now 32 counts (see Defaults).
- SEARCH_RESULT first read the tie flag straight from the counters, which are empty after reset, so it read "tied" before any search. The flag is now registered at the end of the ranking and cleared with the codes.
- The sliding tap adapted from the first cycle of TRACK, while hs_pos was still on its way through the output flop, so its first sums used the old lag. The tap now starts four cycles into TRACK.
- A trial run of the kit's OpenROAD flow showed the statistics far too slow at its first timing repair: every sign sum was a running sum over the sixteen bits, a chain of sixteen adders. The sums became popcount trees. A trial to clock tree synthesis then missed by 1.0 ns from the word flops through the popcount, the subtraction and the hs_pos selection. The statistics now take two stages, and the discarded words after a code change went from four to eight to keep the margin for the thdac's settling.
- The next trial missed by 2.1 ns from the candidate register through the selection of the correlations and the sum of the neighbours (a multiplexer and a 16-bit ripple adder). The ranking now gives the selection its own stage. The LMS accumulator (addition, then compare) and the sample counters of the sequencer and the search (addition, then compare) were changed at the same time, so that each compares a registered value.
- On a stand-in link whose tail at 3 UI (+6 mV) opposes the echo's centre lobe there (-14 mV), the side lobe at 4 UI ends up larger than the net cursor at 3 UI, and the search places the tap at 4. This followed from the excess rule, and it is the reason for the budget on the residual tail at 3 UI. With the polarity gate the positive side lobe at 4 UI can no longer win.
- The excess |2 c_p - c_(p-1) - c_(p+1)| discarded the echo's polarity. The positive side lobes of the echo (0.36 to 0.8 of its centre) scored nearly as high as the centre, with runner-up over winner of 0.90 to 0.99 on the model's cursors (tt 5 UI, ss 5 and 7 UI, ff 8 UI), so those searches ended ambiguous or on the leading lobe. The search now ranks the signed curvature of the lags that have the expected sign (see Sliding-tap search). Ranked that way, the model's cursors place every echo from 3 to 8 UI at tt, ss and ff (model notes, Attempts on the sliding-tap placement).
- On the channel without echo at tt the search locked on cursor 3 with a sliding code of -1. Its excess (327 counts) led the runner-up (246) by more than the margin, while every echo placement scored 1386 to 1809. The search now also needs the winner to reach SEARCH_FLOOR.
- With the floor in place, a winner under it ended training in FAIL cause 3, so the channel without echo was refused (logic bench, SEARCH_BEST 327 against 976, run folder search/signoff-logic), and at 2 Gb/s the logic reported FAIL while the lane carried its 162 bits without error with the tap off (lane_2g, CI 2ab6c63). A winner under the floor now leaves the sliding tap off with STATUS bit 10 set, and training goes on to TRACK and LOCKED. The logic bench's channel without echo locks with the tap off (SEARCH_BEST 315, run folder search/tapoff-logic2), PRBS7 with the echo at 6 UI still ends in FAIL cause 3 on the tie (SEARCH_BEST 2496, over the floor), and the echo at 5 UI with SEARCH_MARGIN at 4095 ends in FAIL cause 3 on the margin (logic bench notes, Results).
- The data slicers took h1 in error-slicer codes, whose LSB behind the summer is about 1.8 times theirs, so A and B carried 0.55 of h1. With H1_SCALE written to 16 (the old behaviour) the logic bench's large-h1 case ends with A and B 13.7 data-slicer LSB short of +-51.7 mV, and with the default of 28 within 0.7 LSB (run folder search/side).
- A positive echo (the nominal echo mirrored from cursor 2 on) with the polarity left at its default locks on cursor 4, the echo's negative leading lobe (best 1214 against 1126 counts, run folder search/side). The polarity bit must therefore match the channel's discontinuities. With bit 15 set the same link places cursor 5.
- With the clocks gated alone, mission mode still drew 11.7 mW at slow on simulated activity, about 5.8 mW of it in the statistics' adder trees, which took the live word from the ungated gearbox behind their stopped clock (run folder gating/flow_gated). Their inputs are now held at zero while adapt_clk is stopped, and mission mode draws 7.8 mW.
- The first mapping of the waveforms onto the netlist gave the search's phase flops the RTL's bits, while synthesis had re-encoded that register as one-hot (five flops for three bits). A register with a flop beyond its RTL width is now left out whole.
- flow/power.tcl first captured report_power with its command in braces, which the capture evaluates outside the script's scope, so $corner was unknown and the report came out empty. The command is now built with list, and the flow bench fails on a report without a total at each corner.
- With the training gates alone, mission mode still drew 11.3 mW at fast, over the 8.6 mW that the energy limit leaves the logic (run folder gating). The PRBS7 checker's popcount, the ungated clk100 registers and the statistics' word buffers were the largest parts. The checker's difference is now registered, the register block, the sequencer, the thresholds and the output flops are gated, and the statistics take a gated word copy, and mission mode draws 4.47 mW at fast (run folder gating2).
