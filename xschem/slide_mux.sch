v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -1560 0 0 {name=p1 lab=d3}
C {devices/ipin.sym} -300 -1520 0 0 {name=p2 lab=d4}
C {devices/ipin.sym} -300 -1480 0 0 {name=p3 lab=d5}
C {devices/ipin.sym} -300 -1440 0 0 {name=p4 lab=d6}
C {devices/ipin.sym} -300 -1400 0 0 {name=p5 lab=d7}
C {devices/ipin.sym} -300 -1360 0 0 {name=p6 lab=d8}
C {devices/ipin.sym} -300 -1320 0 0 {name=p7 lab=s0}
C {devices/ipin.sym} -300 -1280 0 0 {name=p8 lab=s1}
C {devices/ipin.sym} -300 -1240 0 0 {name=p9 lab=s2}
C {devices/opin.sym} -300 -1200 0 0 {name=p10 lab=y}
C {devices/iopin.sym} -300 -1160 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 -1120 0 0 {name=p12 lab=vss}
T {SELECT DECODE, STATIC} -60 -10 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 90 0 0 {name=MPs0 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1 lab=s0n}
C {devices/lab_pin.sym} 20 60 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 90 0 0 {name=l3 lab=s0}
C {devices/lab_pin.sym} 20 90 0 0 {name=l4 lab=vdd}
T {static, min} -40 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 90 0 0 {name=MNs0 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l5 lab=s0n}
C {devices/lab_pin.sym} 380 120 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 340 90 0 0 {name=l7 lab=s0}
C {devices/lab_pin.sym} 380 90 0 0 {name=l8 lab=vss}
T {static, min} 320 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 90 0 0 {name=MPs1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 120 0 0 {name=l9 lab=s1n}
C {devices/lab_pin.sym} 740 60 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 700 90 0 0 {name=l11 lab=s1}
C {devices/lab_pin.sym} 740 90 0 0 {name=l12 lab=vdd}
T {static, min} 680 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 90 0 0 {name=MNs1 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l13 lab=s1n}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l15 lab=s1}
C {devices/lab_pin.sym} 1100 90 0 0 {name=l16 lab=vss}
T {static, min} 1040 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 90 0 0 {name=MPs2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l17 lab=s2n}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l19 lab=s2}
C {devices/lab_pin.sym} 1460 90 0 0 {name=l20 lab=vdd}
T {static, min} 1400 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 90 0 0 {name=MNs2 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l21 lab=s2n}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1780 90 0 0 {name=l23 lab=s2}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l24 lab=vss}
T {static, min} 1760 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 90 0 0 {name=MPdec3a L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l25 lab=dec3_p1}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2140 90 0 0 {name=l27 lab=s2}
C {devices/lab_pin.sym} 2180 90 0 0 {name=l28 lab=vdd}
T {static NOR3 for code 0, series p at 2x} 2120 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 90 0 0 {name=MPdec3b L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 120 0 0 {name=l29 lab=dec3_p2}
C {devices/lab_pin.sym} 2540 60 0 0 {name=l30 lab=dec3_p1}
C {devices/lab_pin.sym} 2500 90 0 0 {name=l31 lab=s1}
C {devices/lab_pin.sym} 2540 90 0 0 {name=l32 lab=vdd}
T {series p, 2x the n} 2480 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MPdec3c L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 380 0 0 {name=l33 lab=en3}
C {devices/lab_pin.sym} 20 320 0 0 {name=l34 lab=dec3_p2}
C {devices/lab_pin.sym} -20 350 0 0 {name=l35 lab=s0}
C {devices/lab_pin.sym} 20 350 0 0 {name=l36 lab=vdd}
T {series p, 2x the n} -40 398 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 350 0 0 {name=MNdec3a L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 320 0 0 {name=l37 lab=en3}
C {devices/lab_pin.sym} 380 380 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 340 350 0 0 {name=l39 lab=s2}
C {devices/lab_pin.sym} 380 350 0 0 {name=l40 lab=vss}
T {static, min} 320 398 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 350 0 0 {name=MNdec3b L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 320 0 0 {name=l41 lab=en3}
C {devices/lab_pin.sym} 740 380 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 700 350 0 0 {name=l43 lab=s1}
C {devices/lab_pin.sym} 740 350 0 0 {name=l44 lab=vss}
T {static, min} 680 398 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 350 0 0 {name=MNdec3c L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l45 lab=en3}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1060 350 0 0 {name=l47 lab=s0}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l48 lab=vss}
T {static, min} 1040 398 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 350 0 0 {name=MPdec4a L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l49 lab=dec4_p1}
C {devices/lab_pin.sym} 1460 320 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l51 lab=s2}
C {devices/lab_pin.sym} 1460 350 0 0 {name=l52 lab=vdd}
T {static NOR3 for code 1, series p at 2x} 1400 398 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 350 0 0 {name=MPdec4b L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l53 lab=dec4_p2}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l54 lab=dec4_p1}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l55 lab=s1}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l56 lab=vdd}
T {series p, 2x the n} 1760 398 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 350 0 0 {name=MPdec4c L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 380 0 0 {name=l57 lab=en4}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l58 lab=dec4_p2}
C {devices/lab_pin.sym} 2140 350 0 0 {name=l59 lab=s0n}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l60 lab=vdd}
T {series p, 2x the n} 2120 398 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 350 0 0 {name=MNdec4a L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 320 0 0 {name=l61 lab=en4}
C {devices/lab_pin.sym} 2540 380 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2500 350 0 0 {name=l63 lab=s2}
C {devices/lab_pin.sym} 2540 350 0 0 {name=l64 lab=vss}
T {static, min} 2480 398 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 610 0 0 {name=MNdec4b L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 580 0 0 {name=l65 lab=en4}
C {devices/lab_pin.sym} 20 640 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} -20 610 0 0 {name=l67 lab=s1}
C {devices/lab_pin.sym} 20 610 0 0 {name=l68 lab=vss}
T {static, min} -40 658 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 610 0 0 {name=MNdec4c L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 580 0 0 {name=l69 lab=en4}
C {devices/lab_pin.sym} 380 640 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 340 610 0 0 {name=l71 lab=s0n}
C {devices/lab_pin.sym} 380 610 0 0 {name=l72 lab=vss}
T {static, min} 320 658 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 610 0 0 {name=MPdec5a L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 640 0 0 {name=l73 lab=dec5_p1}
C {devices/lab_pin.sym} 740 580 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 700 610 0 0 {name=l75 lab=s2}
C {devices/lab_pin.sym} 740 610 0 0 {name=l76 lab=vdd}
T {static NOR3 for code 2, series p at 2x} 680 658 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 610 0 0 {name=MPdec5b L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 640 0 0 {name=l77 lab=dec5_p2}
C {devices/lab_pin.sym} 1100 580 0 0 {name=l78 lab=dec5_p1}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l79 lab=s1n}
C {devices/lab_pin.sym} 1100 610 0 0 {name=l80 lab=vdd}
T {series p, 2x the n} 1040 658 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 610 0 0 {name=MPdec5c L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 640 0 0 {name=l81 lab=en5}
C {devices/lab_pin.sym} 1460 580 0 0 {name=l82 lab=dec5_p2}
C {devices/lab_pin.sym} 1420 610 0 0 {name=l83 lab=s0}
C {devices/lab_pin.sym} 1460 610 0 0 {name=l84 lab=vdd}
T {series p, 2x the n} 1400 658 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 610 0 0 {name=MNdec5a L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 580 0 0 {name=l85 lab=en5}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1780 610 0 0 {name=l87 lab=s2}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l88 lab=vss}
T {static, min} 1760 658 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 610 0 0 {name=MNdec5b L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 580 0 0 {name=l89 lab=en5}
C {devices/lab_pin.sym} 2180 640 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2140 610 0 0 {name=l91 lab=s1n}
C {devices/lab_pin.sym} 2180 610 0 0 {name=l92 lab=vss}
T {static, min} 2120 658 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 610 0 0 {name=MNdec5c L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 580 0 0 {name=l93 lab=en5}
C {devices/lab_pin.sym} 2540 640 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2500 610 0 0 {name=l95 lab=s0}
C {devices/lab_pin.sym} 2540 610 0 0 {name=l96 lab=vss}
T {static, min} 2480 658 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 870 0 0 {name=MPdec6a L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 900 0 0 {name=l97 lab=dec6_p1}
C {devices/lab_pin.sym} 20 840 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} -20 870 0 0 {name=l99 lab=s2}
C {devices/lab_pin.sym} 20 870 0 0 {name=l100 lab=vdd}
T {static NOR3 for code 3, series p at 2x} -40 918 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 870 0 0 {name=MPdec6b L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 900 0 0 {name=l101 lab=dec6_p2}
C {devices/lab_pin.sym} 380 840 0 0 {name=l102 lab=dec6_p1}
C {devices/lab_pin.sym} 340 870 0 0 {name=l103 lab=s1n}
C {devices/lab_pin.sym} 380 870 0 0 {name=l104 lab=vdd}
T {series p, 2x the n} 320 918 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 870 0 0 {name=MPdec6c L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 900 0 0 {name=l105 lab=en6}
C {devices/lab_pin.sym} 740 840 0 0 {name=l106 lab=dec6_p2}
C {devices/lab_pin.sym} 700 870 0 0 {name=l107 lab=s0n}
C {devices/lab_pin.sym} 740 870 0 0 {name=l108 lab=vdd}
T {series p, 2x the n} 680 918 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 870 0 0 {name=MNdec6a L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 840 0 0 {name=l109 lab=en6}
C {devices/lab_pin.sym} 1100 900 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1060 870 0 0 {name=l111 lab=s2}
C {devices/lab_pin.sym} 1100 870 0 0 {name=l112 lab=vss}
T {static, min} 1040 918 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 870 0 0 {name=MNdec6b L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 840 0 0 {name=l113 lab=en6}
C {devices/lab_pin.sym} 1460 900 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l115 lab=s1n}
C {devices/lab_pin.sym} 1460 870 0 0 {name=l116 lab=vss}
T {static, min} 1400 918 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 870 0 0 {name=MNdec6c L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 840 0 0 {name=l117 lab=en6}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1780 870 0 0 {name=l119 lab=s0n}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l120 lab=vss}
T {static, min} 1760 918 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 870 0 0 {name=MPdec7a L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l121 lab=dec7_p1}
C {devices/lab_pin.sym} 2180 840 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2140 870 0 0 {name=l123 lab=s2n}
C {devices/lab_pin.sym} 2180 870 0 0 {name=l124 lab=vdd}
T {static NOR3 for code 4, series p at 2x} 2120 918 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 870 0 0 {name=MPdec7b L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 900 0 0 {name=l125 lab=dec7_p2}
C {devices/lab_pin.sym} 2540 840 0 0 {name=l126 lab=dec7_p1}
C {devices/lab_pin.sym} 2500 870 0 0 {name=l127 lab=s1}
C {devices/lab_pin.sym} 2540 870 0 0 {name=l128 lab=vdd}
T {series p, 2x the n} 2480 918 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1130 0 0 {name=MPdec7c L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l129 lab=en7}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l130 lab=dec7_p2}
C {devices/lab_pin.sym} -20 1130 0 0 {name=l131 lab=s0}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l132 lab=vdd}
T {series p, 2x the n} -40 1178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1130 0 0 {name=MNdec7a L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l133 lab=en7}
C {devices/lab_pin.sym} 380 1160 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 340 1130 0 0 {name=l135 lab=s2n}
C {devices/lab_pin.sym} 380 1130 0 0 {name=l136 lab=vss}
T {static, min} 320 1178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1130 0 0 {name=MNdec7b L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l137 lab=en7}
C {devices/lab_pin.sym} 740 1160 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 700 1130 0 0 {name=l139 lab=s1}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l140 lab=vss}
T {static, min} 680 1178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1130 0 0 {name=MNdec7c L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l141 lab=en7}
C {devices/lab_pin.sym} 1100 1160 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1060 1130 0 0 {name=l143 lab=s0}
C {devices/lab_pin.sym} 1100 1130 0 0 {name=l144 lab=vss}
T {static, min} 1040 1178 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1130 0 0 {name=MPdec8aa L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1160 0 0 {name=l145 lab=dec8a_p}
C {devices/lab_pin.sym} 1460 1100 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l147 lab=s1}
C {devices/lab_pin.sym} 1460 1130 0 0 {name=l148 lab=vdd}
T {codes 5 to 7 all pick d8} 1400 1178 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1130 0 0 {name=MPdec8ab L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1160 0 0 {name=l149 lab=s10n}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l150 lab=dec8a_p}
C {devices/lab_pin.sym} 1780 1130 0 0 {name=l151 lab=s0}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l152 lab=vdd}
T {series p, 2x the n} 1760 1178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1130 0 0 {name=MNdec8aa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l153 lab=s10n}
C {devices/lab_pin.sym} 2180 1160 0 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 2140 1130 0 0 {name=l155 lab=s1}
C {devices/lab_pin.sym} 2180 1130 0 0 {name=l156 lab=vss}
T {static, min} 2120 1178 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1130 0 0 {name=MNdec8ab L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1100 0 0 {name=l157 lab=s10n}
C {devices/lab_pin.sym} 2540 1160 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2500 1130 0 0 {name=l159 lab=s0}
C {devices/lab_pin.sym} 2540 1130 0 0 {name=l160 lab=vss}
T {static, min} 2480 1178 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1390 0 0 {name=MPdec8a L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l161 lab=dec8_p}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} -20 1390 0 0 {name=l163 lab=s2n}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l164 lab=vdd}
T {static NOR2, series p at 2x} -40 1438 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1390 0 0 {name=MPdec8b L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1420 0 0 {name=l165 lab=en8}
C {devices/lab_pin.sym} 380 1360 0 0 {name=l166 lab=dec8_p}
C {devices/lab_pin.sym} 340 1390 0 0 {name=l167 lab=s10n}
C {devices/lab_pin.sym} 380 1390 0 0 {name=l168 lab=vdd}
T {series p, 2x the n} 320 1438 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1390 0 0 {name=MNdec8a L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1360 0 0 {name=l169 lab=en8}
C {devices/lab_pin.sym} 740 1420 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 700 1390 0 0 {name=l171 lab=s2n}
C {devices/lab_pin.sym} 740 1390 0 0 {name=l172 lab=vss}
T {static, min} 680 1438 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1390 0 0 {name=MNdec8b L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1360 0 0 {name=l173 lab=en8}
C {devices/lab_pin.sym} 1100 1420 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1060 1390 0 0 {name=l175 lab=s10n}
C {devices/lab_pin.sym} 1100 1390 0 0 {name=l176 lab=vss}
T {static, min} 1040 1438 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1390 0 0 {name=MPen3 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1420 0 0 {name=l177 lab=en3n}
C {devices/lab_pin.sym} 1460 1360 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 1420 1390 0 0 {name=l179 lab=en3}
C {devices/lab_pin.sym} 1460 1390 0 0 {name=l180 lab=vdd}
T {static, min} 1400 1438 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1390 0 0 {name=MNen3 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1360 0 0 {name=l181 lab=en3n}
C {devices/lab_pin.sym} 1820 1420 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 1780 1390 0 0 {name=l183 lab=en3}
C {devices/lab_pin.sym} 1820 1390 0 0 {name=l184 lab=vss}
T {static, min} 1760 1438 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1390 0 0 {name=MPen4 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1420 0 0 {name=l185 lab=en4n}
C {devices/lab_pin.sym} 2180 1360 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 2140 1390 0 0 {name=l187 lab=en4}
C {devices/lab_pin.sym} 2180 1390 0 0 {name=l188 lab=vdd}
T {static, min} 2120 1438 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1390 0 0 {name=MNen4 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1360 0 0 {name=l189 lab=en4n}
C {devices/lab_pin.sym} 2540 1420 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 2500 1390 0 0 {name=l191 lab=en4}
C {devices/lab_pin.sym} 2540 1390 0 0 {name=l192 lab=vss}
T {static, min} 2480 1438 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1650 0 0 {name=MPen5 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l193 lab=en5n}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l195 lab=en5}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l196 lab=vdd}
T {static, min} -40 1698 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1650 0 0 {name=MNen5 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1620 0 0 {name=l197 lab=en5n}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 340 1650 0 0 {name=l199 lab=en5}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l200 lab=vss}
T {static, min} 320 1698 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1650 0 0 {name=MPen6 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1680 0 0 {name=l201 lab=en6n}
C {devices/lab_pin.sym} 740 1620 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 700 1650 0 0 {name=l203 lab=en6}
C {devices/lab_pin.sym} 740 1650 0 0 {name=l204 lab=vdd}
T {static, min} 680 1698 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1650 0 0 {name=MNen6 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1620 0 0 {name=l205 lab=en6n}
C {devices/lab_pin.sym} 1100 1680 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1060 1650 0 0 {name=l207 lab=en6}
C {devices/lab_pin.sym} 1100 1650 0 0 {name=l208 lab=vss}
T {static, min} 1040 1698 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1650 0 0 {name=MPen7 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1680 0 0 {name=l209 lab=en7n}
C {devices/lab_pin.sym} 1460 1620 0 0 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1420 1650 0 0 {name=l211 lab=en7}
C {devices/lab_pin.sym} 1460 1650 0 0 {name=l212 lab=vdd}
T {static, min} 1400 1698 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1650 0 0 {name=MNen7 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1620 0 0 {name=l213 lab=en7n}
C {devices/lab_pin.sym} 1820 1680 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1780 1650 0 0 {name=l215 lab=en7}
C {devices/lab_pin.sym} 1820 1650 0 0 {name=l216 lab=vss}
T {static, min} 1760 1698 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1650 0 0 {name=MPen8 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1680 0 0 {name=l217 lab=en8n}
C {devices/lab_pin.sym} 2180 1620 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 2140 1650 0 0 {name=l219 lab=en8}
C {devices/lab_pin.sym} 2180 1650 0 0 {name=l220 lab=vdd}
T {static, min} 2120 1698 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1650 0 0 {name=MNen8 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1620 0 0 {name=l221 lab=en8n}
C {devices/lab_pin.sym} 2540 1680 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 2500 1650 0 0 {name=l223 lab=en8}
C {devices/lab_pin.sym} 2540 1650 0 0 {name=l224 lab=vss}
T {static, min} 2480 1698 0 0 0.15 0.15 {}
T {SELECTION GATES} -60 1900 0 0 0.35 0.35 {}
T {two-finger devices are mult=2 pairs of single fingers with a shared drain, because the kit scales its corner shift with the instance W} -60 1945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNtg3 L=0.15 W=0.5 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l225 lab=d3}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l226 lab=x}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l227 lab=en3}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l228 lab=vss}
T {two fingers, six of these load x} -40 2048 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2000 0 0 {name=MPtg3 L=0.15 W=1.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2030 0 0 {name=l229 lab=x}
C {devices/lab_pin.sym} 380 1970 0 0 {name=l230 lab=d3}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l231 lab=en3n}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l232 lab=vdd}
T {p at 2x the n, passes the 1} 320 2048 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2000 0 0 {name=MNtg4 L=0.15 W=0.5 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1970 0 0 {name=l233 lab=d4}
C {devices/lab_pin.sym} 740 2030 0 0 {name=l234 lab=x}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l235 lab=en4}
C {devices/lab_pin.sym} 740 2000 0 0 {name=l236 lab=vss}
T {two fingers, six of these load x} 680 2048 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2000 0 0 {name=MPtg4 L=0.15 W=1.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2030 0 0 {name=l237 lab=x}
C {devices/lab_pin.sym} 1100 1970 0 0 {name=l238 lab=d4}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l239 lab=en4n}
C {devices/lab_pin.sym} 1100 2000 0 0 {name=l240 lab=vdd}
T {p at 2x the n, passes the 1} 1040 2048 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2000 0 0 {name=MNtg5 L=0.15 W=0.5 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1970 0 0 {name=l241 lab=d5}
C {devices/lab_pin.sym} 1460 2030 0 0 {name=l242 lab=x}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l243 lab=en5}
C {devices/lab_pin.sym} 1460 2000 0 0 {name=l244 lab=vss}
T {two fingers, six of these load x} 1400 2048 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=MPtg5 L=0.15 W=1.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=l245 lab=x}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=l246 lab=d5}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l247 lab=en5n}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=l248 lab=vdd}
T {p at 2x the n, passes the 1} 1760 2048 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2000 0 0 {name=MNtg6 L=0.15 W=0.5 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1970 0 0 {name=l249 lab=d6}
C {devices/lab_pin.sym} 2180 2030 0 0 {name=l250 lab=x}
C {devices/lab_pin.sym} 2140 2000 0 0 {name=l251 lab=en6}
C {devices/lab_pin.sym} 2180 2000 0 0 {name=l252 lab=vss}
T {two fingers, six of these load x} 2120 2048 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 2000 0 0 {name=MPtg6 L=0.15 W=1.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 2030 0 0 {name=l253 lab=x}
C {devices/lab_pin.sym} 2540 1970 0 0 {name=l254 lab=d6}
C {devices/lab_pin.sym} 2500 2000 0 0 {name=l255 lab=en6n}
C {devices/lab_pin.sym} 2540 2000 0 0 {name=l256 lab=vdd}
T {p at 2x the n, passes the 1} 2480 2048 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2260 0 0 {name=MNtg7 L=0.15 W=0.5 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l257 lab=d7}
C {devices/lab_pin.sym} 20 2290 0 0 {name=l258 lab=x}
C {devices/lab_pin.sym} -20 2260 0 0 {name=l259 lab=en7}
C {devices/lab_pin.sym} 20 2260 0 0 {name=l260 lab=vss}
T {two fingers, six of these load x} -40 2308 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2260 0 0 {name=MPtg7 L=0.15 W=1.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2290 0 0 {name=l261 lab=x}
C {devices/lab_pin.sym} 380 2230 0 0 {name=l262 lab=d7}
C {devices/lab_pin.sym} 340 2260 0 0 {name=l263 lab=en7n}
C {devices/lab_pin.sym} 380 2260 0 0 {name=l264 lab=vdd}
T {p at 2x the n, passes the 1} 320 2308 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2260 0 0 {name=MNtg8 L=0.15 W=0.5 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2230 0 0 {name=l265 lab=d8}
C {devices/lab_pin.sym} 740 2290 0 0 {name=l266 lab=x}
C {devices/lab_pin.sym} 700 2260 0 0 {name=l267 lab=en8}
C {devices/lab_pin.sym} 740 2260 0 0 {name=l268 lab=vss}
T {two fingers, six of these load x} 680 2308 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2260 0 0 {name=MPtg8 L=0.15 W=1.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2290 0 0 {name=l269 lab=x}
C {devices/lab_pin.sym} 1100 2230 0 0 {name=l270 lab=d8}
C {devices/lab_pin.sym} 1060 2260 0 0 {name=l271 lab=en8n}
C {devices/lab_pin.sym} 1100 2260 0 0 {name=l272 lab=vdd}
T {p at 2x the n, passes the 1} 1040 2308 0 0 0.15 0.15 {}
T {OUTPUT BUFFER} -60 2510 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2610 0 0 {name=MPx L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l273 lab=xb}
C {devices/lab_pin.sym} 20 2580 0 0 {name=l274 lab=vdd}
C {devices/lab_pin.sym} -20 2610 0 0 {name=l275 lab=x}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l276 lab=vdd}
T {small, keeps x light} -40 2658 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2610 0 0 {name=MNx L=0.15 W=0.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2580 0 0 {name=l277 lab=xb}
C {devices/lab_pin.sym} 380 2640 0 0 {name=l278 lab=vss}
C {devices/lab_pin.sym} 340 2610 0 0 {name=l279 lab=x}
C {devices/lab_pin.sym} 380 2610 0 0 {name=l280 lab=vss}
T {n of xb at 0.4x} 320 2658 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2610 0 0 {name=MPy L=0.15 W=2.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2640 0 0 {name=l281 lab=y}
C {devices/lab_pin.sym} 740 2580 0 0 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 700 2610 0 0 {name=l283 lab=xb}
C {devices/lab_pin.sym} 740 2610 0 0 {name=l284 lab=vdd}
T {hs_d and wire, about 10 fF} 680 2658 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2610 0 0 {name=MNy L=0.15 W=1.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2580 0 0 {name=l285 lab=y}
C {devices/lab_pin.sym} 1100 2640 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 1060 2610 0 0 {name=l287 lab=xb}
C {devices/lab_pin.sym} 1100 2610 0 0 {name=l288 lab=vss}
T {n at 0.4x the p for equal edges} 1040 2658 0 0 0.15 0.15 {}
T {WIRE} -60 2860 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 2960 0 0 {name=cw_y m=1 value=3f}
C {devices/lab_pin.sym} 0 2930 0 0 {name=l289 lab=y}
C {devices/lab_pin.sym} 0 2990 0 0 {name=l290 lab=vss}
T {about 20 um of met2 to the summer's hs_d} -40 3008 0 0 0.15 0.15 {}
