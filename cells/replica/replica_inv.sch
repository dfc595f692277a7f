v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Inverter} -160 -300 0 0 0.4 0.4 {}
T {Each instance gives wn and wp, with its reason beside it.} -160 -250 0 0 0.2 0.2 {}
C {devices/iopin.sym} -160 -160 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -160 160 0 1 {name=p4 lab=vss}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 360 0 0 0 {name=p2 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=wp L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=wn L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {wp from the instance} 100 -80 0 0 0.2 0.2 {}
T {wn from the instance} 100 40 0 0 0.2 0.2 {}
N -160 -160 20 -160 {lab=vdd}
N 20 -160 60 -160 {lab=vdd}
N 20 -160 20 -90 {lab=vdd}
N 20 -60 60 -60 {lab=vdd}
N 60 -60 60 -160 {lab=vdd}
N -160 160 20 160 {lab=vss}
N 20 160 60 160 {lab=vss}
N 20 90 20 160 {lab=vss}
N 20 60 60 60 {lab=vss}
N 60 60 60 160 {lab=vss}
N -160 0 -60 0 {lab=a}
N -60 0 -60 -60 {lab=a}
N -60 -60 -20 -60 {lab=a}
N -60 0 -60 60 {lab=a}
N -60 60 -20 60 {lab=a}
N 20 -30 20 0 {lab=y}
N 20 0 20 30 {lab=y}
N 20 0 360 0 {lab=y}
