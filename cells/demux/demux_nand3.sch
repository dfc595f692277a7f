v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load gate, y = !(a b c)} -240 -440 0 0 0.4 0.4 {}
T {y is ld_b, low while clkf is high in one cycle of eight.} -240 -390 0 0 0.2 0.2 {}
C {devices/iopin.sym} -240 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -240 340 0 1 {name=p6 lab=vss}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -240 140 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -240 220 0 0 {name=p3 lab=c}
C {devices/opin.sym} 860 0 0 0 {name=p4 lab=y}
N -240 -300 20 -300 {}
N 20 -300 380 -300 {}
N 380 -300 740 -300 {}
N -240 340 20 340 {}
N -240 0 -60 0 {}
N -60 0 -60 -60 {}
N -60 -60 -20 -60 {}
N -60 0 -60 60 {}
N -60 60 -20 60 {}
N -240 140 -100 140 {}
N -100 140 -20 140 {}
N -100 140 -100 -180 {}
N -100 -180 300 -180 {}
N 300 -180 300 -60 {}
N 300 -60 340 -60 {}
N -240 220 -140 220 {}
N -140 220 -20 220 {}
N -140 220 -140 -220 {}
N -140 -220 660 -220 {}
N 660 -220 660 -60 {}
N 660 -60 700 -60 {}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -60 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -60 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 720 -60 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 body=vdd model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 60 0 0 {name=M4 W=1.26 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 140 0 0 {name=M5 W=1.26 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 220 0 0 {name=M6 W=1.26 L=0.15 nf=1 mult=1 body=vss model=nfet_01v8 spiceprefix=X}
T {drives 16 latch pfets} 110 -70 0 0 0.2 0.2 {}
T {drives 16 latch pfets} 470 -70 0 0 0.2 0.2 {}
T {drives 16 latch pfets} 830 -70 0 0 0.2 0.2 {}
T {drives 16 latch pfets, three in series} 110 50 0 0 0.2 0.2 {}
T {drives 16 latch pfets, three in series} 110 130 0 0 0.2 0.2 {}
T {drives 16 latch pfets, three in series} 110 210 0 0 0.2 0.2 {}
N 20 -300 20 -90 {}
N 380 -300 380 -90 {}
N 740 -300 740 -90 {}
N 20 -30 20 0 {}
N 380 -30 380 0 {}
N 740 -30 740 0 {}
N 20 0 380 0 {}
N 380 0 740 0 {}
N 740 0 860 0 {}
N 20 0 20 30 {}
N 20 90 20 110 {}
N 20 170 20 190 {}
N 20 250 20 340 {}
