v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {True single-phase flop on the rising edge of c, q = !d} -160 -460 0 0 0.4 0.4 {}
T {q is dynamic while c is low, so c must keep running. clkf never stops.} -160 -410 0 0 0.2 0.2 {}
C {devices/iopin.sym} -160 -260 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -160 260 0 1 {name=p5 lab=vss}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -160 -340 0 0 {name=p2 lab=c}
C {devices/opin.sym} 1000 0 0 0 {name=p3 lab=q}
N -160 -260 20 -260 {}
N 20 -260 420 -260 {}
N 420 -260 820 -260 {}
N -160 260 20 260 {}
N 20 260 420 260 {}
N 420 260 820 260 {}
N -160 0 -60 0 {}
N -60 0 -60 -140 {}
N -60 -140 -20 -140 {}
N -60 0 -60 60 {}
N -60 60 -20 60 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -140 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -60 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 lab=c}
T {series pair, 2x minimum} 110 -150 0 0 0.2 0.2 {}
T {series pair, 2x minimum} 110 -70 0 0 0.2 0.2 {}
T {minimum} 110 50 0 0 0.2 0.2 {}
N 20 -260 20 -170 {}
N 20 -110 20 -90 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 90 20 260 {}
N 20 0 340 0 {}
N 340 0 340 60 {}
N 340 60 380 60 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -60 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 60 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 400 140 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l2 lab=c}
C {devices/lab_pin.sym} 380 140 0 0 {name=l3 lab=c}
T {precharge} 510 -70 0 0 0.2 0.2 {}
T {series pair, 2x minimum} 510 50 0 0 0.2 0.2 {}
T {series pair, 2x minimum} 510 130 0 0 0.2 0.2 {}
N 420 -260 420 -90 {}
N 420 -30 420 0 {}
N 420 0 420 30 {}
N 420 90 420 110 {}
N 420 170 420 260 {}
N 420 0 740 0 {}
N 740 0 740 -60 {}
N 740 -60 780 -60 {}
N 740 0 740 140 {}
N 740 140 780 140 {}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -60 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 60 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 140 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 60 0 0 {name=l4 lab=c}
T {output pull-up} 910 -70 0 0 0.2 0.2 {}
T {series pair, 2x minimum} 910 50 0 0 0.2 0.2 {}
T {series pair, 2x minimum} 910 130 0 0 0.2 0.2 {}
N 820 -260 820 -90 {}
N 820 -30 820 0 {}
N 820 0 820 30 {}
N 820 90 820 110 {}
N 820 170 820 260 {}
N 820 0 1000 0 {}
