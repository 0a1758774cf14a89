# Channel notes

Each leg of the channel is a chain of lossless 50 ohm T lines with lumped loss sections between them, about one section per 5 in of card. The connectors are short T lines of their own impedance, and the stub is an open T line. channel/generate.py fits the skin coefficient until SDD21 at 800 MHz is 14.0 dB, so the connector reflections are part of the fitted loss. They take about 2.2 dB of it at 800 MHz, and SDD21 ripples by a few dB above 1 GHz.

We check the netlist against itself: the pulse from an ngspice transient agrees with the pulse from an FFT of its AC sweep to 0.03% of the peak.

## Plain lumped sections made false echoes

The first ladder put the whole skin impedance in the series arm and the whole dielectric admittance in the shunt arm. At a 5 in pitch each section reflects about Z/(2 z0), and the reflections add near the Bragg frequency of the pitch. With the echo connectors at 50 ohm the pulse tail was no longer monotonic. Cursors 3 to 9 alternated by up to 2% of the peak, which is half the size of the real echo and would mislead the sliding-tap search.

We now split each section so that the series arm is half the skin impedance plus z0^2 times half the dielectric admittance, and the shunt arm is that impedance over z0^2. A section with Z = z0^2 Y reflects nothing to first order and still has the physical attenuation Z_skin/(2 z0) + Y_diel z0/2 per inch. The tail of the echo-free channel now decays smoothly with the same pitch. The DC resistance stays in the series arm only, because its dual would be a leak to ground that loads the receiver's VCM divider.

## Loss network fit went negative

An unconstrained least-squares fit of the parallel R-L stages to sqrt(f) gave negative resistances, with corners placed only inside the fit band. We fit with non-negative least squares and let the corners run an octave below and two octaves above the band. Skin and dielectric stages share one corner set (1.5 a decade), so each stage is a single R-L pair in series and a single R-C branch in shunt. This halved the node count, and a 300 UI transient dropped from about 10 s to 4 s.

## Loss sections add delay

The skin stages carry internal inductance and the dielectric stages add capacitance, so the line came out about 14 ps/in slower than 170 ps/in. The generator shortens the T lines by the extra delay of a section at 800 MHz. Below that the line is slightly slower, as a real dispersive line is.

## ngspice aborted on driver breakpoints

With 200 ps edges and a 2 ps maximum step, ngspice 45 stopped with "timestep too small" on the driver's source branch. After 100 equal steps from one breakpoint, the accumulated time ended about 4e-22 s short of the next one. That is outside the tolerance within which ngspice takes a breakpoint as reached, so it tried a step of a few 1e-24 s and gave up. Any maximum step that divides the interval between two breakpoints can do this.

The driver now places every breakpoint 1 fs after its nominal time and makes every edge 1 fs longer, so no interval is a whole number of picoseconds. tests/test_driver.py runs the failing case at 1, 2 and 5 ps steps. Clock sources with breakpoints on a picosecond grid can meet the same abort.

## A test missed a doubled edge

The first edge test compared ramp times with numpy's allclose, whose default absolute tolerance of 1e-8 accepts any picosecond error. A driver with 200 ps edges passed it. The test now compares the ratio to the nominal edge. The driver tests were then checked against a doubled and a halved amplitude, swapped legs, inverted bits, a non-zero start and doubled edges, and each of these fails.
