v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flop on the rising edge of c, static master and slave} -200 -620 0 0 0.4 0.4 {}
T {It holds in both halves, so it works on clkb, which stops high in idle, and a late input regenerates to a full level} -200 -570 0 0 0.2 0.2 {}
T {in the master before the slave opens. The demux uses it for the even retiming flop, the odd delay flop and the first flop of each chain.} -200 -545 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 300 0 1 {name=p6 lab=vss}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 -440 0 0 {name=p2 lab=c}
C {devices/ipin.sym} -200 -400 0 0 {name=p3 lab=cb}
C {devices/opin.sym} 1700 0 0 0 {name=p4 lab=q}
N -200 -300 140 -300 {}
N 140 -300 460 -300 {}
N 460 -300 940 -300 {}
N 940 -300 1260 -300 {}
N -200 300 140 300 {}
N 140 300 460 300 {}
N 460 300 940 300 {}
N 940 300 1260 300 {}
N -200 0 -30 0 {}
T {master} -30 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -20 1 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 160 3 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l1 lab=cb}
C {devices/lab_pin.sym} 0 180 0 0 {name=l2 lab=c}
T {minimum, 1.25 ns cycle} -180 -110 0 0 0.2 0.2 {}
T {minimum, 1.25 ns cycle} -180 220 0 0 0.2 0.2 {}
N -30 0 -30 140 {}
N 30 0 30 140 {}
N 30 0 140 0 {}
N 140 0 380 0 {}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -140 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 120 -60 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 120 60 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 120 140 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l3 lab=cb}
C {devices/lab_pin.sym} 100 60 0 0 {name=l4 lab=c}
T {holder, minimum} 240 -150 0 0 0.2 0.2 {}
T {holder, minimum} 240 -70 0 0 0.2 0.2 {}
T {holder, minimum} 240 50 0 0 0.2 0.2 {}
T {holder, minimum} 240 130 0 0 0.2 0.2 {}
N 140 -300 140 -170 {}
N 140 -110 140 -90 {}
N 140 -30 140 0 {}
N 140 0 140 30 {}
N 140 90 140 110 {}
N 140 170 140 300 {}
N 380 0 380 -60 {}
N 380 -60 420 -60 {}
N 380 0 380 60 {}
N 380 60 420 60 {}
C {sky130_fd_pr/pfet3_01v8.sym} 440 -60 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 440 60 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
T {minimum} 550 -70 0 0 0.2 0.2 {}
T {minimum} 550 50 0 0 0.2 0.2 {}
N 460 -300 460 -90 {}
N 460 90 460 300 {}
N 460 -30 460 0 {}
N 460 0 460 30 {}
N 460 0 700 0 {}
N 700 0 770 0 {}
N 700 0 700 -240 {}
N 700 -240 80 -240 {}
N 80 -240 80 -140 {}
N 80 -140 100 -140 {}
N 700 0 700 240 {}
N 700 240 80 240 {}
N 80 240 80 140 {}
N 80 140 100 140 {}
T {slave} 770 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -20 1 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 160 3 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -40 0 0 {name=l5 lab=c}
C {devices/lab_pin.sym} 800 180 0 0 {name=l6 lab=cb}
T {minimum} 720 -110 0 0 0.2 0.2 {}
T {minimum} 720 220 0 0 0.2 0.2 {}
N 770 0 770 140 {}
N 830 0 830 140 {}
N 830 0 940 0 {}
N 940 0 1180 0 {}
C {sky130_fd_pr/pfet3_01v8.sym} 920 -140 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 920 -60 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 920 60 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 920 140 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -60 0 0 {name=l7 lab=c}
C {devices/lab_pin.sym} 900 60 0 0 {name=l8 lab=cb}
T {holder, minimum} 1040 -150 0 0 0.2 0.2 {}
T {holder, minimum} 1040 -70 0 0 0.2 0.2 {}
T {holder, minimum} 1040 50 0 0 0.2 0.2 {}
T {holder, minimum} 1040 130 0 0 0.2 0.2 {}
N 940 -300 940 -170 {}
N 940 -110 940 -90 {}
N 940 -30 940 0 {}
N 940 0 940 30 {}
N 940 90 940 110 {}
N 940 170 940 300 {}
N 1180 0 1180 -60 {}
N 1180 -60 1220 -60 {}
N 1180 0 1180 60 {}
N 1180 60 1220 60 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1240 -60 0 0 {name=M15 W=wp L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 60 0 0 {name=M16 W=wn L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
T {wp from the instance: 0.84 (minimum) where it drives the next flop,} 1520 -110 0 0 0.2 0.2 {}
T {1.68 in the even retiming flop, which drives two swap muxes over a half-cycle path} 1520 -85 0 0 0.2 0.2 {}
T {wn from the instance: 0.42 (minimum) where it drives the next flop,} 1520 45 0 0 0.2 0.2 {}
T {0.84 in the even retiming flop, which drives two swap muxes over a half-cycle path} 1520 70 0 0 0.2 0.2 {}
N 1260 -300 1260 -90 {}
N 1260 90 1260 300 {}
N 1260 -30 1260 0 {}
N 1260 0 1260 30 {}
N 1260 0 1500 0 {}
N 1500 0 1700 0 {}
N 1500 0 1500 -240 {}
N 1500 -240 880 -240 {}
N 880 -240 880 -140 {}
N 880 -140 900 -140 {}
N 1500 0 1500 240 {}
N 1500 240 880 240 {}
N 880 240 880 140 {}
N 880 140 900 140 {}
