v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -700 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -700 -320 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -700 -280 0 0 {name=p4 lab=hp}
C {devices/opin.sym} -700 -240 0 0 {name=p5 lab=hn}
C {devices/opin.sym} -700 -200 0 0 {name=p6 lab=clkd}
C {devices/iopin.sym} -700 -160 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -700 -120 0 0 {name=p8 lab=vss}
T {PORTS} -720 -450 0 0 0.3 0.3 {}
T {SAMPLING SWITCHES} -300 100 0 0 0.3 0.3 {}
T {The switches track while clk is low and hold from its rising edge. The error slicer decides on clkd, after the hold.} -300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 200 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 170 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -220 200 0 0 {name=l2 lab=cg}
C {devices/lab_pin.sym} -180 230 0 0 {name=l3 lab=hp}
C {devices/lab_pin.sym} -180 200 0 0 {name=l4 lab=vdd}
T {8 um: the low side has only about 0.3 V of overdrive, and 4 um lagged the summer output by 30 ps} -160 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M2 L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=cg}
C {devices/lab_pin.sym} 220 230 0 0 {name=l7 lab=hn}
C {devices/lab_pin.sym} 220 200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 500 0 0 {name=R1 L=1.06 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 470 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} -200 530 0 0 {name=l10 lab=cg}
C {devices/lab_pin.sym} -220 500 0 0 {name=l11 lab=vss}
T {about 1 kohm, with the gates of M1 and M2 it delays the hold so that it lands on the clock edge, not 20 ps before it} -170 480 0 0 0.2 0.2 {}
T {CHARGE CANCELLATION} 500 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l12 lab=hp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l13 lab=clkb}
C {devices/lab_pin.sym} 620 230 0 0 {name=l14 lab=hp}
C {devices/lab_pin.sym} 620 200 0 0 {name=l15 lab=vdd}
T {half the switch, takes back its clock feedthrough, which alone lifted the held inputs by 250 mV} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l16 lab=hn}
C {devices/lab_pin.sym} 980 200 0 0 {name=l17 lab=clkb}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l18 lab=hn}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l19 lab=vdd}
T {DELAYED CLOCK} 1300 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l21 lab=clk}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l22 lab=clkb}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l23 lab=vdd}
T {drives the dummies and M7} 1440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l24 lab=clkb}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l25 lab=clk}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l27 lab=vss}
T {n at half the p} 1440 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M7 L=0.15 W=16 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l29 lab=clkb}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l30 lab=clkd}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l31 lab=vdd}
T {slicer clock pin, about 30 fF, rises 60 to 90 ps after clk, once the hold has settled} 1840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l32 lab=clkd}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l33 lab=clkb}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l35 lab=vss}
T {n at half the p} 1840 430 0 0 0.2 0.2 {}
