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
T {xa and xb are only equalized, they charge to about 1 V through M6 and M7} 640 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l53 lab=outn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l55 lab=outp}
C {devices/lab_pin.sym} 820 0 0 0 {name=l56 lab=vdd}
T {removes what the precharge leaves} 840 30 0 0 0.2 0.2 {}
T {SR LATCH} 1100 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -200 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l57 lab=q}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l60 lab=vdd}
T {high Vt, stays off in the common-mode dip of outn} 1240 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l61 lab=q}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l62 lab=qb}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l64 lab=vdd}
T {hold only} 1440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M16 L=0.15 W=2.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l65 lab=q}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l67 lab=nq}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l68 lab=vss}
T {late input on top of the stack} 1240 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l69 lab=nq}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l70 lab=outn}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l72 lab=vss}
T {low Vt, its gate is the winning side while it recovers} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -200 0 0 {name=M18 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l73 lab=qb}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l74 lab=outp}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -200 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -170 0 0 {name=l77 lab=qb}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 1920 -230 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1920 -200 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=M20 L=0.15 W=2.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l81 lab=qb}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l83 lab=nqb}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 200 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l85 lab=nqb}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l86 lab=outp}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l88 lab=vss}
T {Standard-Vt set devices start to pull the low output up in the dip, and their Miller charge} 1100 350 0 0 0.2 0.2 {}
T {made the slicer repeat its last decision (7 mV hysteresis at ff). High Vt keeps it near 1 mV.} 1100 370 0 0 0.2 0.2 {}
