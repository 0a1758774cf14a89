v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=vss}
T {ESD CLAMPS AND PAD LOAD} -200 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1 model=diode_pw2nd_05v5_esd area=50 perim=54 spiceprefix=X}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=vss}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=pad}
T {2 x 25 um stripe, 71 fF at 1.1 V reverse} 60 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=D2 model=diode_pd2nw_05v5_esd area=50 perim=54 spiceprefix=X}
C {devices/lab_pin.sym} 300 30 0 0 {name=l3 lab=pad}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 lab=vdd}
T {2 x 25 um stripe, 49 fF at 0.7 V reverse} 360 -20 0 0 0.3 0.3 {}
T {The _esd variants are used because the plain pd2nw model puts about 1e-11 ohm in series at the pad, which breaks KCL at that node by microamps.} 0 150 0 0 0.3 0.3 {}
C {devices/capa.sym} 600 0 0 0 {name=cw_pad value=80f}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=pad}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
T {50 x 50 um met5 pad with via stack and route to the clamps and rx_term; sets 200 fF per pad at tt} 660 -20 0 0 0.3 0.3 {}
