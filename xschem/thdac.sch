v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -400 0 0 {name=p1 lab=b0}
C {devices/ipin.sym} -900 -360 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} -900 -320 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} -900 -280 0 0 {name=p4 lab=b3}
C {devices/ipin.sym} -900 -240 0 0 {name=p5 lab=b4}
C {devices/ipin.sym} -900 -200 0 0 {name=p6 lab=b5}
C {devices/ipin.sym} -900 -160 0 0 {name=p7 lab=b6}
C {devices/ipin.sym} -900 -120 0 0 {name=p8 lab=b7}
C {devices/ipin.sym} -900 -80 0 0 {name=p9 lab=b8}
C {devices/opin.sym} -900 -40 0 0 {name=p10 lab=thp}
C {devices/opin.sym} -900 0 0 0 {name=p11 lab=thn}
C {devices/ipin.sym} -900 40 0 0 {name=p12 lab=vbn}
C {devices/iopin.sym} -900 80 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -900 120 0 0 {name=p14 lab=vss}
T {PORTS} -920 -450 0 0 0.3 0.3 {}
T {REFERENCE} -600 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 200 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 170 0 0 {name=l1 lab=pref}
C {devices/lab_pin.sym} -520 200 0 0 {name=l2 lab=vbn}
C {devices/lab_pin.sym} -480 230 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -480 200 0 0 {name=l4 lab=vss}
T {one bias unit, 25 uA} -460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=M2 L=2 W=2 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -170 0 0 {name=l5 lab=pref}
C {devices/lab_pin.sym} -520 -200 0 0 {name=l6 lab=pref}
C {devices/lab_pin.sym} -480 -230 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -480 -200 0 0 {name=l8 lab=vdd}
T {8:1 mirror, long L against CLM} -460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=M3 L=2 W=2 nf=1 mult=22 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l9 lab=ndio}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l10 lab=pref}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l12 lab=vdd}
T {22 units, 69 uA into the cell diode} -260 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=M4 L=4 W=0.5 nf=1 mult=72 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 0 {name=l13 lab=ndio}
C {devices/lab_pin.sym} -320 200 0 0 {name=l14 lab=ndio}
C {devices/lab_pin.sym} -280 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} -280 200 0 0 {name=l16 lab=vss}
T {72 cells, so each cell sinks 0.95 uA, in strong inversion} -260 230 0 0 0.2 0.2 {}
T {LOADS} -100 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -900 0 0 {name=R1 L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 -870 0 0 {name=l18 lab=thp}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l19 lab=vss}
T {two summer load fingers, 0.8 kohm, so LSB and CM follow the summer's poly} 20 -870 0 0 0.2 0.2 {}
T {Kickback settles well inside a UI; at 1.6 kohm it still left 3 mV of memory at tt.} 20 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -900 0 0 {name=R2 L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -930 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 300 -870 0 0 {name=l24 lab=thn}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l25 lab=vss}
C {devices/capa.sym} 600 -850 0 0 {name=cw_thp m=1 value=5f}
C {devices/lab_pin.sym} 600 -880 0 0 {name=l29 lab=thp}
C {devices/lab_pin.sym} 600 -820 0 0 {name=l30 lab=vss}
T {about 50 um of met2 to the slicer} 620 -820 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -850 0 0 {name=cw_thn m=1 value=5f}
C {devices/lab_pin.sym} 800 -880 0 0 {name=l31 lab=thn}
C {devices/lab_pin.sym} 800 -820 0 0 {name=l32 lab=vss}
T {COMMON MODE} 1000 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -850 0 0 {name=M5 L=4 W=0.5 nf=1 mult=288 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -880 0 0 {name=l33 lab=thp}
C {devices/lab_pin.sym} 1080 -850 0 0 {name=l34 lab=ndio}
C {devices/lab_pin.sym} 1120 -820 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1120 -850 0 0 {name=l36 lab=vss}
T {288 cells per side put the output CM on the summer output CM at tt} 1140 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -850 0 0 {name=M6 L=4 W=0.5 nf=1 mult=288 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -880 0 0 {name=l37 lab=thn}
C {devices/lab_pin.sym} 1380 -850 0 0 {name=l38 lab=ndio}
C {devices/lab_pin.sym} 1420 -820 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1420 -850 0 0 {name=l40 lab=vss}
T {CELLS AND SWITCHES} -100 -20 0 0 0.3 0.3 {}
T {A set bit sends its cells to thn (the sign bit to thp), so a positive code raises thp - thn.} -100 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 L=4 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l41 lab=c0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=ndio}
C {devices/lab_pin.sym} 20 430 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
T {1 cells} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l45 lab=thn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l46 lab=b0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l47 lab=c0}
C {devices/lab_pin.sym} 20 200 0 0 {name=l48 lab=vss}
T {one switch pair per cell keeps every cell at the same Vds} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 0 {name=l49 lab=thp}
C {devices/lab_pin.sym} 80 200 0 0 {name=l50 lab=b0_n}
C {devices/lab_pin.sym} 120 230 0 0 {name=l51 lab=c0}
C {devices/lab_pin.sym} 120 200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l53 lab=b0_n}
C {devices/lab_pin.sym} -20 700 0 0 {name=l54 lab=b0}
C {devices/lab_pin.sym} 20 730 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l57 lab=b0_n}
C {devices/lab_pin.sym} -20 600 0 0 {name=l58 lab=b0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l60 lab=vdd}
T {bit inverter} 40 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M12 L=4 W=0.5 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l61 lab=c1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l62 lab=ndio}
C {devices/lab_pin.sym} 320 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l65 lab=thn}
C {devices/lab_pin.sym} 280 200 0 0 {name=l66 lab=b1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l67 lab=c1}
C {devices/lab_pin.sym} 320 200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l69 lab=thp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l70 lab=b1_n}
C {devices/lab_pin.sym} 420 230 0 0 {name=l71 lab=c1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l73 lab=b1_n}
C {devices/lab_pin.sym} 280 700 0 0 {name=l74 lab=b1}
C {devices/lab_pin.sym} 320 730 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l77 lab=b1_n}
C {devices/lab_pin.sym} 280 600 0 0 {name=l78 lab=b1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 320 600 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M17 L=4 W=0.5 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l81 lab=c2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l82 lab=ndio}
C {devices/lab_pin.sym} 620 430 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l85 lab=thn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l86 lab=b2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l87 lab=c2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 0 {name=l89 lab=thp}
C {devices/lab_pin.sym} 680 200 0 0 {name=l90 lab=b2_n}
C {devices/lab_pin.sym} 720 230 0 0 {name=l91 lab=c2}
C {devices/lab_pin.sym} 720 200 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l93 lab=b2_n}
C {devices/lab_pin.sym} 580 700 0 0 {name=l94 lab=b2}
C {devices/lab_pin.sym} 620 730 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 620 700 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l97 lab=b2_n}
C {devices/lab_pin.sym} 580 600 0 0 {name=l98 lab=b2}
C {devices/lab_pin.sym} 620 570 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M22 L=4 W=0.5 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=l101 lab=c3}
C {devices/lab_pin.sym} 880 400 0 0 {name=l102 lab=ndio}
C {devices/lab_pin.sym} 920 430 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 920 400 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l105 lab=thn}
C {devices/lab_pin.sym} 880 200 0 0 {name=l106 lab=b3}
C {devices/lab_pin.sym} 920 230 0 0 {name=l107 lab=c3}
C {devices/lab_pin.sym} 920 200 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=8 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l109 lab=thp}
C {devices/lab_pin.sym} 980 200 0 0 {name=l110 lab=b3_n}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l111 lab=c3}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l113 lab=b3_n}
C {devices/lab_pin.sym} 880 700 0 0 {name=l114 lab=b3}
C {devices/lab_pin.sym} 920 730 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 920 700 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l117 lab=b3_n}
C {devices/lab_pin.sym} 880 600 0 0 {name=l118 lab=b3}
C {devices/lab_pin.sym} 920 570 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 920 600 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M27 L=4 W=0.5 nf=1 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l121 lab=c4}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l122 lab=ndio}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l125 lab=thn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l126 lab=b4}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l127 lab=c4}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=16 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l129 lab=thp}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l130 lab=b4_n}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l131 lab=c4}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l133 lab=b4_n}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l134 lab=b4}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l137 lab=b4_n}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l138 lab=b4}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M32 L=4 W=0.5 nf=1 mult=32 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l141 lab=c5}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l142 lab=ndio}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=32 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l145 lab=thn}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l146 lab=b5}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l147 lab=c5}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=32 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l149 lab=thp}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l150 lab=b5_n}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l151 lab=c5}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l153 lab=b5_n}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l154 lab=b5}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l157 lab=b5_n}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l158 lab=b5}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M37 L=4 W=0.5 nf=1 mult=64 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l161 lab=c6}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l162 lab=ndio}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=64 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l165 lab=thn}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l166 lab=b6}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l167 lab=c6}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=64 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l169 lab=thp}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l170 lab=b6_n}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l171 lab=c6}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l173 lab=b6_n}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l174 lab=b6}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M41 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l177 lab=b6_n}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l178 lab=b6}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M42 L=4 W=0.5 nf=1 mult=128 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l181 lab=c7}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l182 lab=ndio}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2120 400 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=128 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l185 lab=thn}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l186 lab=b7}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l187 lab=c7}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=128 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l189 lab=thp}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l190 lab=b7_n}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l191 lab=c7}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l193 lab=b7_n}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l194 lab=b7}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l197 lab=b7_n}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l198 lab=b7}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M47 L=4 W=0.5 nf=1 mult=256 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l201 lab=c8}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l202 lab=ndio}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l204 lab=vss}
T {256 cells} 2440 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=256 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l205 lab=thp}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l206 lab=b8}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l207 lab=c8}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=256 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l209 lab=thn}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l210 lab=b8_n}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l211 lab=c8}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l213 lab=b8_n}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l214 lab=b8}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2420 700 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l217 lab=b8_n}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l218 lab=b8}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=M52 L=4 W=0.5 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l221 lab=c9}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l222 lab=ndio}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l224 lab=vss}
T {one more cell to thp centres code 0 at 0 V} 2840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l225 lab=thp}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 2820 230 0 0 {name=l227 lab=c9}
C {devices/lab_pin.sym} 2820 200 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -900 0 0 {name=R3 L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -930 0 0 {name=l601 lab=vdd}
C {devices/lab_pin.sym} 100 -870 0 0 {name=l602 lab=thp}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l603 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -900 0 0 {name=R4 L=6 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -930 0 0 {name=l604 lab=vdd}
C {devices/lab_pin.sym} 400 -870 0 0 {name=l605 lab=thn}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l606 lab=vss}
T {separate instances, because mult on the kit's resistor was applied in some decks and not in others} 20 -830 0 0 0.2 0.2 {}
