v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -1560 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -1520 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -300 -1480 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 -1440 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -1400 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPcb L=0.15 W=2.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=cb}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNcb L=0.15 W=1.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=cb}
C {devices/lab_pin.sym} 380 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNtgm L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=d}
C {devices/lab_pin.sym} 740 30 0 0 {name=l10 lab=m1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 lab=cb}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MPtgm L=0.15 W=1.2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l13 lab=m1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPm L=0.15 W=4.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l17 lab=m2}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l19 lab=m1}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNm L=0.15 W=1.2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 lab=m2}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l23 lab=m1}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MPfbma L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l25 lab=fbm_p}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l27 lab=m2}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=MPfbmb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l29 lab=m1}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l30 lab=fbm_p}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l31 lab=cb}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNfbmb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=m1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l34 lab=fbm_n}
C {devices/lab_pin.sym} -20 260 0 0 {name=l35 lab=clk}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=MNfbma L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 0 {name=l37 lab=fbm_n}
C {devices/lab_pin.sym} 380 290 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 340 260 0 0 {name=l39 lab=m2}
C {devices/lab_pin.sym} 380 260 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MNtgs L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l41 lab=m2}
C {devices/lab_pin.sym} 740 290 0 0 {name=l42 lab=s1}
C {devices/lab_pin.sym} 700 260 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 740 260 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 260 0 0 {name=MPtgs L=0.15 W=3.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 290 0 0 {name=l45 lab=s1}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l46 lab=m2}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l47 lab=cb}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 260 0 0 {name=MPq L=0.15 W=4.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 290 0 0 {name=l49 lab=q}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l51 lab=s1}
C {devices/lab_pin.sym} 1460 260 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MNq L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l55 lab=s1}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 260 0 0 {name=MPfbsa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 290 0 0 {name=l57 lab=fbs_p}
C {devices/lab_pin.sym} 2180 230 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2140 260 0 0 {name=l59 lab=q}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 260 0 0 {name=MPfbsb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 290 0 0 {name=l61 lab=s1}
C {devices/lab_pin.sym} 2540 230 0 0 {name=l62 lab=fbs_p}
C {devices/lab_pin.sym} 2500 260 0 0 {name=l63 lab=clk}
C {devices/lab_pin.sym} 2540 260 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNfbsb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l65 lab=s1}
C {devices/lab_pin.sym} 20 550 0 0 {name=l66 lab=fbs_n}
C {devices/lab_pin.sym} -20 520 0 0 {name=l67 lab=cb}
C {devices/lab_pin.sym} 20 520 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=MNfbsa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 0 {name=l69 lab=fbs_n}
C {devices/lab_pin.sym} 380 550 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 340 520 0 0 {name=l71 lab=q}
C {devices/lab_pin.sym} 380 520 0 0 {name=l72 lab=vss}
C {devices/capa.sym} 720 520 0 0 {name=cw_q m=1 value=2f}
C {devices/lab_pin.sym} 720 490 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 720 550 0 0 {name=l74 lab=vss}
