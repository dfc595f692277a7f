v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pad with MOS clamps to both rails, 200 fF at 1.26 V} -400 -340 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p2 lab=vddq}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -400 200 0 0 {name=p3 lab=vss}
N -400 -200 440 -200 {lab=vddq}
N 440 -200 520 -200 {lab=vddq}
N 520 -200 560 -200 {lab=vddq}
N -400 0 0 0 {lab=pad}
N 0 0 220 0 {lab=pad}
N 220 0 520 0 {lab=pad}
N -400 200 0 200 {lab=vss}
N 0 200 140 200 {lab=vss}
N 140 200 220 200 {lab=vss}
N 220 200 260 200 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
N 0 0 0 70 {lab=pad}
N 0 130 0 200 {lab=vss}
T {pad plate, 60 x 60 um met5 over field:} -380 40 0 0 0.2 0.2 {}
T {30 fF area, 9 fF fringe, 6 fF strap} -380 60 0 0 0.2 0.2 {}
T {a 45 fF MIM stands in for it,} -380 80 0 0 0.2 0.2 {}
T {so that it follows the cap corner} -380 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 W=186 L=0.5 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 0 220 70 {lab=pad}
N 220 130 220 200 {lab=vss}
N 180 100 140 100 {lab=vss}
N 140 100 140 200 {lab=vss}
N 220 100 260 100 {lab=vss}
N 260 100 260 200 {lab=vss}
T {grounded-gate clamp to vss, its drain} 160 230 0 0 0.2 0.2 {}
T {junction takes a negative zap forward} 160 250 0 0 0.2 0.2 {}
T {W: 1.33 A (2 kV HBM) at 7 mA/um, and} 160 270 0 0 0.2 0.2 {}
T {the width that fills the 200 fF budget} 160 290 0 0 0.2 0.2 {}
T {L=0.5 for snapback and low leakage} 160 310 0 0 0.2 0.2 {}
T {92 fF at 1.26 V} 160 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=M2 W=186 L=0.5 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
N 520 -70 520 0 {lab=pad}
N 520 -130 520 -200 {lab=vddq}
N 480 -100 440 -100 {lab=vddq}
N 440 -100 440 -200 {lab=vddq}
N 520 -100 560 -100 {lab=vddq}
N 560 -100 560 -200 {lab=vddq}
T {gate-tied clamp to vddq, its drain} 600 -130 0 0 0.2 0.2 {}
T {junction takes a positive zap forward} 600 -110 0 0 0.2 0.2 {}
T {same width as M1 for the same} 600 -90 0 0 0.2 0.2 {}
T {current in the other polarity} 600 -70 0 0 0.2 0.2 {}
T {63 fF at 1.26 V, 0.54 V reverse} 600 -50 0 0 0.2 0.2 {}
