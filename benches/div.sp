* divider reset bench
* SUPPLY
Vdd vdd 0 {vdd}

* ONE START
* The divider sits behind its clock buffer as in the lane. clk400b drives the eight capture flops,
* and clk400 and clk100 each carry 50 fF for the logic's pins and wire.
.subckt start ck rst_n clk400 clk400b clk100 vdd vss
Xbuf ck k vdd vss clkbuf
Xdiv k rst_n clk400 clk400b clk100 vdd vss div
Cclk400 clk400 vss 50f
Cclk100 clk100 vss 50f
Xcap0 vss clk400b q0 vdd vss dff
Xcap1 vss clk400b q1 vdd vss dff
Xcap2 vss clk400b q2 vdd vss dff
Xcap3 vss clk400b q3 vdd vss dff
Xcap4 vss clk400b q4 vdd vss dff
Xcap5 vss clk400b q5 vdd vss dff
Xcap6 vss clk400b q6 vdd vss dff
Xcap7 vss clk400b q7 vdd vss dff
.ends start

* STARTS
* Each start has its own ck90 source (50 ohm, 50 ps edges, first 50% crossing at 0.225 ns) and its own
* rst_n from 1 kohm. rst_n falls at a different phase in every start, while the divider runs from its
* own power-up state, and rises five periods after the start at the listed fraction of a period after
* a ck90 edge. The first synchroniser flop samples on the local clock cki, which follows the ck90 pin
* by sync_sample_ps. A release just before that instant may resolve to either edge, which is correct,
* so the releases keep at least 0.3 of a period clear of the pin edge.
* release at 0.30
Vck1 ck1_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.575n 1.25n)
Rck1 ck1_src ck1 50
Vrst1 rst1_src 0 pwl(0 {vdd} 1.000n {vdd} 1.050n 0 6.8250n 0 6.8750n {vdd})
Rrst1 rst1_src rst1 1k
Xs1 ck1 rst1 c400_1 c400b_1 c100_1 vdd 0 start
.ic v(xs1.xdiv.ft_s1)=1.8 v(xs1.xdiv.fc_s1)=0.0 v(xs1.xdiv.f0_s1)=1.8 v(xs1.xdiv.f1_s1)=0.0
* release at 0.40
Vck2 ck2_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.575n 1.25n)
Rck2 ck2_src ck2 50
Vrst2 rst2_src 0 pwl(0 {vdd} 1.370n {vdd} 1.420n 0 6.9500n 0 7.0000n {vdd})
Rrst2 rst2_src rst2 1k
Xs2 ck2 rst2 c400_2 c400b_2 c100_2 vdd 0 start
.ic v(xs2.xdiv.ft_s1)=0.0 v(xs2.xdiv.fc_s1)=0.0 v(xs2.xdiv.f0_s1)=1.8 v(xs2.xdiv.f1_s1)=0.0
* release at 0.50
Vck3 ck3_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.575n 1.25n)
Rck3 ck3_src ck3 50
Vrst3 rst3_src 0 pwl(0 {vdd} 1.740n {vdd} 1.790n 0 7.0750n 0 7.1250n {vdd})
Rrst3 rst3_src rst3 1k
Xs3 ck3 rst3 c400_3 c400b_3 c100_3 vdd 0 start
.ic v(xs3.xdiv.ft_s1)=0.0 v(xs3.xdiv.fc_s1)=0.0 v(xs3.xdiv.f0_s1)=0.0 v(xs3.xdiv.f1_s1)=1.8
* release at 0.60
Vck4 ck4_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.575n 1.25n)
Rck4 ck4_src ck4 50
Vrst4 rst4_src 0 pwl(0 {vdd} 2.110n {vdd} 2.160n 0 7.2000n 0 7.2500n {vdd})
Rrst4 rst4_src rst4 1k
Xs4 ck4 rst4 c400_4 c400b_4 c100_4 vdd 0 start
.ic v(xs4.xdiv.ft_s1)=1.8 v(xs4.xdiv.fc_s1)=0.0 v(xs4.xdiv.f0_s1)=0.0 v(xs4.xdiv.f1_s1)=0.0
* release at 0.70
Vck5 ck5_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.575n 1.25n)
Rck5 ck5_src ck5 50
Vrst5 rst5_src 0 pwl(0 {vdd} 2.480n {vdd} 2.530n 0 7.3250n 0 7.3750n {vdd})
Rrst5 rst5_src rst5 1k
Xs5 ck5 rst5 c400_5 c400b_5 c100_5 vdd 0 start
.ic v(xs5.xdiv.ft_s1)=1.8 v(xs5.xdiv.fc_s1)=0.0 v(xs5.xdiv.f0_s1)=0.0 v(xs5.xdiv.f1_s1)=0.0
* release at 0.80
Vck6 ck6_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.575n 1.25n)
Rck6 ck6_src ck6 50
Vrst6 rst6_src 0 pwl(0 {vdd} 2.850n {vdd} 2.900n 0 7.4500n 0 7.5000n {vdd})
Rrst6 rst6_src rst6 1k
Xs6 ck6 rst6 c400_6 c400b_6 c100_6 vdd 0 start
.ic v(xs6.xdiv.ft_s1)=0.0 v(xs6.xdiv.fc_s1)=1.8 v(xs6.xdiv.f0_s1)=0.0 v(xs6.xdiv.f1_s1)=0.0
* release at 0.90
Vck7 ck7_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.575n 1.25n)
Rck7 ck7_src ck7 50
Vrst7 rst7_src 0 pwl(0 {vdd} 3.220n {vdd} 3.270n 0 7.5750n 0 7.6250n {vdd})
Rrst7 rst7_src rst7 1k
Xs7 ck7 rst7 c400_7 c400b_7 c100_7 vdd 0 start
.ic v(xs7.xdiv.ft_s1)=0.0 v(xs7.xdiv.fc_s1)=0.0 v(xs7.xdiv.f0_s1)=1.8 v(xs7.xdiv.f1_s1)=1.8
* release at 0.95
Vck8 ck8_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.575n 1.25n)
Rck8 ck8_src ck8 50
Vrst8 rst8_src 0 pwl(0 {vdd} 3.590n {vdd} 3.640n 0 7.6375n 0 7.6875n {vdd})
Rrst8 rst8_src rst8 1k
Xs8 ck8 rst8 c400_8 c400b_8 c100_8 vdd 0 start
.ic v(xs8.xdiv.ft_s1)=0.0 v(xs8.xdiv.fc_s1)=0.0 v(xs8.xdiv.f0_s1)=1.8 v(xs8.xdiv.f1_s1)=0.0

.options klu bypass=1
.control
set num_threads=1
save v(vdd) v(xs1.xdiv.cki)
foreach k 1 2 3 4 5 6 7 8
  save v(rst$k) v(ck$k) v(c400_$k) v(c400b_$k) v(c100_$k)
end
* A 15 ps step moves first_period_ns in its last printed digit at tt, and 12 ps keeps every edge
* within 1.5 ps of a 5 ps run at every corner.
tran 12p 21.25n
let half = v(vdd)[0] / 2
meas tran pin when v(ck1)=$&half rise=3
meas tran local when v(xs1.xdiv.cki)=$&half rise=1 td=pin
let sync_sample_ps = (local - pin) * 1e12
echo "sync_sample_ps = $&sync_sample_ps"
let period = 1.25e-9
let errors = 0
foreach k 1 2 3 4 5 6 7 8
  * release, the first ck90 edge after it and the first two clk100 rises
  meas tran fall_$k when v(rst$k)=$&half fall=1
  meas tran rise_$k when v(rst$k)=$&half rise=1
  let release = rise_$k
  let quiet = fall_$k + 1.5e-9
  meas tran edge_$k when v(ck$k)=$&half rise=1 td=$&release
  meas tran first_$k when v(c100_$k)=$&half rise=1 td=$&release
  meas tran second_$k when v(c100_$k)=$&half rise=2 td=$&release
  meas tran clk400_$k when v(c400_$k)=$&half rise=1 td=$&release

  * outputs at rest while rst_n is low
  meas tran high100_$k max v(c100_$k) from=$&quiet to=$&release
  meas tran high400_$k max v(c400_$k) from=$&quiet to=$&release
  meas tran low400b_$k min v(c400b_$k) from=$&quiet to=$&release

  * clk100 must rise with clk400 on the third ck90 edge after the release, a full period before the next
  let edges = floor((first_$k - edge_$k) / period)
  let first_period = second_$k - first_$k
  let bad = (edges ne 2) or (abs(first_period - 8 * period) gt 0.1e-9)
  let bad = bad or (abs(clk400_$k - first_$k) gt 0.05e-9)
  let bad = bad or (high100_$k gt half) or (high400_$k gt half) or (low400b_$k lt half)
  let errors = errors + bad
  let first_period_ns = first_period * 1e9
  echo "first_period_ns = $&first_period_ns"
end
echo "word_phase_errors = $&errors"
.endc
.end
