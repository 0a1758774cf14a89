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

RESULTS_TABLE

![channel loss](channel/loss.png) ![eye at the summer output, tt](doc/eye_tt.png)

## Sign-off

The project needs the `signoff` command of this machine (read `signoff help`). It runs the project's benches at the corners of signoff/gumtap.limits.toml and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed, with its reason, in signoff/pending, which CI prints. That list also holds every part of the specification that is not built yet.

## Use

On a fresh machine of this kind (ngspice, xschem, signoff and the SKY130 kit under PDK_ROOT installed), from the project's root:

```
python3 -m pip install -r requirements.txt && make lane-tt
make test
```

The first command netlists the schematics and runs the transistor lane at tt (about COMPUTE_TT minutes on one core). The second runs the unit tests and `signoff run` on every configuration in signoff/, which is what CI (.ci/run) calls.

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
