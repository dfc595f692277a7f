v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Divider clock gate, y = !(a1 a2 + b)} -240 -480 0 0 0.4 0.4 {}
T {y rises on each falling edge of b (clkf) unless a1 and a2 are both high, which drops one edge for a slip.} -240 -430 0 0 0.2 0.2 {}
C {devices/iopin.sym} -240 -340 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -240 260 0 1 {name=p6 lab=vss}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=a1}
C {devices/ipin.sym} -240 140 0 0 {name=p2 lab=a2}
C {devices/ipin.sym} -240 -220 0 0 {name=p3 lab=b}
C {devices/opin.sym} 500 0 0 0 {name=p4 lab=y}
N -240 -340 20 -340 {}
N 20 -340 20 -250 {}
N -240 260 20 260 {}
N 20 260 380 260 {}
N -240 0 -60 0 {}
N -60 0 -60 -100 {}
N -60 -100 -20 -100 {}
N -60 0 -60 60 {}
N -60 60 -20 60 {}
N -240 140 -100 140 {}
N -100 140 -20 140 {}
N -100 140 -100 -40 {}
N -100 -40 300 -40 {}
N 300 -40 300 -100 {}
N 300 -100 340 -100 {}
N -240 -220 -140 -220 {}
N -140 -220 -20 -220 {}
N -140 -220 -140 200 {}
N -140 200 300 200 {}
N 300 200 300 60 {}
N 300 60 340 60 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -220 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -100 0 0 {name=M2 W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -100 0 0 {name=M3 W=1.68 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 140 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 360 60 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
T {clock for 4 flops, two in series} 110 -230 0 0 0.2 0.2 {}
T {clock for 4 flops, two in series} 110 -130 0 0 0.2 0.2 {}
T {clock for 4 flops, two in series} 470 -110 0 0 0.2 0.2 {}
T {clock for 4 flops} 110 50 0 0 0.2 0.2 {}
T {clock for 4 flops} 110 130 0 0 0.2 0.2 {}
T {clock for 4 flops} 470 50 0 0 0.2 0.2 {}
N 20 -190 20 -160 {}
N 20 -160 20 -130 {}
N 20 -160 380 -160 {}
N 380 -160 380 -130 {}
N 20 -70 20 0 {}
N 380 -70 380 0 {}
N 20 0 380 0 {}
N 380 0 500 0 {}
N 20 0 20 30 {}
N 380 0 380 30 {}
N 20 90 20 110 {}
N 20 170 20 260 {}
N 380 90 380 260 {}
