v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -600 -570 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -600 -540 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -600 -510 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=c0}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=c1}
C {devices/ipin.sym} -600 -420 0 0 {name=p7 lab=c2}
C {devices/ipin.sym} -600 -390 0 0 {name=p8 lab=cal_en}
C {devices/ipin.sym} -600 -360 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -600 -330 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 -300 0 0 {name=p11 lab=vss}
T {LOADS} -100 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R1 W=4 L=13 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l2 lab=outn}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=vss}
T {4 x 1.16 kohm = 290 ohm, output CM near 1.4 V, large area for 0.2 % matching} 60 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=R2 W=4 L=13 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l6 lab=vss}
T {matches R1} 660 -520 0 0 0.3 0.3 {}
T {INPUT PAIR} -100 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 L=0.3 W=320 nf=64 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l8 lab=sp}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l10 lab=vss}
T {lvt and wide so the tails keep headroom at ss with a 1.05 V input CM, L = 0.3 for offset} 60 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=M2 L=0.3 W=320 nf=64 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l12 lab=sn}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l13 lab=inn}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l14 lab=vss}
T {matches M1} 660 -320 0 0 0.3 0.3 {}
T {CALIBRATION STEERING} 1200 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -300 0 0 {name=M5 L=0.15 W=40 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l16 lab=sp}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l17 lab=cal_en}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l18 lab=vss}
T {gate at vdd lifts sp to about 0.95 V, which cuts M1 off and sends the tail into R1} 1360 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -300 0 0 {name=M6 L=0.15 W=40 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 0 {name=l19 lab=outp}
C {devices/lab_pin.sym} 1920 -270 0 0 {name=l20 lab=sn}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l21 lab=cal_en}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l22 lab=vss}
T {matches M5} 1960 -320 0 0 0.3 0.3 {}
T {DEGENERATION} -100 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R3 W=2 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l23 lab=sp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l24 lab=sn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l25 lab=vss}
T {737 ohm, 1 + gm Rs / 2 is about 9 at tt (pole-to-zero ratio), DC gain near -3.5 dB} 360 -20 0 0 0.3 0.3 {}
T {FEEDTHROUGH CANCELLATION} -100 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 0 830 0 0 {name=l27 lab=outp}
T {150 fF, cancels the Cgd and off-state Cgs path of M1 into outn while cal_en is high} 60 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=C5 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 0 {name=l28 lab=inn}
C {devices/lab_pin.sym} 900 830 0 0 {name=l29 lab=outn}
T {matches C4} 960 780 0 0 0.3 0.3 {}
T {TAILS} -100 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.5 W=1 nf=1 mult=120 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l30 lab=sp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l31 lab=tp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 20 200 0 0 {name=l33 lab=vss}
T {120 stacks of two units, 1.3 mA, four times the gate area of 60 units for matching} 60 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M17 L=0.5 W=1 nf=1 mult=120 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l34 lab=tp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l36 lab=vbn}
C {devices/lab_pin.sym} 20 400 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M4 L=0.5 W=1 nf=1 mult=120 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l38 lab=sn}
C {devices/lab_pin.sym} 620 230 0 0 {name=l39 lab=tn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 620 200 0 0 {name=l41 lab=vss}
T {matches M3} 660 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M18 L=0.5 W=1 nf=1 mult=120 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l42 lab=tn}
C {devices/lab_pin.sym} 620 430 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 580 400 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 620 400 0 0 {name=l45 lab=vss}
T {SWITCHED DEGENERATION CAPACITORS} 1200 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M7 L=0.15 W=14 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l46 lab=a0}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l47 lab=sp}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l48 lab=c0}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l49 lab=vss}
T {14 um per cap unit, the two switches stay well under the reactance of their cap at 800 MHz} 1360 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=C1 model=cap_mim_m3_1 W=11.8 L=11.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l50 lab=a0}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l51 lab=b0}
T {288 fF unit, so code 7 still brings the tail at 3 UI into budget at ff's low R and C; tt and ss bring up on lower codes} 1760 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M8 L=0.15 W=14 nf=2 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 0 {name=l52 lab=b0}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l53 lab=sn}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l54 lab=c0}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M9 L=0.15 W=14 nf=2 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l56 lab=a1}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l57 lab=sp}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l58 lab=c1}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 400 0 0 {name=C2 model=cap_mim_m3_1 W=11.8 L=11.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l60 lab=a1}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l61 lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M10 L=0.15 W=14 nf=2 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l62 lab=b1}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l63 lab=sn}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l64 lab=c1}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 700 0 0 {name=M11 L=0.15 W=14 nf=2 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l66 lab=a2}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l67 lab=sp}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l68 lab=c2}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 700 0 0 {name=C3 model=cap_mim_m3_1 W=11.8 L=11.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l70 lab=a2}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l71 lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=M12 L=0.15 W=14 nf=2 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l72 lab=b2}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l73 lab=sn}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l74 lab=c2}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l75 lab=vss}
T {OUTPUT SHORT FOR CALIBRATION} 2600 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=M13 L=0.15 W=16 nf=4 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -330 0 0 {name=l76 lab=outp}
C {devices/lab_pin.sym} 2720 -270 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l78 lab=cal_en}
C {devices/lab_pin.sym} 2720 -300 0 0 {name=l79 lab=vss}
T {only 0.45 V of overdrive at the output CM, the pfet does most of the work} 2760 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -100 0 0 {name=M14 L=0.15 W=32 nf=8 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=l80 lab=outn}
C {devices/lab_pin.sym} 2720 -130 0 0 {name=l81 lab=outp}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l82 lab=cal_enb}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l83 lab=vdd}
T {about 90 ohm, larger buys little because the residual is capacitive feedthrough} 2760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 200 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 230 0 0 {name=l84 lab=cal_enb}
C {devices/lab_pin.sym} 2720 170 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l86 lab=cal_en}
C {devices/lab_pin.sym} 2720 200 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 0 {name=l88 lab=cal_enb}
C {devices/lab_pin.sym} 2720 430 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l90 lab=cal_en}
C {devices/lab_pin.sym} 2720 400 0 0 {name=l91 lab=vss}
