v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -1560 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -1520 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -1480 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -300 -1440 0 0 {name=p4 lab=clk}
C {devices/ipin.sym} -300 -1400 0 0 {name=p5 lab=fa}
C {devices/ipin.sym} -300 -1360 0 0 {name=p6 lab=fb}
C {devices/opin.sym} -300 -1320 0 0 {name=p7 lab=q}
C {devices/iopin.sym} -300 -1280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 -1240 0 0 {name=p9 lab=vss}
T {SELECT WITH FORCE} -60 -10 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 90 0 0 {name=MPfbn L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1 lab=fbn}
C {devices/lab_pin.sym} 20 60 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 90 0 0 {name=l3 lab=fb}
C {devices/lab_pin.sym} 20 90 0 0 {name=l4 lab=vdd}
T {static, min} -40 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 90 0 0 {name=MNfbn L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 60 0 0 {name=l5 lab=fbn}
C {devices/lab_pin.sym} 380 120 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 340 90 0 0 {name=l7 lab=fb}
C {devices/lab_pin.sym} 380 90 0 0 {name=l8 lab=vss}
T {static, min} 320 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 90 0 0 {name=MPsab L=0.15 W=1.8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 120 0 0 {name=l9 lab=sa_p}
C {devices/lab_pin.sym} 740 60 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 700 90 0 0 {name=l11 lab=fa}
C {devices/lab_pin.sym} 740 90 0 0 {name=l12 lab=vdd}
T {small sel pin, sel is steady while clk is high} 680 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 90 0 0 {name=MPsaa1 L=0.15 W=1.8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l13 lab=selan}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l14 lab=sa_p}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l15 lab=sel}
C {devices/lab_pin.sym} 1100 90 0 0 {name=l16 lab=vdd}
T {sel p, 3x the n, in series with fa} 1040 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 90 0 0 {name=MPsaa2 L=0.15 W=1.8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l17 lab=selan}
C {devices/lab_pin.sym} 1460 60 0 0 {name=l18 lab=sa_p}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l19 lab=fbn}
C {devices/lab_pin.sym} 1460 90 0 0 {name=l20 lab=vdd}
T {fbn p, as the sel p} 1400 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 90 0 0 {name=MNsaa1 L=0.15 W=0.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l21 lab=selan}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l22 lab=sa_n}
C {devices/lab_pin.sym} 1780 90 0 0 {name=l23 lab=sel}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l24 lab=vss}
T {sel n, 3 fF sel pin with its p} 1760 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 90 0 0 {name=MNsaa2 L=0.15 W=0.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 60 0 0 {name=l25 lab=sa_n}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2140 90 0 0 {name=l27 lab=fbn}
C {devices/lab_pin.sym} 2180 90 0 0 {name=l28 lab=vss}
T {series with the sel n} 2120 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 90 0 0 {name=MNsab L=0.15 W=0.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 60 0 0 {name=l29 lab=selan}
C {devices/lab_pin.sym} 2540 120 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2500 90 0 0 {name=l31 lab=fa}
C {devices/lab_pin.sym} 2540 90 0 0 {name=l32 lab=vss}
T {fa n, wins over sel} 2480 138 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MPsa L=0.15 W=1.8 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 380 0 0 {name=l33 lab=sela}
C {devices/lab_pin.sym} 20 320 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} -20 350 0 0 {name=l35 lab=selan}
C {devices/lab_pin.sym} 20 350 0 0 {name=l36 lab=vdd}
T {one gate load} -40 398 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 350 0 0 {name=MNsa L=0.15 W=0.6 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 320 0 0 {name=l37 lab=sela}
C {devices/lab_pin.sym} 380 380 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 340 350 0 0 {name=l39 lab=selan}
C {devices/lab_pin.sym} 380 350 0 0 {name=l40 lab=vss}
T {n of sela, 0.33x the p} 320 398 0 0 0.15 0.15 {}
T {BRANCH ENABLES, SELECT AND CLK HIGH} -60 600 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MPeaa L=0.15 W=2.4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l41 lab=enan}
C {devices/lab_pin.sym} 20 670 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l43 lab=sela}
C {devices/lab_pin.sym} 20 700 0 0 {name=l44 lab=vdd}
T {drives the wide p enable} -40 748 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 700 0 0 {name=MPeab L=0.15 W=2.4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 730 0 0 {name=l45 lab=enan}
C {devices/lab_pin.sym} 380 670 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 340 700 0 0 {name=l47 lab=clk}
C {devices/lab_pin.sym} 380 700 0 0 {name=l48 lab=vdd}
T {clk p, as the select p} 320 748 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 700 0 0 {name=MNeaa L=0.15 W=2.4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 0 {name=l49 lab=enan}
C {devices/lab_pin.sym} 740 730 0 0 {name=l50 lab=ea_n}
C {devices/lab_pin.sym} 700 700 0 0 {name=l51 lab=sela}
C {devices/lab_pin.sym} 740 700 0 0 {name=l52 lab=vss}
T {series pair at 2.4, en falls soon after clk rises} 680 748 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 700 0 0 {name=MNeab L=0.15 W=2.4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 670 0 0 {name=l53 lab=ea_n}
C {devices/lab_pin.sym} 1100 730 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l55 lab=clk}
C {devices/lab_pin.sym} 1100 700 0 0 {name=l56 lab=vss}
T {clk n, series with the select n} 1040 748 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 700 0 0 {name=MPea L=0.15 W=2.4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 730 0 0 {name=l57 lab=ena}
C {devices/lab_pin.sym} 1460 670 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l59 lab=enan}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l60 lab=vdd}
T {drives the n enable} 1400 748 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MNea L=0.15 W=1.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l61 lab=ena}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l63 lab=enan}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l64 lab=vss}
T {n at 0.4x, only the fall ends the branch} 1760 748 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 700 0 0 {name=MPeba L=0.15 W=2.4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 730 0 0 {name=l65 lab=enbn}
C {devices/lab_pin.sym} 2180 670 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2140 700 0 0 {name=l67 lab=selan}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l68 lab=vdd}
T {drives the wide p enable} 2120 748 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 700 0 0 {name=MPebb L=0.15 W=2.4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 730 0 0 {name=l69 lab=enbn}
C {devices/lab_pin.sym} 2540 670 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2500 700 0 0 {name=l71 lab=clk}
C {devices/lab_pin.sym} 2540 700 0 0 {name=l72 lab=vdd}
T {clk p, as the select p} 2480 748 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNeba L=0.15 W=2.4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l73 lab=enbn}
C {devices/lab_pin.sym} 20 990 0 0 {name=l74 lab=eb_n}
C {devices/lab_pin.sym} -20 960 0 0 {name=l75 lab=selan}
C {devices/lab_pin.sym} 20 960 0 0 {name=l76 lab=vss}
T {series pair at 2.4, en falls soon after clk rises} -40 1008 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 960 0 0 {name=MNebb L=0.15 W=2.4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 930 0 0 {name=l77 lab=eb_n}
C {devices/lab_pin.sym} 380 990 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 340 960 0 0 {name=l79 lab=clk}
C {devices/lab_pin.sym} 380 960 0 0 {name=l80 lab=vss}
T {clk n, series with the select n} 320 1008 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=MPeb L=0.15 W=2.4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 990 0 0 {name=l81 lab=enb}
C {devices/lab_pin.sym} 740 930 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 700 960 0 0 {name=l83 lab=enbn}
C {devices/lab_pin.sym} 740 960 0 0 {name=l84 lab=vdd}
T {drives the n enable} 680 1008 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 960 0 0 {name=MNeb L=0.15 W=1.0 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 930 0 0 {name=l85 lab=enb}
C {devices/lab_pin.sym} 1100 990 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l87 lab=enbn}
C {devices/lab_pin.sym} 1100 960 0 0 {name=l88 lab=vss}
T {n at 0.4x, only the fall ends the branch} 1040 1008 0 0 0.15 0.15 {}
T {CLOCKED INPUT STAGES ONTO L} -60 1210 0 0 0.35 0.35 {}
T {two-finger devices are mult=2 pairs of single fingers with a shared drain, because the kit scales its corner shift with the instance W} -60 1255 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1310 0 0 {name=MPina L=0.15 W=2.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l89 lab=l}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l90 lab=pa}
C {devices/lab_pin.sym} -20 1310 0 0 {name=l91 lab=a}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l92 lab=vdd}
T {data next to l, 9 fF pin with n, trimmed as the n grew} -40 1358 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1310 0 0 {name=MPena L=0.15 W=4.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1340 0 0 {name=l93 lab=pa}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 340 1310 0 0 {name=l95 lab=enan}
C {devices/lab_pin.sym} 380 1310 0 0 {name=l96 lab=vdd}
T {wide, hides its drain off l} 320 1358 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1310 0 0 {name=MNina L=0.15 W=1.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1280 0 0 {name=l97 lab=l}
C {devices/lab_pin.sym} 740 1340 0 0 {name=l98 lab=na}
C {devices/lab_pin.sym} 700 1310 0 0 {name=l99 lab=a}
C {devices/lab_pin.sym} 740 1310 0 0 {name=l100 lab=vss}
T {n data device at 0.5x the p, the rising q is the slow edge at ss} 680 1358 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1310 0 0 {name=MNena L=0.15 W=2.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1280 0 0 {name=l101 lab=na}
C {devices/lab_pin.sym} 1100 1340 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1060 1310 0 0 {name=l103 lab=ena}
C {devices/lab_pin.sym} 1100 1310 0 0 {name=l104 lab=vss}
T {wide, 2x the n data device it feeds} 1040 1358 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1310 0 0 {name=MPinb L=0.15 W=2.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1340 0 0 {name=l105 lab=l}
C {devices/lab_pin.sym} 1460 1280 0 0 {name=l106 lab=pb}
C {devices/lab_pin.sym} 1420 1310 0 0 {name=l107 lab=b}
C {devices/lab_pin.sym} 1460 1310 0 0 {name=l108 lab=vdd}
T {data next to l, 9 fF pin with n, trimmed as the n grew} 1400 1358 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1310 0 0 {name=MPenb L=0.15 W=4.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1340 0 0 {name=l109 lab=pb}
C {devices/lab_pin.sym} 1820 1280 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1780 1310 0 0 {name=l111 lab=enbn}
C {devices/lab_pin.sym} 1820 1310 0 0 {name=l112 lab=vdd}
T {wide, hides its drain off l} 1760 1358 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1310 0 0 {name=MNinb L=0.15 W=1.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1280 0 0 {name=l113 lab=l}
C {devices/lab_pin.sym} 2180 1340 0 0 {name=l114 lab=nb}
C {devices/lab_pin.sym} 2140 1310 0 0 {name=l115 lab=b}
C {devices/lab_pin.sym} 2180 1310 0 0 {name=l116 lab=vss}
T {n data device at 0.5x the p, the rising q is the slow edge at ss} 2120 1358 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1310 0 0 {name=MNenb L=0.15 W=2.0 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1280 0 0 {name=l117 lab=nb}
C {devices/lab_pin.sym} 2540 1340 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2500 1310 0 0 {name=l119 lab=enb}
C {devices/lab_pin.sym} 2540 1310 0 0 {name=l120 lab=vss}
T {wide, 2x the n data device it feeds} 2480 1358 0 0 0.15 0.15 {}
T {KEEPER, HOLDS L WHILE CLK LOW} -60 1560 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1660 0 0 {name=MPcb L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l121 lab=cb}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l123 lab=clk}
C {devices/lab_pin.sym} 20 1660 0 0 {name=l124 lab=vdd}
T {keeper only} -40 1708 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1660 0 0 {name=MNcb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1630 0 0 {name=l125 lab=cb}
C {devices/lab_pin.sym} 380 1690 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 340 1660 0 0 {name=l127 lab=clk}
C {devices/lab_pin.sym} 380 1660 0 0 {name=l128 lab=vss}
T {n of cb, min} 320 1708 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1660 0 0 {name=MPkpa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1690 0 0 {name=l129 lab=kp_p}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 700 1660 0 0 {name=l131 lab=q}
C {devices/lab_pin.sym} 740 1660 0 0 {name=l132 lab=vdd}
T {min keeper} 680 1708 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1660 0 0 {name=MPkpb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1690 0 0 {name=l133 lab=l}
C {devices/lab_pin.sym} 1100 1630 0 0 {name=l134 lab=kp_p}
C {devices/lab_pin.sym} 1060 1660 0 0 {name=l135 lab=clk}
C {devices/lab_pin.sym} 1100 1660 0 0 {name=l136 lab=vdd}
T {min keeper, clocked} 1040 1708 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1660 0 0 {name=MNkpb L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1630 0 0 {name=l137 lab=l}
C {devices/lab_pin.sym} 1460 1690 0 0 {name=l138 lab=kp_n}
C {devices/lab_pin.sym} 1420 1660 0 0 {name=l139 lab=cb}
C {devices/lab_pin.sym} 1460 1660 0 0 {name=l140 lab=vss}
T {min keeper, clocked} 1400 1708 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1660 0 0 {name=MNkpa L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=l141 lab=kp_n}
C {devices/lab_pin.sym} 1820 1690 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1780 1660 0 0 {name=l143 lab=q}
C {devices/lab_pin.sym} 1820 1660 0 0 {name=l144 lab=vss}
T {min keeper} 1760 1708 0 0 0.15 0.15 {}
T {OUTPUT} -60 1910 0 0 0.35 0.35 {}
T {two-finger devices are mult=2 pairs of single fingers with a shared drain, because the kit scales its corner shift with the instance W} -60 1955 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2010 0 0 {name=MPq L=0.15 W=2.75 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2040 0 0 {name=l145 lab=q}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} -20 2010 0 0 {name=l147 lab=l}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l148 lab=vdd}
T {about 20 fF on q, sets the data path} -40 2058 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 2010 0 0 {name=MNq L=0.15 W=1.1 nf=1 mult=2 ad="expr('@W * 0.29 / 2')" pd="expr('@W + 0.29')" as="expr('@W * 0.29')" ps="expr('2 * (@W + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1980 0 0 {name=l149 lab=q}
C {devices/lab_pin.sym} 380 2040 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 340 2010 0 0 {name=l151 lab=l}
C {devices/lab_pin.sym} 380 2010 0 0 {name=l152 lab=vss}
T {n at 0.4x the p for equal edges} 320 2058 0 0 0.15 0.15 {}
T {WIRE} -60 2260 0 0 0.35 0.35 {}
C {devices/capa.sym} 0 2360 0 0 {name=cw_q m=1 value=5f}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l153 lab=q}
C {devices/lab_pin.sym} 0 2390 0 0 {name=l154 lab=vss}
T {about 35 um of met2 to the other half, a flop and the summer} -40 2408 0 0 0.15 0.15 {}
