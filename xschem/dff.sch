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
T {n of cb, half the p} 320 138 0 0 0.15 0.15 {}
T {INPUT} -60 340 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPin L=0.15 W=1.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l9 lab=dn}
C {devices/lab_pin.sym} 20 410 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l11 lab=d}
C {devices/lab_pin.sym} 20 440 0 0 {name=l12 lab=vdd}
T {3.5 fF on d in every clock phase} -40 488 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MNin L=0.15 W=0.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 410 0 0 {name=l13 lab=dn}
C {devices/lab_pin.sym} 380 470 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 340 440 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 380 440 0 0 {name=l16 lab=vss}
T {n of the input inverter, 0.4x the p} 320 488 0 0 0.15 0.15 {}
T {MASTER, OPEN WHILE CLK LOW} -60 690 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 790 0 0 {name=MNtgm L=0.15 W=0.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 760 0 0 {name=l17 lab=dn}
C {devices/lab_pin.sym} 20 820 0 0 {name=l18 lab=m1}
C {devices/lab_pin.sym} -20 790 0 0 {name=l19 lab=cb}
C {devices/lab_pin.sym} 20 790 0 0 {name=l20 lab=vss}
T {master gate, m1 is light now} -40 838 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 790 0 0 {name=MPtgm L=0.15 W=1.2 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 820 0 0 {name=l21 lab=m1}
C {devices/lab_pin.sym} 380 760 0 0 {name=l22 lab=dn}
C {devices/lab_pin.sym} 340 790 0 0 {name=l23 lab=clk}
C {devices/lab_pin.sym} 380 790 0 0 {name=l24 lab=vdd}
T {p at 2x the n for the setup of a 0 on dn} 320 838 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 790 0 0 {name=MPmb L=0.15 W=2.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 820 0 0 {name=l25 lab=mb}
C {devices/lab_pin.sym} 740 760 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 700 790 0 0 {name=l27 lab=m1}
C {devices/lab_pin.sym} 740 790 0 0 {name=l28 lab=vdd}
T {fanout 2.3 into MPm and MNm} 680 838 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 790 0 0 {name=MNmb L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 760 0 0 {name=l29 lab=mb}
C {devices/lab_pin.sym} 1100 820 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1060 790 0 0 {name=l31 lab=m1}
C {devices/lab_pin.sym} 1100 790 0 0 {name=l32 lab=vss}
T {n of mb, 0.4x the p} 1040 838 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 790 0 0 {name=MPm L=0.15 W=5.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 820 0 0 {name=l33 lab=m2}
C {devices/lab_pin.sym} 1460 760 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1420 790 0 0 {name=l35 lab=mb}
C {devices/lab_pin.sym} 1460 790 0 0 {name=l36 lab=vdd}
T {drives s1 through the slave gate} 1400 838 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 790 0 0 {name=MNm L=0.15 W=2.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 760 0 0 {name=l37 lab=m2}
C {devices/lab_pin.sym} 1820 820 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1780 790 0 0 {name=l39 lab=mb}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l40 lab=vss}
T {n of the slave driver, s1 falls through MNtgs into it} 1760 838 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 790 0 0 {name=MPfbma L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 820 0 0 {name=l41 lab=fbm_p}
C {devices/lab_pin.sym} 2180 760 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 2140 790 0 0 {name=l43 lab=mb}
C {devices/lab_pin.sym} 2180 790 0 0 {name=l44 lab=vdd}
T {min keeper} 2120 838 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 790 0 0 {name=MPfbmb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 820 0 0 {name=l45 lab=m1}
C {devices/lab_pin.sym} 2540 760 0 0 {name=l46 lab=fbm_p}
C {devices/lab_pin.sym} 2500 790 0 0 {name=l47 lab=cb}
C {devices/lab_pin.sym} 2540 790 0 0 {name=l48 lab=vdd}
T {min keeper, clocked} 2480 838 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MNfbmb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l49 lab=m1}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l50 lab=fbm_n}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l52 lab=vss}
T {min keeper, clocked} -40 1098 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1050 0 0 {name=MNfbma L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1020 0 0 {name=l53 lab=fbm_n}
C {devices/lab_pin.sym} 380 1080 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 340 1050 0 0 {name=l55 lab=mb}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l56 lab=vss}
T {min keeper} 320 1098 0 0 0.15 0.15 {}
T {SLAVE, OPEN WHILE CLK HIGH} -60 1300 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNtgs L=0.15 W=2.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l57 lab=m2}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l58 lab=s1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l59 lab=clk}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l60 lab=vss}
T {n side starts s1 before cb falls} -40 1448 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1400 0 0 {name=MPtgs L=0.15 W=4.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1430 0 0 {name=l61 lab=s1}
C {devices/lab_pin.sym} 380 1370 0 0 {name=l62 lab=m2}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l63 lab=cb}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l64 lab=vdd}
T {p of the slave gate, 2x the n} 320 1448 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1400 0 0 {name=MPfbsa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l65 lab=fbs_p}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l67 lab=q}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l68 lab=vdd}
T {min keeper, loses to the slave gate} 680 1448 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1400 0 0 {name=MPfbsb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1430 0 0 {name=l69 lab=s1}
C {devices/lab_pin.sym} 1100 1370 0 0 {name=l70 lab=fbs_p}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l71 lab=clk}
C {devices/lab_pin.sym} 1100 1400 0 0 {name=l72 lab=vdd}
T {min keeper, clocked} 1040 1448 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1400 0 0 {name=MNfbsb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1370 0 0 {name=l73 lab=s1}
C {devices/lab_pin.sym} 1460 1430 0 0 {name=l74 lab=fbs_n}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l75 lab=cb}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l76 lab=vss}
T {min keeper, clocked} 1400 1448 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MNfbsa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l77 lab=fbs_n}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l79 lab=q}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l80 lab=vss}
T {min keeper} 1760 1448 0 0 0.15 0.15 {}
T {OUTPUT} -60 1650 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=MPq L=0.15 W=4.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l83 lab=s1}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l84 lab=vdd}
T {10 fF in about 40 ps at tt} -40 1798 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1750 0 0 {name=MNq L=0.15 W=2.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1720 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 380 1780 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 340 1750 0 0 {name=l87 lab=s1}
C {devices/lab_pin.sym} 380 1750 0 0 {name=l88 lab=vss}
T {n of q at 0.65x the p, the falling q is the slow edge at ss} 320 1798 0 0 0.15 0.15 {}
T {WIRE} -60 2000 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 2100 0 0 {name=cw_q m=1 value=2f}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l90 lab=vss}
T {about 15 um of met1 to the next flop and the slide_mux} -40 2148 0 0 0.15 0.15 {}
