* slicer offset after trim, summer in front
.param swing=0.4
.param hist=0.18
.param ramp=0.02

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vdd 0 bias

* DRIVER
* 800 mVppd into 100 ohm with 100 ps edges, AC coupled and at zero through the operating point.
* During the trim (to 23.7 ns) it sends PRBS7 (x^7 + x^6 + 1 from all ones), which the CTLE's
* calibration gates must keep out. Then come runs at -hist and +hist, a falling ramp, a run at
* -hist and a rising ramp, each level changed at a falling clock edge. Each ramp has eleven levels
* 0.2*ramp apart. Vop and Von centre the ramps on the null once the first two runs have given the gain.
* ramp is sized so that each ramp spans about +-12 mV, the row's limit, at the summer output, where
* the driver's steps arrive with a gain near 0.63 at ff (extracted summer, 4.5 um loads). A trip
* outside its ramp is then outside the limit as well.
Vdp drvp_src 0 pwl(
+ 0 {0} 0.2500n {0} 0.3500n {swing*1} 4.6250n {swing*1} 4.7250n {swing*-1} 8.3750n {swing*-1}
+ 8.4750n {swing*1} 9.0000n {swing*1} 9.1000n {swing*-1} 12.1250n {swing*-1} 12.2250n {swing*1}
+ 13.3750n {swing*1} 13.4750n {swing*-1} 15.8750n {swing*-1} 15.9750n {swing*1} 16.5000n {swing*1}
+ 16.6000n {swing*-1} 17.1250n {swing*-1} 17.2250n {swing*1} 17.7500n {swing*1} 17.8500n {swing*-1}
+ 19.6250n {swing*-1} 19.7250n {swing*1} 22.1250n {swing*1} 22.2250n {swing*-1} 23.6750n {swing*-1}
+ 23.7750n {-hist} 31.1750n {-hist} 31.2750n {hist} 38.6750n {hist} 38.7750n {ramp*1}
+ 41.1750n {ramp*1} 41.2750n {ramp*0.8} 42.4250n {ramp*0.8} 42.5250n {ramp*0.6} 43.6750n {ramp*0.6}
+ 43.7750n {ramp*0.4} 44.9250n {ramp*0.4} 45.0250n {ramp*0.2} 46.1750n {ramp*0.2} 46.2750n {ramp*0}
+ 47.4250n {ramp*0} 47.5250n {ramp*-0.2} 48.6750n {ramp*-0.2} 48.7750n {ramp*-0.4}
+ 49.9250n {ramp*-0.4} 50.0250n {ramp*-0.6} 51.1750n {ramp*-0.6} 51.2750n {ramp*-0.8}
+ 52.4250n {ramp*-0.8} 52.5250n {ramp*-1} 53.6750n {ramp*-1} 53.7750n {-hist} 61.1750n {-hist}
+ 61.2750n {ramp*-1} 63.6750n {ramp*-1} 63.7750n {ramp*-0.8} 64.9250n {ramp*-0.8}
+ 65.0250n {ramp*-0.6} 66.1750n {ramp*-0.6} 66.2750n {ramp*-0.4} 67.4250n {ramp*-0.4}
+ 67.5250n {ramp*-0.2} 68.6750n {ramp*-0.2} 68.7750n {ramp*0} 69.9250n {ramp*0} 70.0250n {ramp*0.2}
+ 71.1750n {ramp*0.2} 71.2750n {ramp*0.4} 72.4250n {ramp*0.4} 72.5250n {ramp*0.6}
+ 73.6750n {ramp*0.6} 73.7750n {ramp*0.8} 74.9250n {ramp*0.8} 75.0250n {ramp*1})
Vdn drvn_src 0 pwl(
+ 0 {-(0)} 0.2500n {-(0)} 0.3500n {-(swing*1)} 4.6250n {-(swing*1)} 4.7250n {-(swing*-1)}
+ 8.3750n {-(swing*-1)} 8.4750n {-(swing*1)} 9.0000n {-(swing*1)} 9.1000n {-(swing*-1)}
+ 12.1250n {-(swing*-1)} 12.2250n {-(swing*1)} 13.3750n {-(swing*1)} 13.4750n {-(swing*-1)}
+ 15.8750n {-(swing*-1)} 15.9750n {-(swing*1)} 16.5000n {-(swing*1)} 16.6000n {-(swing*-1)}
+ 17.1250n {-(swing*-1)} 17.2250n {-(swing*1)} 17.7500n {-(swing*1)} 17.8500n {-(swing*-1)}
+ 19.6250n {-(swing*-1)} 19.7250n {-(swing*1)} 22.1250n {-(swing*1)} 22.2250n {-(swing*-1)}
+ 23.6750n {-(swing*-1)} 23.7750n {-(-hist)} 31.1750n {-(-hist)} 31.2750n {-(hist)}
+ 38.6750n {-(hist)} 38.7750n {-(ramp*1)} 41.1750n {-(ramp*1)} 41.2750n {-(ramp*0.8)}
+ 42.4250n {-(ramp*0.8)} 42.5250n {-(ramp*0.6)} 43.6750n {-(ramp*0.6)} 43.7750n {-(ramp*0.4)}
+ 44.9250n {-(ramp*0.4)} 45.0250n {-(ramp*0.2)} 46.1750n {-(ramp*0.2)} 46.2750n {-(ramp*0)}
+ 47.4250n {-(ramp*0)} 47.5250n {-(ramp*-0.2)} 48.6750n {-(ramp*-0.2)} 48.7750n {-(ramp*-0.4)}
+ 49.9250n {-(ramp*-0.4)} 50.0250n {-(ramp*-0.6)} 51.1750n {-(ramp*-0.6)} 51.2750n {-(ramp*-0.8)}
+ 52.4250n {-(ramp*-0.8)} 52.5250n {-(ramp*-1)} 53.6750n {-(ramp*-1)} 53.7750n {-(-hist)}
+ 61.1750n {-(-hist)} 61.2750n {-(ramp*-1)} 63.6750n {-(ramp*-1)} 63.7750n {-(ramp*-0.8)}
+ 64.9250n {-(ramp*-0.8)} 65.0250n {-(ramp*-0.6)} 66.1750n {-(ramp*-0.6)} 66.2750n {-(ramp*-0.4)}
+ 67.4250n {-(ramp*-0.4)} 67.5250n {-(ramp*-0.2)} 68.6750n {-(ramp*-0.2)} 68.7750n {-(ramp*0)}
+ 69.9250n {-(ramp*0)} 70.0250n {-(ramp*0.2)} 71.1750n {-(ramp*0.2)} 71.2750n {-(ramp*0.4)}
+ 72.4250n {-(ramp*0.4)} 72.5250n {-(ramp*0.6)} 73.6750n {-(ramp*0.6)} 73.7750n {-(ramp*0.8)}
+ 74.9250n {-(ramp*0.8)} 75.0250n {-(ramp*1)})
Vop drvp_off drvp_src 0
Von drvn_off drvn_src 0
Rdp drvp_off drvp 50
Rdn drvn_off drvn 50
Cdp drvp padp 100n
Cdn drvn padn 100n

* FRONT END
Xpadp padp vdd 0 rx_pad
Xpadn padn vdd 0 rx_pad
Xterm padp padn vdd 0 rx_term
Xctle padp padn cp cn hi hi hi cal vbn vdd 0 ctle
Xsum cp cn sump sumn lo lo lo lo lo lo lo lo lo lo lo lo lo lo vbn vdd 0 summer
Rlo lo 0 1k
Rhi hi vdd 1k
* calibration until the trim ends, then traffic
Vcal cal_src 0 pwl(0 {vdd} 23.7n {vdd} 23.75n 0)
Rcal cal_src cal 1k

* CLOCK
* 800 MHz from 50 ohm with 50 ps edges; the first rising edge is at 0.6 ns
Vck cksrc 0 pulse(0 {vdd} 0.575n 50p 50p 575p 1.25n)
Rck cksrc ck 50
Xck ck k vdd 0 clkbuf
* clock pins of the other ten flops on ck0, 9.3 fF each from their charge per edge at tt
Cflops k 0 93f

* THRESHOLDS
* every code bit from 1 kohm, altered by the search
Va0 a0s 0 0
Va1 a1s 0 0
Va2 a2s 0 0
Va3 a3s 0 0
Va4 a4s 0 0
Va5 a5s 0 0
Va6 a6s 0 0
Va7 a7s 0 0
Va8 a8s 0 0
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Vb3 b3s 0 0
Vb4 b4s 0 0
Vb5 b5s 0 0
Vb6 b6s 0 0
Vb7 b7s 0 0
Vb8 b8s 0 0
Vx0 x0s 0 0
Vx1 x1s 0 0
Vx2 x2s 0 0
Vx3 x3s 0 0
Vx4 x4s 0 0
Vx5 x5s 0 0
Vx6 x6s 0 0
Vx7 x7s 0 0
Vx8 x8s 0 0
Ra0 a0s a0 1k
Ra1 a1s a1 1k
Ra2 a2s a2 1k
Ra3 a3s a3 1k
Ra4 a4s a4 1k
Ra5 a5s a5 1k
Ra6 a6s a6 1k
Ra7 a7s a7 1k
Ra8 a8s a8 1k
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Rb3 b3s b3 1k
Rb4 b4s b4 1k
Rb5 b5s b5 1k
Rb6 b6s b6 1k
Rb7 b7s b7 1k
Rb8 b8s b8 1k
Rx0 x0s x0 1k
Rx1 x1s x1 1k
Rx2 x2s x2 1k
Rx3 x3s x3 1k
Rx4 x4s x4 1k
Rx5 x5s x5 1k
Rx6 x6s x6 1k
Rx7 x7s x7 1k
Rx8 x8s x8 1k
Xtha a0 a1 a2 a3 a4 a5 a6 a7 a8 thap than vbn vdd 0 thdac
Xthb b0 b1 b2 b3 b4 b5 b6 b7 b8 thbp thbn vbn vdd 0 thdac
Xthx x0 x1 x2 x3 x4 x5 x6 x7 x8 thxp thxn vbn vdd 0 thdac

* SLICERS AND THEIR LOADS
* the route from the summer, as in the lane
cw_sump sump 0 10f
cw_sumn sumn 0 10f
Xsla sump sumn thap than k qa qab vdd 0 slicer
Xslb sump sumn thbp thbn k qb qbb vdd 0 slicer
Xslx sump sumn thxp thxn k qx qxb vdd 0 slicer
Xml qa qb lo k lo lo dec vdd 0 mux_latch
Xff qx k err vdd 0 dff

* OPERATING POINT
* Every node of the circuit starts from its tt point, rounded to 10 mV, with the latches in fixed
* states. From there plain Newton converges in every sample at tt, ss and ff. Without it, gmin
* stepping settled on false points at ff (vbn near 0 V, KCL unmet), and source stepping fell back
* to ngspice's transient operating point, which leaves the pads near 0 V behind the 100 nF caps.
* The summer's divider and replica-load taps (vt1, vb1 to vb6, vr1 to vr3) lie inside resistor chains,
* which the extracted summer leaves unnamed, so ngspice skips those nodesets there with a warning.
.nodeset v(iref)=0.96 v(vbn)=0.96 v(padp)=1.1 v(padn)=1.1 v(xterm.ctap)=1.1
.nodeset v(cn)=1.42 v(cp)=1.42 v(xctle.sp)=0.94 v(xctle.sn)=0.94 v(xctle.tp)=0.09 v(xctle.tn)=0.09
+ v(xctle.a0)=0.94 v(xctle.b0)=0.94 v(xctle.a1)=0.94 v(xctle.b1)=0.94 v(xctle.a2)=0.94
+ v(xctle.b2)=0.94 v(xctle.cal_enb)=0
.nodeset v(sump)=1.36 v(sumn)=1.36 v(xsum.sp)=0.47 v(xsum.sn)=0.47 v(xsum.vtail)=0.84
+ v(xsum.dump)=0.59 v(xsum.pbias)=0.56 v(xsum.nbias_h2)=0.78 v(xsum.nbias_hs)=0.72 v(xsum.vcas)=1.42
+ v(xsum.h2_gp)=0 v(xsum.h2_ta)=1.35 v(xsum.h2_gn)=1.8 v(xsum.h2_tb)=1.35 v(xsum.h2_ca)=1.42
+ v(xsum.h2_tail)=1.11 v(xsum.h2_cb)=0 v(xsum.h2_x0)=0.57 v(xsum.h2_mb0)=1.8 v(xsum.h2_x1)=0.55
+ v(xsum.h2_mb1)=1.8 v(xsum.h2_x2)=0.47 v(xsum.h2_mb2)=1.8 v(xsum.h2_x3)=0.48 v(xsum.h2_mb3)=1.8
+ v(xsum.h2_x4)=0.5 v(xsum.h2_mb4)=1.8 v(xsum.h2_sb)=1.8 v(xsum.h2_db)=1.8 v(xsum.h2_np)=0
+ v(xsum.h2_nn)=0.04 v(xsum.hs_gp)=0 v(xsum.hs_ta)=1.31 v(xsum.hs_gn)=1.8 v(xsum.hs_tb)=1.34
+ v(xsum.hs_ca)=1.42 v(xsum.hs_tail)=1.08 v(xsum.hs_cb)=0 v(xsum.hs_x0)=0.57 v(xsum.hs_mb0)=1.8
+ v(xsum.hs_x1)=0.56 v(xsum.hs_mb1)=1.8 v(xsum.hs_x2)=0.54 v(xsum.hs_mb2)=1.8 v(xsum.hs_x3)=0.54
+ v(xsum.hs_mb3)=1.8 v(xsum.hs_x4)=0.54 v(xsum.hs_mb4)=1.8 v(xsum.hs_sb)=1.8 v(xsum.hs_db)=1.8
+ v(xsum.hs_np)=0 v(xsum.hs_nn)=0.06 v(xsum.vt1)=1.6 v(xsum.vref)=1.4 v(xsum.vb1)=1.2 v(xsum.vb2)=1
+ v(xsum.vb3)=0.8 v(xsum.vb4)=0.6 v(xsum.vb5)=0.4 v(xsum.vb6)=0.2 v(xsum.vr1)=1.7 v(xsum.vr2)=1.61
+ v(xsum.vr3)=1.51 v(xsum.rep)=1.41 v(xsum.rx)=0.25 v(xsum.oa)=0.85 v(xsum.ot)=0.57 v(xsum.pg)=0.79
.nodeset v(xtha.pref)=0.51 v(xtha.ndio)=0.81 v(thap)=1.39 v(than)=1.39 v(xtha.c0)=0.85
+ v(xtha.b0_n)=1.8 v(xtha.c1)=0.99 v(xtha.b1_n)=1.8 v(xtha.c2)=0.98 v(xtha.b2_n)=1.8 v(xtha.c3)=0.94
+ v(xtha.b3_n)=1.8 v(xtha.c4)=0.94 v(xtha.b4_n)=1.8 v(xtha.c5)=0.95 v(xtha.b5_n)=1.8 v(xtha.c6)=0.93
+ v(xtha.b6_n)=1.8 v(xtha.c7)=0.94 v(xtha.b7_n)=1.8 v(xtha.c8)=0.94 v(xtha.b8_n)=1.8 v(xtha.c9)=0.9
+ v(xthb.pref)=0.53 v(xthb.ndio)=0.79 v(thbp)=1.43 v(thbn)=1.43 v(xthb.c0)=0.91 v(xthb.b0_n)=1.8
+ v(xthb.c1)=0.93 v(xthb.b1_n)=1.8 v(xthb.c2)=0.96 v(xthb.b2_n)=1.8 v(xthb.c3)=0.96 v(xthb.b3_n)=1.8
+ v(xthb.c4)=0.95 v(xthb.b4_n)=1.8 v(xthb.c5)=0.94 v(xthb.b5_n)=1.8 v(xthb.c6)=0.95 v(xthb.b6_n)=1.8
+ v(xthb.c7)=0.95 v(xthb.b7_n)=1.8 v(xthb.c8)=0.96 v(xthb.b8_n)=1.8 v(xthb.c9)=0.95
+ v(xthx.pref)=0.52 v(xthx.ndio)=0.8 v(thxp)=1.41 v(thxn)=1.41 v(xthx.c0)=0.95 v(xthx.b0_n)=1.8
+ v(xthx.c1)=0.87 v(xthx.b1_n)=1.8 v(xthx.c2)=0.96 v(xthx.b2_n)=1.8 v(xthx.c3)=0.93 v(xthx.b3_n)=1.8
+ v(xthx.c4)=0.96 v(xthx.b4_n)=1.8 v(xthx.c5)=0.95 v(xthx.b5_n)=1.8 v(xthx.c6)=0.94 v(xthx.b6_n)=1.8
+ v(xthx.c7)=0.94 v(xthx.b7_n)=1.8 v(xthx.c8)=0.95 v(xthx.b8_n)=1.8 v(xthx.c9)=0.97
.nodeset v(xck.mid)=1.8 v(k)=0
.nodeset v(xsla.xa)=1.8 v(xsla.tail)=1.13 v(xsla.xb)=1.8 v(xsla.outn)=1.8 v(xsla.outp)=1.8
+ v(xsla.sp)=0 v(xsla.sn)=0 v(xsla.spb)=1.8 v(xsla.snb)=1.8 v(qa)=1.8 v(qab)=0 v(xslb.xa)=1.8
+ v(xslb.tail)=1.16 v(xslb.xb)=1.8 v(xslb.outn)=1.8 v(xslb.outp)=1.8 v(xslb.sp)=0 v(xslb.sn)=0
+ v(xslb.spb)=1.8 v(xslb.snb)=1.8 v(qb)=0 v(qbb)=1.8 v(xslx.xa)=1.8 v(xslx.tail)=1.15 v(xslx.xb)=1.8
+ v(xslx.outn)=1.8 v(xslx.outp)=1.8 v(xslx.sp)=0 v(xslx.sn)=0 v(xslx.spb)=1.8 v(xslx.snb)=1.8
+ v(qx)=1.8 v(qxb)=0
.nodeset v(xml.fbn)=1.8 v(xml.sa_p)=1.8 v(xml.selan)=1.8 v(xml.sa_n)=0 v(xml.sela)=0 v(xml.enan)=1.8
+ v(xml.ea_n)=0.06 v(xml.ena)=0 v(xml.enbn)=1.8 v(xml.eb_n)=1.47 v(xml.enb)=0 v(xml.l)=0
+ v(xml.pa)=1.65 v(xml.na)=0 v(xml.pb)=0.36 v(xml.nb)=0 v(xml.cb)=1.8 v(xml.kp_p)=0.31 v(dec)=1.8
+ v(xml.kp_n)=0 v(xff.cb)=1.8 v(xff.dn)=0 v(xff.m1)=0 v(xff.mb)=1.8 v(xff.m2)=0 v(xff.fbm_p)=1.72
+ v(xff.fbm_n)=0 v(xff.s1)=0 v(xff.fbs_p)=0.28 v(err)=1.8 v(xff.fbs_n)=0
.options klu bypass=1
.control
set num_threads=1

* TRIM
* The logic's search, for the three slicers at once: a binary search of the offset-binary code
* (code + 256) from the top bit, keeping a bit when the slicer decides 1. The logic takes the
* majority of 64 decisions, which a noiseless run does not need, so each step here takes one
* decision, on the second clock edge after the code change (edges 2j + 2), to leave the
* threshold a full period to settle.
* A 20 to 50 ps step changed the trim codes of the first sample at tt and moved its offset_mv by
* 0.3 to 0.7 mV, so the step stays at 10 ps.
foreach s a b x
  let u$s = 0
end
let step = 0
let weight = 256
save v(vdd) v(sump) v(sumn) v(qa) v(qb) v(qx) v(vbn) v(padp) v(padn) i(vdd)
save v(xsum.rep) v(xsum.vref) v(xsum.vtail) v(xsum.pg)
stop when time > 0.62n
tran 10p 76.6n
let supply = v(vdd)[0]

* OPERATING POINT CHECK
.include slicer_op.inc

while step < 9
  foreach s a b x
    let code = u$s + weight - 256
    if code < 0
      let code = code + 512
    end
    let bit = 0
    while bit < 9
      let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
      alter v{$s}$&bit dc=$&level
      let bit = bit + 1
    end
  end
  delete all
  let tstop = 0.6e-9 + (2*step + 2.5)*1.25e-9
  stop when time > $&tstop
  resume
  let tread = 0.6e-9 + (2*step + 2.4)*1.25e-9
  foreach s a b x
    meas tran qnow find v(q$s) at=$&tread
    if qnow > supply/2
      let u$s = u$s + weight
    end
  end
  let weight = weight/2
  let step = step + 1
end

* TRIMMED CODES
foreach s a b x
  let trimmed = u$s - 256
  echo "trim_{$s} = $&trimmed"
  let code = trimmed
  if code < 0
    let code = code + 512
  end
  let bit = 0
  while bit < 9
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter v{$s}$&bit dc=$&level
    let bit = bit + 1
  end
end
delete all
stop when time > 38.725n
resume

* NULL
* the summer output with its input nulled, at the sampling instants of the trim
let vsum = v(sump) - v(sumn)
let null = 0
let edge = 1
while edge < 19
  let tsample = 0.6e-9 + (edge + 0.04)*1.25e-9
  meas tran vnow find vsum at=$&tsample
  let null = null + vnow/18
  let edge = edge + 1
end
let null_mv = 1000*null
echo "null_mv = $&null_mv"

* RAMP CENTRE
* gain from the driver to the summer output, from the ends of the runs on edges 24 and 30
* (0.18 is the hist parameter)
meas tran vdown find vsum at=30.65n
meas tran vup find vsum at=38.15n
let gain = (vup - vdown)/(4*0.18)
let centre = (null - (vup + vdown)/2)/gain
let half = centre/2
let minus = -half
alter vop dc=$&half
alter von dc=$&minus
let run_up_mv = 1000*vup
let run_down_mv = 1000*vdown
echo "run_up_mv = $&run_up_mv"
echo "run_down_mv = $&run_down_mv"
delete all
resume

* TRIPS AFTER EACH HISTORY
* The falling ramp on edges 31 to 42 follows the run at +hist and the rising ramp on edges 49
* to 60 a run at -hist. The first edge of a ramp repeats its first level, because the CTLE's
* peaking still carries the step from the run there, and is skipped. The trip is the mean of
* the summer outputs on either side of the first change of decision, and the trip is known to
* half the gap between them (bracket).
let vsum = v(sump) - v(sumn)
let worst = 0
let found = 0
foreach history 1 -1
  if $history > 0
    set tag = up
    let first = 32
  else
    set tag = down
    let first = 50
  end
  foreach s a b x
    let before = -1
    let vbefore = 0
    let trip = 0
    let bracket = 0
    let flips = 0
    let edge = first
    while edge < first + 11
      let tread = 0.6e-9 + (edge + 0.4)*1.25e-9
      let tsample = 0.6e-9 + (edge + 0.04)*1.25e-9
      meas tran qnow find v(q$s) at=$&tread
      meas tran vnow find vsum at=$&tsample
      let decision = 0
      if qnow > supply/2
        let decision = 1
      end
      if before >= 0
        if decision ne before
          if flips eq 0
            let trip = (vnow + vbefore)/2
            let bracket = abs(vnow - vbefore)
          end
          let flips = flips + 1
        end
      end
      let before = decision
      let vbefore = vnow
      let edge = edge + 1
    end
    let offset = 1000*(trip - null)
    echo "offset_{$s}_{$tag}_mv = $&offset"
    echo "flips_{$s}_{$tag} = $&flips"
    let bracket_mv = 1000*bracket
    echo "bracket_{$s}_{$tag}_mv = $&bracket_mv"
    if flips > 0
      let found = found + 1
      if abs(offset) > worst
        let worst = abs(offset)
      end
    end
  end
end

* A ramp without a change of decision leaves no offset, so the figure is not printed.
if found eq 6
  echo "offset_mv = $&worst"
else
  echo "a trip lies outside its ramp"
end
.endc
.end
