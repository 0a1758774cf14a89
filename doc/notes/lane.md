# Lane bench notes

The lane bench (lane/lane_bench.py) runs as the signoff command bench `lane`. At each corner it first simulates blocks of the lane, fits the codes from them, and then runs the whole transistor lane behind the driver and the channel.

| Step | Deck | What it gives |
|---|---|---|
| tap steps | pads, rx_term, CTLE with cal_en high, one summer at full-scale codes | h2 and sliding LSB, summer output common mode |
| sampling delay | clkbuf loaded as in the lane (3 slicers, a mux_latch, 12 flops), a 40 mV step swept across 40 clock edges | clock midpoint to effective sampling instant |
| threshold gain | the same fixture, slow input ramps at threshold codes 0 and +-100 | slicer offset and threshold LSB at the slicer input |
| pulse response | the whole lane with its clocks at rest, one run with an isolated one and one without | cursors at the even summer output |
| lane | the whole lane, PRBS7, 38 settling bits and 160 compared bits | the figures below |

The codes come from a zero-forcing fit. The sampling phase is the one within a UI of the peak that leaves the largest main cursor less the worst-case residual ISI. h2 is cancelled, the sliding tap takes the largest cursor from 3 to 8, the A and B slicers sit at +h1 and -h1, and the even and odd error slicers at h0 + h1 and h0 - h1. Every threshold has the measured slicer offset taken off.

## Figures

| Figure | Meaning |
|---|---|
| prbs_errors, prbs_bits | errors and bits compared after the best alignment of the rx_data stream (bit 0 first) with the sent PRBS7 |
| eye_height_mv | smallest gap between ones and zeros of the summer output less h1 d[n-1], at the sampling instants of the compared bits |
| energy_pj_per_bit | mean power from vdd and iref over the compared bits, over the bit rate |
| pad_mean_mv | mean pad differential over the compared bits; the bench fails above 10 mV |
| bus_order_errors | compared bits whose rx_err sign disagrees with the summer output against its level (samples within 10 mV of the level are not judged), plus every bit if bit 0 is odd |

## Failures met

- **Decisions read one clock late.** The behavioural stand-ins first used XSPICE bridges with their default 1 ns delay, so every decision of the sampling-delay sweep landed in the next cycle. Every bridge now has its delay set.
- **Floating lane ground.** The lane instance first passed the port name vss as a net, so the lane floated against the bench's ground. The instance now maps vss to node 0.
- **Time step collapse in mixed runs.** A behavioural slicer compared its inputs with a hard condition, which chattered while the summer output sat exactly at the threshold with the clocks at rest, and the run stalled at its first nanosecond. The stand-in now uses a steep tanh.
- **Pad mean over 10 mV.** With 176 compared bits the PRBS7 window is unbalanced by a few bits, which left 11 mV at the pads although the coupling capacitors were balanced. The compared window now starts where 160 bits of the PRBS7 hold exactly 80 ones, and the bench checks that balance.
- **Slow settling after the quiet start.** A single isolated pulse measured against the level before it carried the slow skin-effect settling from the quiet start of the driver, which showed as a constant -4 mV on every late cursor. The pulse response is now the difference of two runs, with and without the pulse.
- **Lane run too slow for its time-out.** The first whole transistor lane (about 1,500 devices, 2 ps and then 5 ps maximum step, 334 UI) had not finished after 30 minutes at tt. The sky130 BSIM4 models cost about 12 ms of CPU for each Newton iteration of the lane, and the netlist expansion alone takes about 90 s. We cut the run to 230 UI (16 settling bits, a balanced 162-bit window, a 26-bit tail), let the error control pick the steps under a 10 ps maximum, use KLU for the lane run, simulate the pulse response on the front end alone (the flops, muxes and divider only hold static levels with the clocks at rest), and merged the three slicer block runs into one. The bench's time-out is 90 minutes.
- **Trip points out of their ramps at ss and ff.** The first threshold run ramped +-30 mV around the DAC outputs at codes +-100. At ff the threshold pair sits far from the main pair's common mode (the summer output is at 1.52 V there) and the trips moved out of the ramp. A second, finer ramp that started just under the first trip then failed at ss and, with the later slicer, at tt: these slicers trip up to about 15 mV later after a long run of large overdrive than after small steps. The threshold run is now a single ramp from a fifth to 1.6 times the DAC output in steps of about 8 mV, approached from below. The history dependence itself is a slicer problem and stays open.
- **Dead front end at ff, still open.** In the signoff run at ff the pulse-response run settled with both summer outputs near the rails, so the pulse was flat and the bench stopped. signoff's start-up file (ngbehavior=hsa together with ng_nomodcheck) makes dynamic gmin stepping fail, and true gmin stepping settles on a false solution (in one case vbn at 9 mV and 0.39 A drawn from vdd). Every run now starts from nodesets for iref, vbn, the pads, the CTLE and the summer outputs, taken from the DC tap run at the same corner. That found the real operating point in a separate run of the deck with the same start-up file, but not in the signoff run that followed (with a later thdac), so the ff lane stays on the pending list.
- **Threshold DAC nearly idle at ff.** With the first thdac the threshold LSB at the slicer input was 0.27 mV at ff, against 1.95 mV at tt, because the summer output sits at 1.52 V there, far above the threshold pair's common mode. The thdac now sets its output common mode to the summer's at every corner (thdac notes), and the lane bench measured 1.75 mV at ff.
- **Error signs against the fitted levels.** At tt 2 of the 162 compared error signs disagree with the summer output against its fitted level, outside the 10 mV guard. The levels are built from the threshold LSB and offset of a trip search in 8 mV steps, and the thdac outputs settle in about 20 ns under the slicer's kickback, so the fitted level can sit several mV off. A trip search on settled thresholds is needed before lane_bus_order can hold.
