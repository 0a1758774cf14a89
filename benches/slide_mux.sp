* sliding candidate bench: slide_mux, its retiming flop and the odd summer at 1 UI
.param pos=3
* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vdd 0 bias

* FRONT END
* pads and CTLE with cal_en high, so the summer sits at its real input common mode with a null input
Rinp inp 0 1e9
Rinn inn 0 1e9
Xpadp inp vdd 0 rx_pad
Xpadn inn vdd 0 rx_pad
Xterm inp inn vdd 0 rx_term
Rhi hi vdd 1k
Rlo lo 0 1k
Xctle inp inn cp cn hi hi hi hi vbn vdd 0 ctle

* CLOCKS
* ck0, ck90 and ck180 from 50 ohm with 50 ps edges, each through its own clkbuf as in the lane
Vck0 ck0_src 0 pulse(0 {vdd} 1.975n 50p 50p 0.575n 1.25n)
Rck0 ck0_src ck0 50
Vck90 ck90_src 0 pulse(0 {vdd} 2.2875n 50p 50p 0.575n 1.25n)
Rck90 ck90_src ck90 50
Vck180 ck180_src 0 pulse(0 {vdd} 2.6n 50p 50p 0.575n 1.25n)
Rck180 ck180_src ck180 50
Xb0 ck0 k0 vdd 0 clkbuf
Xb90 ck90 k90 vdd 0 clkbuf
Xb180 ck180 k180 vdd 0 clkbuf

* LATCH OUTPUTS
* Both latches change every 2.5 ns, half way between the edges of the flops that take them, so every
* position holds each value for two periods and settles fully before its next step.
Vdeco deco_src 0 pulse(0 {vdd} 2.6n 50p 50p 2.45n 5n)
Rdeco deco_src dec_o 50
Vdece dece_src 0 pulse(0 {vdd} 1.975n 50p 50p 2.45n 5n)
Rdece dece_src dec_e 50

* HISTORY CHAINS, ERROR FLOPS AND SLIDING CANDIDATES, AS IN THE LANE
xep2 dec_e k180 ep2 vdd 0 dff
xep3 op2 k180 ep3 vdd 0 dff
xep4 ep2 k180 ep4 vdd 0 dff
xep5 ep3 k180 ep5 vdd 0 dff
xep6 ep4 k180 ep6 vdd 0 dff
xop2 dec_o k0 op2 vdd 0 dff
xop3 ep2 k0 op3 vdd 0 dff
xop4 op2 k0 op4 vdd 0 dff
xop5 op3 k0 op5 vdd 0 dff
xop6 op4 k0 op6 vdd 0 dff
xee2 lo k180 ee2 vdd 0 dff
xoe2 lo k0 oe2 vdd 0 dff
xoe3 ee2 k0 oe3 vdd 0 dff
xoe4 oe2 k0 oe4 vdd 0 dff
xoe5 oe3 k0 oe5 vdd 0 dff
xslde op2 ep2 ep3 ep4 ep5 ep6 s0 s1 s2 sl_e vdd 0 slide_mux
xhse sl_e k180 hs_e vdd 0 dff
Chse hs_e 0 8f

* 400 MHZ CAPTURE
Xdiv k90 hi clk400 clk400b clk100 vdd 0 div
Cclk400 clk400 0 50f
Cclk100 clk100 0 50f
xcd0 op5 clk400b rx_data0 vdd 0 dff
xcd1 op4 clk400b rx_data1 vdd 0 dff
xcd2 op3 clk400b rx_data2 vdd 0 dff
xcd3 op2 clk400b rx_data3 vdd 0 dff
xce0 oe5 clk400b rx_err0 vdd 0 dff
xce1 oe4 clk400b rx_err1 vdd 0 dff
xce2 oe3 clk400b rx_err2 vdd 0 dff
xce3 oe2 clk400b rx_err3 vdd 0 dff

* DEVICE UNDER TEST
* the odd slide_mux and its flop, position code from 1 kohm, set by pos (3 to 8)
Vs0 s0_src 0 {vdd * ((pos - 3) - 2 * floor((pos - 3) / 2))}
Vs1 s1_src 0 {vdd * (floor((pos - 3) / 2) - 2 * floor((pos - 3) / 4))}
Vs2 s2_src 0 {vdd * floor((pos - 3) / 4)}
Rs0 s0_src s0 1k
Rs1 s1_src s1 1k
Rs2 s2_src s2 1k
xsldo ep2 op2 op3 op4 op5 op6 s0 s1 s2 sl_o vdd 0 slide_mux
xhso sl_o k0 hs_o vdd 0 dff

* ODD SUMMER AND ITS SLICERS
* h2 off, sliding tap at full scale with sign 0. The three slicers load the summer with their clock at
* rest, so that kickback stays out of the settling, and the sampling edge is taken from k180.
Xsum cp cn sump sumn op2 hs_o lo lo lo lo lo lo lo hi hi hi hi hi vbn vdd 0 summer
Vrest rest_src 0 0
Rrest rest_src rest 50
Vcm cm_src 0 1.3
Rcm cm_src cm 1k
Vcmb cmb_src 0 1.28
Rcmb cmb_src cmb 1k
Xsla sump sumn cm cm rest qa qab vdd 0 slicer
Xslb sump sumn cm cm rest qb qbb vdd 0 slicer
Xslx sump sumn cm cm rest err errb vdd 0 slicer

* CLOCK LOADS
* k180 also carries the odd slicers and latch, and k0 the even ones: three slicer clock pins of 15 fF and
* a latch clock pin of 13.8 fF each.
Ck180 k180 0 58.8f
Ck0 k0 0 58.8f

* Bypass or a 10 ps step moves candidate_margin_ps by 4 to 55 ps, because the settling ends where a
* ripple on the summer output leaves the 1 LSB band. Both stay off.
.options klu
.control
set num_threads=1
let period = 1.25e-9
foreach p 3 8
  alterparam pos = $p
  reset
  save v(ck0) v(k0) v(k180) v(sl_o) v(hs_o) v(sump) v(sumn) v(vdd) v(ep2) v(op2) v(op3) v(op6)

  * Each run ends half a period after the last settling window it reads, which closes at 12 ns for
  * position 3 and 13.25 ns for position 8 at every corner. A window that would pass the end fails
  * the run below, instead of being read short.
  let tstop = 12.5e-9
  if $p = 8
    let tstop = 13.75e-9
  end
  tran 5p $&tstop
  let half = v(vdd)[0] / 2

  * the first two steps of hs_o after 8 ns, when the deepest position carries the pattern, the ck0
  * edges that launch them and the odd slicers' next clock edges
  meas tran first_step when v(hs_o)=$&half cross=1 td=8n
  meas tran second_step when v(hs_o)=$&half cross=2 td=8n
  let after_first = first_step + 0.3e-9
  meas tran step_level find v(hs_o) at=$&after_first
  let hrise = second_step
  let hfall = first_step
  if step_level gt half
    let hrise = first_step
    let hfall = second_step
  end
  let launch_first = 2e-9 + floor((first_step - 2e-9) / period) * period
  let launch_rise = 2e-9 + floor((hrise - 2e-9) / period) * period
  let launch_fall = 2e-9 + floor((hfall - 2e-9) / period) * period
  meas tran sample_rise when v(k180)=$&half rise=1 td=$&launch_rise
  meas tran sample_fall when v(k180)=$&half rise=1 td=$&launch_fall

  * slide_mux delay and the time from y to the retiming flop's clock pin, for the step that hs_o
  * shows one period later
  let before_rise = launch_rise - period
  let before_fall = launch_fall - period
  let din = v(ep2)
  if $p = 4
    let din = v(op2)
  end
  if $p = 8
    let din = v(op6)
  end
  meas tran drise when din=$&half rise=1 td=$&before_rise
  meas tran dfall when din=$&half fall=1 td=$&before_fall
  meas tran yrise when v(sl_o)=$&half rise=1 td=$&before_rise
  meas tran yfall when v(sl_o)=$&half fall=1 td=$&before_fall
  meas tran clock_rise when v(k0)=$&half rise=1 td=yrise
  meas tran clock_fall when v(k0)=$&half rise=1 td=yfall

  * final values: the second period after the first step, and the period before it, which holds the
  * level that the second step returns to. The sliding LSB comes from their difference.
  let diff = v(sump) - v(sumn)
  let from_after = launch_first + 1.4e-9
  let to_after = launch_first + 2.3e-9
  let from_before = launch_first - 1.1e-9
  let to_before = launch_first - 0.2e-9
  meas tran final_after avg diff from=$&from_after to=$&to_after
  meas tran final_before avg diff from=$&from_before to=$&to_before
  let final_rise = final_before
  let final_fall = final_after
  if step_level gt half
    let final_rise = final_after
    let final_fall = final_before
  end
  let lsb = abs(final_rise - final_fall) / 62

  * last instant outside final +- 1 LSB within the period after each launch
  let inside_rise = (time gt launch_rise) and (time lt launch_rise + period)
  let inside_fall = (time gt launch_fall) and (time lt launch_fall + period)
  let settle_rise = vecmax(time * inside_rise * (abs(diff - final_rise) gt lsb))
  let settle_fall = vecmax(time * inside_fall * (abs(diff - final_fall) gt lsb))

  let lsb_mv = lsb * 1e3

  let delay_rise_ps = (yrise - drise) * 1e12
  let delay_fall_ps = (yfall - dfall) * 1e12
  let slack_rise_ps = (clock_rise - yrise) * 1e12
  let slack_fall_ps = (clock_fall - yfall) * 1e12
  let margin_rise_ps = (sample_rise - settle_rise) * 1e12
  let margin_fall_ps = (sample_fall - settle_fall) * 1e12

  * a step that does not hold for two periods has no final value, and the run must fail
  let spacing = abs(launch_rise - launch_fall)
  if (spacing lt 2.4e-9) or (spacing gt 2.6e-9)
    echo "position $p: hs_o does not hold each value for two periods"
    let margin_rise_ps = -1000
    let margin_fall_ps = -1000
  end
  let last_window = launch_rise + period
  if launch_fall gt launch_rise
    let last_window = launch_fall + period
  end
  if last_window gt tstop
    echo "position $p: the settling window ends after the run"
    let margin_rise_ps = -1000
    let margin_fall_ps = -1000
  end
  echo "position $p: lsb $&lsb_mv mV"
  echo "slide_mux_delay_ps = $&delay_rise_ps"
  echo "slide_mux_delay_ps = $&delay_fall_ps"
  echo "slide_mux_slack_ps = $&slack_rise_ps"
  echo "slide_mux_slack_ps = $&slack_fall_ps"
  echo "candidate_margin_ps = $&margin_rise_ps"
  echo "candidate_margin_ps = $&margin_fall_ps"
end
.endc
.end
