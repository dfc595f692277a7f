v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Word latch, open while ld is high} -160 -400 0 0 0.4 0.4 {}
T {Dynamic: the demux rewrites it on every word clock, because clkf never stops.} -160 -350 0 0 0.2 0.2 {}
C {devices/iopin.sym} -160 -260 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -160 340 0 1 {name=p6 lab=vss}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -160 -120 0 0 {name=p2 lab=ld}
C {devices/ipin.sym} -160 260 0 0 {name=p3 lab=ld_b}
C {devices/opin.sym} 640 0 0 0 {name=p4 lab=y}
N -160 -260 380 -260 {}
N -160 340 380 340 {}
N -160 0 -30 0 {}
N -160 -120 0 -120 {}
N 0 -120 0 -40 {}
N -160 260 0 260 {}
N 0 260 0 180 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -20 1 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 160 3 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
T {minimum, 625 ps window} 40 -100 0 0 0.2 0.2 {}
T {minimum, 625 ps window} 40 230 0 0 0.2 0.2 {}
N -30 0 -30 140 {}
N 30 0 30 140 {}
N 30 0 300 0 {}
N 300 0 300 -60 {}
N 300 -60 340 -60 {}
N 300 0 300 60 {}
N 300 60 340 60 {}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -60 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 60 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
T {drives the logic input, 100 MHz} 470 -70 0 0 0.2 0.2 {}
T {drives the logic input, 100 MHz} 470 50 0 0 0.2 0.2 {}
N 380 -260 380 -90 {}
N 380 90 380 340 {}
N 380 -30 380 0 {}
N 380 0 380 30 {}
N 380 0 640 0 {}
