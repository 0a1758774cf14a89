v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -270 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -300 -240 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -210 0 0 {name=p4 lab=vss}
T {DIFFERENTIAL TERMINATION} -300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=2.85 L=4 model=res_high_po spiceprefix=X mult=12}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ctap}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {12 fingers of 600 ohm (body 485, head 115), 50 ohm at tt} 60 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2 W=2.85 L=4 model=res_high_po spiceprefix=X mult=12}
C {devices/lab_pin.sym} 0 170 0 0 {name=l4 lab=inn}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 lab=ctap}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=vss}
T {matches R1} 60 180 0 0 0.3 0.3 {}
T {CENTRE TAP BIAS} 700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=1 L=106 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l8 lab=ctap}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
T {35 kohm, with R4 about 20 uA and 1.1 V at 1.8 V} 860 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R4 W=1 L=168 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l10 lab=ctap}
C {devices/lab_pin.sym} 800 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=l12 lab=vss}
T {55 kohm, same width as R3 so the ratio tracks} 860 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l13 lab=ctap}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l14 lab=vss}
T {5 pF, 40 ohm at 800 MHz for the common mode} 1460 80 0 0 0.3 0.3 {}
