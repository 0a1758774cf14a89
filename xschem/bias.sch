v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -170 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -400 -140 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -400 -110 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
T {PORTS} -420 -220 0 0 0.25 0.25 {}
T {REFERENCE DIODE} -60 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {unit device, 25 uA of iref} 40 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=iref}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {unit device, 25 uA of iref} 40 180 0 0 0.25 0.25 {}
T {BIAS LINE FILTER} 340 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=R1 L=20 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 lab=iref}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=vss}
T {about 10 kohm, with C1 an 8 ns pole against tail kickback} 430 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} 400 230 0 0 {name=l13 lab=vss}
T {about 0.8 pF decoupling} 430 180 0 0 0.25 0.25 {}
