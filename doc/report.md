# Sliding-tap DFE: what gumtap carried over and what changed

The paper "Elimination of Highly Reflective Structures through Sliding Decision Feedback Equalization" (DesignCon 2019) studies an NRZ SerDes with a TX FFE, a multi-stage RX CTLE whose settings and AGC are tuned adaptively, and a DFE of 15 taps (section 4.1). Ten of the taps are fixed (h1 to h10) and five slide. The positions of the sliding taps adapt and need not be contiguous, and in the paper's IBIS-AMI study they converged to cursors 33, 34, 13, 12 and 15 (section 4.1). The channel has ruggedised stacking connectors at each end of about 5 in of low-loss board. Their low-impedance pins (the TDR dips to about 22 ohm) trap a reflection that arrives about 3 ns after the main cursor, which would take more than 35 fixed taps at 10 GT/s (section 3). The paper leaves the smooth tail to the CTLE and the bumpy reflection to the sliding taps, and gates the CTLE's adaptation while the location counter passes a position held by a sliding tap (section 2.2). It reports eye margins about 30% better with the sliding taps, against more power and complexity (section 5).

gumtap applies the same idea to a 1.6 Gb/s half-rate receiver lane in SKY130 at 1.8 V. Two fixed taps (h1 unrolled into the slicer thresholds, h2 as a current DAC) and one sliding tap at cursors 3 to 8 cancel the echo between two low-impedance connector pairs. The SystemVerilog logic trains every code on live traffic and builds 16-bit words at 100 MHz.

## Carried over, changed and not here

"CI run" below is the fresh-clone CI run on commit fd27398 (README). In it every bench that contains a summer simulated the summer's extracted layout, with its 4.5 um load fingers, and every other leaf its schematic.

| Item | Paper | gumtap | Status | Reason |
|---|---|---|---|---|
| Sliding taps on far ISI | fixed taps plus taps moved onto the reflection (section 2.2) | fixed h1 and h2, one sliding tap | carried over | |
| Division of labour | CTLE for the smooth tail, sliding taps for the reflection (section 2.2) | the bring-up CTLE code must keep the tail at 3 UI under half the echo at 8 UI, and the sliding tap takes the echo | carried over | |
| Channel | low-impedance connector pairs that trap an echo (section 3) | RLGC model with 22 ohm echo connectors and the centre lobe at 5 UI (3.1 ns) | carried over as a model | see Channel |
| Rate | 10 GT/s (section 3) | 1.6 Gb/s NRZ | changed | The slicer resolves 5 mV in 245.2 ps at ss (CI run, model bench's block simulation, extracted summer), 39% of the 625 ps UI |
| Clocking | not described | half rate, ck0 and ck180 at 800 MHz, one summer per half, 4-bit capture at 400 MHz | changed | Each slicer and the h2 DAC get 2 UI, and h2 comes from the same half's previous decision |
| h1 | fixed tap, loop not described (section 4.1) | unrolled, slicers A and B at +h1 and -h1, mux_latch picks one by the other half's decision | changed | A direct h1 loop would have to resolve and settle a DAC within one UI. The slicer (245.2 ps at ss, CI run, extracted summer) and the h2 DAC (259.6 ps at ss, summer notes, run taps2/sim-sch-4, schematic) already need 505 ps of the 625 ps |
| Fixed taps | 10 (section 4.1) | 2 | changed | After the CTLE at the bring-up code the tail at 3 UI is -1.17, -3.29 and -0.54 mV at tt, ss and ff against main cursors of 249.4, 277.5 and 232.5 mV (CI run, model bench, model) |
| Sliding taps | 5, placed as far as cursor 34 (section 4.1) | 1, cursors 3 to 8 | changed | At 1.6 Gb/s the echo lands 3 to 8 UI out. One tap keeps the history chains and slide_mux small, and room is kept for a second one (signoff/pending) |
| Placement rule | the algorithm must find the location of the largest ISI (section 4.1) | signed curvature of the error correlations, own-sign gate, floor | changed | The largest ISI is often the CTLE's tail or the echo's side lobe here (see Search rule) |
| Tap adaptation | taps converge adaptively, and the text gives no update rule (section 4.1) | sign-sign LMS from one error slicer per half, in a fixed sequence | changed | Signs and counters only, so the loops live in the 100 MHz logic |
| CTLE | multi-stage, adaptive, with AGC and gated by the sliding positions (sections 2.2 and 4.1) | single zero, 3-bit code from a register, bring-up code chosen by the model's sweep | changed | With no CTLE loop there is nothing to gate, and the logic stays small |
| Link model | IBIS-AMI (section 4) | bit-by-bit Python model from block simulations, driving the real RTL through cocotb | changed | The RTL itself is trained at every corner |
| TX FFE | present, off in the study (section 4.1) | none | not here | gumtap is a receiver lane |
| CDR | a CDR sets the sampling phase (section 4.1) | none | not here | The lane bench places its clocks at the model's sampling phase |
| Tap modes | two tap configurations and a DFE disable register (section 4.1) | none | not here | One configuration only |

## Search rule

The paper gives the aim of its placement, to find the location of the largest ISI (section 4.1), and a location counter that steps through positions (section 2.2). The largest cursor is the wrong target here for two reasons. The residual tail after the single-zero CTLE is of the same order as a distant echo. At ff the tail at 3 UI stays above half the echo at 8 UI at every CTLE code (3.62 against 2.54 mV at code 7, CI run, model bench, model), and a search by magnitude placed the tap on the tail in the first lane (design review L1). The echo of two like low-impedance discontinuities is also three-lobed, with a negative centre lobe between positive side lobes. Its leading lobe is 0.36 to 0.78 of the centre, and the magnitude of the curvature scored it at 0.90 to 0.99 of the centre (model notes, third attempt, `make search-study`, model), which left those searches ambiguous or on the side lobe (design review T2).

The logic does not scan. In SEARCH it sums c_p, the correlation of the error sign with d[n-p] for p = 2 to 9, over 2048 usable samples, all lags at once. For each candidate p = 3 to 8 it forms t(p) = 2 c_p - c_(p-1) - c_(p+1). The score is s t(p) when c_p itself has the expected sign s and s t(p) is positive, and zero otherwise. s is negative by default and positive when SEARCH_FLOOR bit 15 is set. The tap goes to the largest score. The search ends in FAIL cause 3 when the winner is tied to another lag on the usable samples, which PRBS7 always causes at lags 6 to 8, or when it reaches SEARCH_FLOOR (976) but is ahead of the runner-up by less than SEARCH_MARGIN (32), both in halved counts. A winner under the floor means that no echo stands out of the channel's tail, so the tap stays off, STATUS bit 10 is set and the training goes on to LOCKED.

- On the model's cursors with the leading lobe raised to 0.8 and 1.0 of the centre, the unsigned curvature placed a side lobe in 1 to 6 of 12 cases and the signed rule in none (model notes, fourth attempt, run folders params and search/study, model).
- The RTL trained on the model placed every echo from 3 to 8 UI at tt, ss and ff (cursor_hits 6 of 6), with every tap within 2 LSB of final by 81,664 UI at worst, the channel without echo locked with the tap off and both PRBS7 cases ended ambiguous (CI run, model bench, model with the real RTL). In the lane bench the tap sat on the echo's cursor 5 at every corner (CI run, model with the real RTL).
- The floor lies about two standard deviations of the seed-to-seed spread from both neighbours. Over six seeds the tail at ss code 6 without echo scored 717 to 937 counts and the echo at 8 UI at ff 1013 to 1218 (logic notes, run folders search/train1 and search/seeds, model with the real RTL).
- The polarity bit must match the channel. A positive echo with the default polarity locked on its negative leading lobe (logic notes, run folder search/side, model with the real RTL).

## Training sequence

The paper's taps and CTLE adapt together (sections 2.2 and 4.1). Our logic works through fixed states on PRBS31 and freezes the codes at LOCKED:

1. LOAD drives the CTLE code from its register.
2. CAL asserts cal_en, which nulls both summer inputs, and finds the six slicer trims by binary search on majorities of 64 decisions.
3. ADAPT bisects both data levels, then runs sign-sign LMS on the levels and h2. Only samples whose bit is 1 and whose previous bit matches the half's pattern are used.
4. SEARCH places the sliding tap as above, while LMS continues.
5. TRACK adds LMS on the sliding tap, then the logic enters LOCKED.

The data slicers take h1 scaled by H1_SCALE (23 sixteenths since the extracted summer, 28 on the summer's schematic), because behind the shared summer output the error slicer's LSB was about 1.75 times theirs on the slicer blocks alone, each fed from 200 ohm, on the summer's schematic (design review T6). On the extracted summer the lane bench measured 1.45 to 1.49 times, with the data slicers' LSB read the same way on the slicer blocks alone (CI run, lane bench, extracted summer), so the default is not shown to put A and B at h1 in the lane. By the logic notes' count a training takes about 85,000 UI, and the time-outs add up to 166,912 UI against the 200,000 UI budget. In the lane bench the RTL locked at every corner and the run ended at 105,296 UI, which includes the 20,000 UI that the bench holds after the lock (CI run, lane notes, model with the real RTL). PRBS31 is needed because PRBS7 ties lags 6 to 8 on every usable sample (design review R1).

## Channel

The paper's connectors were measured with a vector network analyser, with the fixture de-embedded (section 3). Ours is an RLGC model generated from channel/params.toml. It has a 40 in stripline fitted to 14.0 dB of loss at 800 MHz, four connector pairs and an open stub, and it loses 15.45 dB at 800 MHz with the connectors in (channel notes, `make channel`, channel model). The two echo connectors are 22 ohm, which is the lowest dip of the paper's TDR (section 3). They sit 9.0 in apart at 160.3 ps/in, which puts the echo's centre lobe 5 UI after the main peak at the pads. At 625 ps a UI that is 3.1 ns, close to the paper's 3 ns (section 3). Echo cards of 5.15 to 14.71 in place it at 3 to 8 UI, and a channel with the echo connectors replaced by line serves as the channel without echo (channel notes, `channel/generate.py --placements`, channel model). The paper notes that a lower-loss board makes the echo worse (section 3). Ours is lossy, so at the summer output the echo's centre is only -16.8 to -7.7 mV at tt for 3 to 8 UI, against a main cursor of 249.5 mV (CI run, model bench, model).

## Limits

A single sliding tap cancels only the echo's centre lobe, and its side lobes stay. The model's PRBS7 eye of the trained codes is 388.0, 415.7 and 360.7 mV at tt, ss and ff with the sliding tap and 382.9, 415.7 and 351.2 mV without it (CI run, model bench, model). That gain of 0 to 2.7% is far from the paper's 30% (section 5), although on a different channel and rate. The trained transistor lane gave 0 PRBS7 errors in 162 bits and eyes of 380.4, 417.2 and 361.9 mV at the summer output (CI run, lane bench, extracted summer), which proves no error rate. The summer is the only drawn analog cell, and CI's lane runs on its extracted layout. Its load fingers were shortened from 6 um to 4.5 um, which brought the extracted output pole back near the schematic's (4.38 GHz at tt, against 3.35 GHz with 6 um fingers, summer notes, run folders lay2/ac/after, rload/drawn and rload/cur, extracted) and lowered its gain from 1.34 to 1.13 at tt, so the lane's eyes are lower than on the schematic. Its h2 step settles in 321.8 ps at ss (CI run, summer bench, extracted), inside the 400 ps row and the plan's 350 ps budget. signoff/pending lists what is still open, among it the error signs that disagree with the summer output on 6, 1 and 7 of 162 bits (CI run, lane bench, extracted summer), the crossed corners, and the second sliding tap. gumtap has no CDR, no transmitter and no adaptive CTLE.
