v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -700 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -700 -320 0 0 {name=p3 lab=thp}
C {devices/ipin.sym} -700 -280 0 0 {name=p4 lab=thn}
C {devices/ipin.sym} -700 -240 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -700 -200 0 0 {name=p6 lab=q}
C {devices/opin.sym} -700 -160 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -700 -120 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -700 -80 0 0 {name=p9 lab=vss}
T {PORTS} -720 -450 0 0 0.3 0.3 {}
T {INPUT AND THRESHOLD PAIRS} -300 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M1 L=0.15 W=2.5 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 0 {name=l1 lab=xa}
C {devices/lab_pin.sym} -220 200 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} -180 230 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} -180 200 0 0 {name=l4 lab=vss}
T {10 um each, both pairs give about 10 mV offset sigma} -160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 L=0.15 W=2.5 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l5 lab=xb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=M3 L=0.15 W=2.5 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 0 {name=l9 lab=xa}
C {devices/lab_pin.sym} -220 400 0 0 {name=l10 lab=thn}
C {devices/lab_pin.sym} -180 430 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} -180 400 0 0 {name=l12 lab=vss}
T {same as the main pair, so the trip follows thp - thn 1:1} -160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M4 L=0.15 W=2.5 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l13 lab=xb}
C {devices/lab_pin.sym} 180 400 0 0 {name=l14 lab=thp}
C {devices/lab_pin.sym} 220 430 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 220 400 0 0 {name=l16 lab=vss}
T {one shared tail: the trip then depends on the pairs having the same CM} -300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5 L=0.15 W=3 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 20 630 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 lab=vss}
T {12 um clocked tail, fast turn-on for both pairs} 40 630 0 0 0.2 0.2 {}
T {LATCH} -300 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 0 0 0 {name=M6 L=0.15 W=3 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} -220 0 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} -180 30 0 0 {name=l23 lab=xa}
C {devices/lab_pin.sym} -180 0 0 0 {name=l24 lab=vss}
T {low Vt, regenerates from the 0.8 V dip at ss} -160 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M7 L=0.15 W=3 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l27 lab=xb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l30 lab=outp}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l32 lab=vdd}
T {restores the winning side} -160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l36 lab=vdd}
C {devices/capa.sym} -400 0 0 0 {name=cw_outn m=1 value=1f}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l37 lab=outn}
C {devices/lab_pin.sym} -400 30 0 0 {name=l38 lab=vss}
T {about 15 um of met1 to the SR latch} -380 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 0 0 0 {name=cw_outp m=1 value=1f}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l40 lab=vss}
T {PRECHARGE} 500 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l44 lab=vdd}
T {full reset within half a period at ss} 640 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l46 lab=clk}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l49 lab=xa}
C {devices/lab_pin.sym} 580 0 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l51 lab=xb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l52 lab=vdd}
T {equalizes xa and xb while they precharge} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l55 lab=outp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l56 lab=vdd}
T {removes what the precharge leaves} 840 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l401 lab=xa}
C {devices/lab_pin.sym} 580 200 0 0 {name=l402 lab=clk}
C {devices/lab_pin.sym} 620 170 0 0 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 620 200 0 0 {name=l404 lab=vdd}
T {xa and xb start every decision from vdd, so the kick into the 1.6 kohm thdac carries no history} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l405 lab=xb}
C {devices/lab_pin.sym} 780 200 0 0 {name=l406 lab=clk}
C {devices/lab_pin.sym} 820 170 0 0 {name=l407 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l408 lab=vdd}
T {OUTPUT BUFFERS} 1100 -320 0 0 0.3 0.3 {}
T {The output latch sits behind inverters, so the StrongARM outputs see the same load whatever the held decision.} 1100 -380 0 0 0.2 0.2 {}
T {Driven directly, the state of an SR latch moved the trip by 2.8 mV with the last decision.} 1100 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -200 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l201 lab=sp}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l202 lab=outp}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l204 lab=vdd}
T {high Vt, stays off in the 0.8 V common-mode dip} 1240 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l205 lab=sp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l206 lab=outp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l208 lab=vss}
T {low switching point, fires on the falling side only} 1240 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -200 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l209 lab=sn}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l210 lab=outn}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l213 lab=sn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l214 lab=outn}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l217 lab=spb}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l218 lab=sp}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l220 lab=vdd}
T {skewed for a fast falling output} 1640 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l221 lab=spb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l222 lab=sp}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l225 lab=snb}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l226 lab=sn}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l229 lab=snb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l230 lab=sn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l232 lab=vss}
T {OUTPUT LATCH} 2100 -320 0 0 0.3 0.3 {}
T {Each output is pulled up and down by its own decision path, and a weak keeper holds it through the precharge.} 2100 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M22 L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l233 lab=q}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l234 lab=snb}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l236 lab=vdd}
T {sets q on a 1, sized against the 12 fF of the mux_latch and flop inputs} 2240 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l237 lab=q}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l238 lab=sp}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l240 lab=vss}
T {clears q on a 0} 2240 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M24 L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l241 lab=qb}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l242 lab=spb}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l245 lab=qb}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l246 lab=sn}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l249 lab=q}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l250 lab=qb}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l252 lab=vdd}
T {keeper, minimum size so the set devices win at once} 2240 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l253 lab=q}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l254 lab=qb}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l257 lab=qb}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l258 lab=q}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l261 lab=qb}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l262 lab=q}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l264 lab=vss}
