v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -1560 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -1520 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -1480 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -1440 0 0 {name=p4 lab=vss}
T {INVERTER CHAIN} -60 -10 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 90 0 0 {name=MP1 L=0.15 W=20.0 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1 lab=mid}
C {devices/lab_pin.sym} 20 60 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 90 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 90 0 0 {name=l4 lab=vdd}
T {35 fF pin, 2 ps on the 50 ohm source} -40 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 90 0 0 {name=MN1 L=0.15 W=8.0 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 380 120 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 340 90 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 380 90 0 0 {name=l8 lab=vss}
T {n at 0.4x the p for equal edges} 320 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 90 0 0 {name=MP2 L=0.15 W=40.0 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 120 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 740 60 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 700 90 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 740 90 0 0 {name=l12 lab=vdd}
T {200 fF load, 56 ps 20-80 edges at ss} 680 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 90 0 0 {name=MN2 L=0.15 W=16.0 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l15 lab=mid}
C {devices/lab_pin.sym} 1100 90 0 0 {name=l16 lab=vss}
T {n at 0.4x the p for equal edges} 1040 138 0 0 0.15 0.15 {}
T {WIRE} -60 340 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 440 0 0 {name=cw_out m=1 value=30f}
C {devices/lab_pin.sym} 0 410 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 0 470 0 0 {name=l18 lab=vss}
T {about 200 um of met2 at 0.15 fF/um to 3 slicers, 1 latch, 12 flops} -40 488 0 0 0.15 0.15 {}
