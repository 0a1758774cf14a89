# Slicer

The slicer is a StrongARM latch with two input pairs on one clocked tail, followed by a NAND SR latch. The main pair (M1, M2) takes inp and inn, and the threshold pair (M3, M4) takes thn on the inp side and thp on the inn side. Both pairs are the same device (nfet_01v8, W 2.5, L 0.15, m 4), so the latch compares (inp - inn) with (thp - thn). clk high evaluates and clk low precharges. q = 1 when (inp - inn) > (thp - thn), and the SR latch holds q and qb through the precharge.

- The latch NMOS (M6, M7) are nfet_01v8_lvt. The standard device is close to threshold at the 0.8 V where both outputs dip at ss, and regeneration there was slow.
- Only outp and outn are precharged (M10, M11). The pair drains xa and xb are not precharged to vdd. They charge to about 1 V through M6 and M7, and M12 and M13 equalize xa with xb and outp with outn while clk is low. This saves about 50 ps against a full four-device precharge and leaves no memory (see the design notes).
- In the SR latch, the set devices (M14, M18) are pfet_01v8_hvt, W 4. They stay off in the common-mode dip of the StrongARM outputs, so the state of the latch does not load its inputs. The NMOS stacks are nfet_01v8_lvt, because the bottom device is gated by the winning output while it is still recovering.
- cw_outp and cw_outn (1 fF each) stand for about 15 um of met1 from the latch to the SR latch.

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | summer output, common mode 1.2 to 1.5 V |
| thp, thn | in | thdac output, at the summer output common mode |
| clk | in | 0/vdd, high evaluates |
| q, qb | out | decision, q = 1 when (inp - inn) > (thp - thn) |
| vdd, vss | supply | |

## Results

The benches are plain ngspice decks with the signoff model headers. The clock comes from a 50 ohm source with 50 ps edges at 800 MHz. inp and inn come from 50 ohm at the summer output common mode of each corner (1.377, 1.222 and 1.528 V). thp and thn come from a thdac biased by the bias cell from 50 uA, with the code bits driven through 1 kohm. q drives one mux_latch input (selected, holding) and one dff input, and qb drives 3 fF. The thdac is clocked for 30 to 60 ns before any figure is taken, because its outputs settle with a 20 ns time constant under kickback. Decision time is from the 50% point of the clock to q crossing vdd/2. The falling q is slower because it goes through both NAND gates.

| Figure | tt | ss | ff |
|---|---|---|---|
| Decision time, 5 mV, q rising / falling (ps) | 158 / 192 | 213 / 266 | 162 / 163 |
| Decision time, 5 mV, with 5 fF on q instead of the cells (ps) | 143 / 182 | 196 / 251 | 130 / 155 |
| Decision time, 1 mV (ps) | 185 / 213 | 346 / 316 | 190 / 183 |
| Errors at 800 MHz, +-10 mV after +-50 mV, flipping and repeating patterns | 0 | 0 | 0 |
| Largest excursion of q or qb when the decision repeats, 10 mV input (mV) | 83 | 71 | 109 |
| Hysteresis, trip after a 1 minus trip after a 0 (mV) | +1.3 | -1.3 | 0.0 |
| Systematic offset (mV) | 0.3 | 0.3 | 0.3 |
| Trip over thp - thn at code +-100, 50 ohm input source | 1.06 | 1.03 | 1.06 |
| Trip over thp - thn at code 100, 550 ohm and 30 fF input source | 1.20 | 1.17 | 1.21 |
| Slicer supply current at 800 MHz (uA) | 171 | 165 | 179 |

At tt the input capacitance is 13.3 fF per side (averaged over the clock cycle, from a 100 MHz test tone with the decision held), and the clock pin takes 41 fC per rising edge (22.8 fF at vdd). Kickback reaches 11 mV at the input pins behind 50 ohm. The resolution of the trip searches is 0.3 mV.

The input pairs give an offset sigma of 9.5 mV by the kit's matching constants (4.7 mV per device, four devices). A first mismatch run of 10 samples at tt (ideal thresholds) gave a sigma of 15 mV, so the latch and the rest of the cell add about 11 mV, and the 10 mV budget is missed. The thdac range (+-400 mV at ff) still covers this many times over.

## Design notes

- We first drew the wide devices with nf = 2 and nf = 4. The kit models pick their bin from the total W, so the per-finger width fell outside the bin and the threshold came out 0.15 V high (W 6, nf 2 carried the current of W 1 at Vgs 0.9 V, and W 6, nf 3 stopped the simulator). Every device now has nf = 1, and width is made with mult.
- Without the xa and xb precharge, and without equalizers, the slicer looked 75 ps faster on an alternating pattern but failed a pattern that repeats a small decision after a large one. The pair drains charge through M6 and M7 in subthreshold and never finish, and the side that lost the last decision starts lower. M12 and M13 remove the difference and keep most of the speed.
- With standard-Vt set devices in the SR latch the slicer favoured its last decision by 7.5 mV at tt. In the common-mode dip (both outputs fall to about 0.8 V before one recovers), the NAND whose output is low starts to pull up, and its Miller charge slows its own input. MOS capacitors from each output to its own NAND output cancelled this at tt, but the mux_latch load left 7 mV at ff. High-Vt set devices stay off in the dip and leave about 1 mV at every corner, for about 15 ps at ss.
- Both pairs share one tail, so the pair with the higher common mode takes more of the current at the start of evaluation, when the pairs are near threshold. The trip then moves by about 4% of the threshold per 10 mV of common-mode difference between inp/inn and thp/thn (a 100 mV difference gave a ratio of 0.67). We set the thdac common mode to the summer's. Split tails cut the sensitivity to about 1% per 10 mV, but left 10 mV of memory at code 100, so we kept the shared tail.
- The ratio of trip to thp - thn depends on the source impedance of the inputs, because kickback on the pair that conducts more is larger. With 50 ohm on both sides it is 1.00, with 50 ohm on the inputs and the thdac it is 1.03 to 1.06, and with 550 ohm and 30 fF on the inputs (close to the summer output) it is 1.17 to 1.21. The thdac LSB is therefore set to 1.8 mV at tt, so the LSB at the slicer input stays inside 1.5 to 2.5 mV for ratios from 1.0 to 1.2. The lane measures the real gain for the model.
- Decision time at ss misses the 200 ps budget: 266 ps for a falling q and 213 ps for a rising q with the real loads (251 and 196 ps with 5 fF). At ss the PMOS are weak (|Vt| near 0.8 V at 1.71 V), so both outputs dip to 0.8 V before one recovers, and the falling q needs both NAND gates. Wider latch devices, a wider tail and a larger input pair gained at most 15 ps each, and inverter buffers in front of the SR latch lost 70 ps. The h1 loop still fits: 266 ps plus 120 ps of mux_latch is 386 ps against 440 ps.
- The mux_latch input (W 4 and 1.4) and the dff input load q with about 12 fF instead of the 5 fF in the plan, which costs 10 to 30 ps depending on the corner.
