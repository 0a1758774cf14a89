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
T {LOCAL CLOCK} -60 -10 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 90 0 0 {name=MPcb L=0.15 W=3.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1 lab=cb}
C {devices/lab_pin.sym} 20 60 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 90 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 20 90 0 0 {name=l4 lab=vdd}
T {fast cb, the slave p gate waits for it} -40 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 90 0 0 {name=MNcb L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l5 lab=cb}
C {devices/lab_pin.sym} 380 120 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 340 90 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 380 90 0 0 {name=l8 lab=vss}
T {MASTER, OPEN WHILE CLK LOW} -60 340 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNtgm L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l9 lab=d}
C {devices/lab_pin.sym} 20 470 0 0 {name=l10 lab=m1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l11 lab=cb}
C {devices/lab_pin.sym} 20 440 0 0 {name=l12 lab=vss}
T {wide p for the setup of a 1} -40 488 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=MPtgm L=0.15 W=2.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 470 0 0 {name=l13 lab=m1}
C {devices/lab_pin.sym} 380 410 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 340 440 0 0 {name=l15 lab=clk}
C {devices/lab_pin.sym} 380 440 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=MPm L=0.15 W=5.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 0 {name=l17 lab=m2}
C {devices/lab_pin.sym} 740 410 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 700 440 0 0 {name=l19 lab=m1}
C {devices/lab_pin.sym} 740 440 0 0 {name=l20 lab=vdd}
T {drives s1 through the slave gate} 680 488 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MNm L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 410 0 0 {name=l21 lab=m2}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1060 440 0 0 {name=l23 lab=m1}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=MPfbma L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 470 0 0 {name=l25 lab=fbm_p}
C {devices/lab_pin.sym} 1460 410 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l27 lab=m2}
C {devices/lab_pin.sym} 1460 440 0 0 {name=l28 lab=vdd}
T {min keeper} 1400 488 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MPfbmb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l29 lab=m1}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l30 lab=fbm_p}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l31 lab=cb}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 440 0 0 {name=MNfbmb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 410 0 0 {name=l33 lab=m1}
C {devices/lab_pin.sym} 2180 470 0 0 {name=l34 lab=fbm_n}
C {devices/lab_pin.sym} 2140 440 0 0 {name=l35 lab=clk}
C {devices/lab_pin.sym} 2180 440 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 440 0 0 {name=MNfbma L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 410 0 0 {name=l37 lab=fbm_n}
C {devices/lab_pin.sym} 2540 470 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2500 440 0 0 {name=l39 lab=m2}
C {devices/lab_pin.sym} 2540 440 0 0 {name=l40 lab=vss}
T {SLAVE, OPEN WHILE CLK HIGH} -60 690 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 790 0 0 {name=MNtgs L=0.15 W=2.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 760 0 0 {name=l41 lab=m2}
C {devices/lab_pin.sym} 20 820 0 0 {name=l42 lab=s1}
C {devices/lab_pin.sym} -20 790 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 20 790 0 0 {name=l44 lab=vss}
T {n side starts s1 before cb falls} -40 838 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 790 0 0 {name=MPtgs L=0.15 W=4.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 820 0 0 {name=l45 lab=s1}
C {devices/lab_pin.sym} 380 760 0 0 {name=l46 lab=m2}
C {devices/lab_pin.sym} 340 790 0 0 {name=l47 lab=cb}
C {devices/lab_pin.sym} 380 790 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 790 0 0 {name=MPfbsa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 820 0 0 {name=l49 lab=fbs_p}
C {devices/lab_pin.sym} 740 760 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 700 790 0 0 {name=l51 lab=q}
C {devices/lab_pin.sym} 740 790 0 0 {name=l52 lab=vdd}
T {min keeper, loses to the slave gate} 680 838 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 790 0 0 {name=MPfbsb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 820 0 0 {name=l53 lab=s1}
C {devices/lab_pin.sym} 1100 760 0 0 {name=l54 lab=fbs_p}
C {devices/lab_pin.sym} 1060 790 0 0 {name=l55 lab=clk}
C {devices/lab_pin.sym} 1100 790 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 790 0 0 {name=MNfbsb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 760 0 0 {name=l57 lab=s1}
C {devices/lab_pin.sym} 1460 820 0 0 {name=l58 lab=fbs_n}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l59 lab=cb}
C {devices/lab_pin.sym} 1460 790 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 790 0 0 {name=MNfbsa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 760 0 0 {name=l61 lab=fbs_n}
C {devices/lab_pin.sym} 1820 820 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1780 790 0 0 {name=l63 lab=q}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l64 lab=vss}
T {OUTPUT} -60 1040 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=MPq L=0.15 W=4.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l65 lab=q}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} -20 1140 0 0 {name=l67 lab=s1}
C {devices/lab_pin.sym} 20 1140 0 0 {name=l68 lab=vdd}
T {10 fF in about 40 ps at tt} -40 1188 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1140 0 0 {name=MNq L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1110 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 340 1140 0 0 {name=l71 lab=s1}
C {devices/lab_pin.sym} 380 1140 0 0 {name=l72 lab=vss}
T {WIRE} -60 1390 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 1490 0 0 {name=cw_q m=1 value=2f}
C {devices/lab_pin.sym} 0 1460 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 0 1520 0 0 {name=l74 lab=vss}
T {about 15 um of met1 to the next flop and the slide_mux} -40 1538 0 0 0.15 0.15 {}
