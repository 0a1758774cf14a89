# gumtap

gumtap is a half-rate NRZ receiver lane for SKY130 at 1.8 V. It takes a 1.6 Gb/s differential signal from two pads to 4-bit captures at 400 MHz, for a link between cards in a rugged stack joined by board-to-board stacking connectors. Two low-impedance connector pairs trap an echo near 5 UI, which a sliding-tap decision-feedback equaliser cancels: two fixed taps (h1 unrolled, h2 as a current DAC) and one tap whose cursor position is chosen from 3 to 8 UI.

```
driver -> 100 nF -> channel -> rx_pad x2 -> rx_term -> ctle -+-> summer (even) -> slicers A, B, E -> mux_latch -+
                                                            +-> summer (odd)  -> slicers A, B, E -> mux_latch -+
mux_latch outputs -> history chains (ck0, ck180) -> slide_mux -> sliding DAC of each summer
history chains -> capture on clk400 (falling edge) -> rx_data[3:0], rx_err[3:0]
```

Every leaf of the data path is an xschem schematic in xschem/ on the kit's devices, with the reason for each size beside the device. The levels above them (spice/rx_half.spice, spice/rx_lane.spice) are hand-written SPICE. The channel is our own RLGC model (channel/), generated from one parameter file. The bench driver is 800 mVppd into 100 ohm with 100 ps edges, behind 100 nF coupling capacitors, and holds zero differential through the operating point.

## Results

All figures are from transistor schematics (no layout is drawn yet) in one whole signoff run (`signoff run signoff/gumtap.toml` from .ci/run on a fresh clone, corners of signoff/gumtap.limits.toml). Each lane run has 16 settling and 162 compared PRBS7 bits, with CTLE code 7 and the other codes from a zero-forcing fit of that lane's own front end at that corner, not yet from the logic. ngspice's devices are silent in transient, so the bit count proves no error rate.

| Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s (bits compared) | 0 (at least 127 bits) | 0 (162) | 0 (162) | not run | lane bench, schematic |
| Eye height at the summer output (mV) | 40 at ss with the summer extracted | 475 | 627 | not run | lane bench, schematic |
| Energy of the analog lane with clock buffers (pJ/bit) | 28 at tt | 10.8 | 9.7 | not run | lane bench, schematic |
| CTLE boost at 800 MHz over DC, code 7 (dB) | 7 | 11.8 | 11.0 | 10.9 | ctle bench, schematic |
| Differential input return loss to 800 MHz (dB) | -10 | -23.1 | -17.8 | -19.8 | input bench, schematic |
| Mean pad differential over the compared bits (mV) | +-10 (project row) | -4.8 | -5.1 | not run | lane bench, schematic |
| rx_err and bit-0 order errors (bits) | 0 (project row) | 2 | 0 | not run | lane bench, schematic |

The ff lane stops in its pulse-response run, whose operating point settles on a false solution, and at tt 2 error signs disagree with the fitted error-slicer levels. signoff/pending gives the reason for each open row. Slicer offset after trim, the sliding-tap rows, the model's agreement, the logic's rows and the 2 Gb/s stretch have no bench yet.

Block figures that the lane bench measured in the same run, at tt and ss: main cursor 305 and 394 mV and h1 -16 and +9 mV at the summer output, h2 LSB 2.39 and 2.81 mV, sliding LSB 0.59 and 0.71 mV, threshold LSB 1.77 and 1.50 mV at the slicer input, slicer offset 13.6 and 10.2 mV (systematic, taken off the thresholds), sampling instant 105 and 130 ps after the bench clock's midpoint. Budgets that the first-cut leaves miss are listed in their notes (doc/notes). CI took 1,265 s on 8 cores, most of it the three lane runs in parallel.

![channel loss](channel/loss.png) ![eye at the summer output, tt](doc/eye_tt.png)

## Sign-off

The project needs the `signoff` command of this machine (read `signoff help`). It runs the project's benches at the corners of signoff/gumtap.limits.toml and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed, with its reason, in signoff/pending, which CI prints. That list also holds every part of the specification that is not built yet.

## Use

On a fresh machine of this kind (ngspice, xschem, signoff and the SKY130 kit under PDK_ROOT installed), from the project's root:

```
python3 -m pip install -r requirements.txt && make lane-tt
make test
```

The first command netlists the schematics and runs the transistor lane at tt (about 20 minutes on one core). The second runs the unit tests and `signoff run` on every configuration in signoff/, which is what CI (.ci/run) calls.

| Target | What it does |
|---|---|
| make netlist | xschem netlists of every leaf into build/xschem |
| make pytest | unit tests of the measurements, the code fit, the channel and the driver |
| make signoff | `signoff run` on every configuration in signoff/ |
| make lane-tt | the lane bench at tt through `signoff sim` |
| make lane-behavioural | the lane bench on behavioural stand-ins (spice/behavioural), for debugging only |
| make lane-mixed TRANSISTORS=a,b | the lane with the listed leaves as transistors and the rest behavioural |

## Documents

- doc/design_review.rst: failing cases found in the plan, their fixes and the runs that cover them.
- doc/notes/: one note per block with its design and every failure met, with cause and fix.
