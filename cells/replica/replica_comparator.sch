v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clocked comparator, up high when inp is above inn at the rising edge of ck} -300 -560 0 0 0.4 0.4 {}
T {StrongARM with its outputs buffered into a NOR latch. The latch holds the decision through reset.} -300 -510 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 220 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 140 0 0 {name=p3 lab=ck}
C {devices/opin.sym} 2300 100 0 0 {name=p4 lab=up}
C {devices/iopin.sym} -300 -400 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 300 0 1 {name=p6 lab=vss}
T {StrongARM} 100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 1 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l2 lab=vdd}
T {latch pfets W=1, light load on o1 and o2} 120 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M3 W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 1 {name=M4 W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l4 lab=vss}
T {latch nfets W=2 L=0.3, their mismatch} 120 -190 0 0 0.2 0.2 {}
T {set most of the offset} 120 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M5 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 0 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 1 {name=M6 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
T {input pair, WL 2 um2} 120 -20 0 0 0.2 0.2 {}
T {for its share of the offset} 120 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 140 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 140 0 1 {name=l7 lab=vss}
T {clocked tail, W=2 sets the evaluation speed} 240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -110 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -110 0 1 {name=l8 lab=vdd}
T {reset high} -260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -110 0 1 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -110 0 0 {name=l9 lab=vdd}
T {reset high} 580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -320 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 -320 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -320 0 1 {name=l11 lab=vdd}
T {reset high} 840 -330 0 0 0.2 0.2 {}
N -300 -400 -140 -400 {lab=vdd}
N -140 -400 20 -400 {lab=vdd}
N 20 -400 380 -400 {lab=vdd}
N 380 -400 560 -400 {lab=vdd}
N 560 -400 700 -400 {lab=vdd}
N 700 -400 800 -400 {lab=vdd}
N 800 -400 1320 -400 {lab=vdd}
N 1320 -400 1720 -400 {lab=vdd}
N 20 -400 20 -330 {lab=vdd}
N 380 -400 380 -330 {lab=vdd}
N -140 -400 -140 -140 {lab=vdd}
N 560 -400 560 -140 {lab=vdd}
N 700 -400 700 -350 {lab=vdd}
N 800 -400 800 -350 {lab=vdd}
N 20 -270 20 -200 {lab=o1}
N 20 -200 20 -180 {lab=o1}
N 380 -270 380 -240 {lab=o2}
N 380 -240 380 -180 {lab=o2}
N -20 -300 -60 -300 {lab=o2}
N -60 -300 -60 -240 {lab=o2}
N -60 -240 -60 -150 {lab=o2}
N -60 -150 -20 -150 {lab=o2}
N -60 -240 380 -240 {lab=o2}
N 420 -300 460 -300 {lab=o1}
N 460 -300 460 -200 {lab=o1}
N 460 -200 460 -150 {lab=o1}
N 460 -150 420 -150 {lab=o1}
N 460 -200 20 -200 {lab=o1}
N 20 -120 20 -80 {lab=x1}
N 20 -80 20 -30 {lab=x1}
N 380 -120 380 -80 {lab=x2}
N 380 -80 380 -30 {lab=x2}
N -140 -80 20 -80 {lab=x1}
N 380 -80 560 -80 {lab=x2}
N 20 30 20 80 {lab=tail}
N 380 30 380 80 {lab=tail}
N 20 80 200 80 {lab=tail}
N 200 80 380 80 {lab=tail}
N 200 80 200 110 {lab=tail}
N -300 0 -20 0 {lab=inp}
N -300 220 500 220 {lab=inn}
N 500 220 500 0 {lab=inn}
N 500 0 420 0 {lab=inn}
N -300 140 -240 140 {lab=ck}
N -240 140 160 140 {lab=ck}
N -240 140 -240 -110 {lab=ck}
N -240 -110 -180 -110 {lab=ck}
N -240 140 -240 260 {lab=ck}
N -240 260 640 260 {lab=ck}
N 640 260 640 -110 {lab=ck}
N 640 -110 600 -110 {lab=ck}
N 640 -110 640 -320 {lab=ck}
N 640 -320 660 -320 {lab=ck}
N 640 -320 640 -370 {lab=ck}
N 640 -370 740 -370 {lab=ck}
N 740 -370 740 -320 {lab=ck}
N 740 -320 760 -320 {lab=ck}
N 460 -200 800 -200 {lab=o1}
N 800 -200 940 -200 {lab=o1}
N 800 -290 800 -200 {lab=o1}
N 380 -240 700 -240 {lab=o2}
N 700 -240 880 -240 {lab=o2}
N 700 -290 700 -240 {lab=o2}
N 880 -240 880 -40 {lab=o2}
N 880 -40 940 -40 {lab=o2}
T {Inverters isolate the latch,} 900 -460 0 0 0.2 0.2 {}
T {whose load would otherwise depend on the last decision} 900 -440 0 0 0.2 0.2 {}
C {cells/replica/replica_inv.sym} 1000 -200 0 0 {name=x1 wn=0.5 wp=1}
C {devices/lab_pin.sym} 980 -260 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l13 lab=vss}
C {cells/replica/replica_inv.sym} 1000 -40 0 0 {name=x2 wn=0.5 wp=1}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l15 lab=vss}
T {minimum buffers} 940 20 0 0 0.2 0.2 {}
N 1060 -200 1200 -200 {lab=sn}
N 1200 -200 1200 -300 {lab=sn}
N 1200 -300 1280 -300 {lab=sn}
N 1200 -200 1200 -60 {lab=sn}
N 1200 -60 1280 -60 {lab=sn}
N 1060 -40 1100 -40 {lab=rn}
N 1100 -40 1100 200 {lab=rn}
N 1100 200 1600 200 {lab=rn}
N 1600 200 1600 -60 {lab=rn}
N 1600 -60 1680 -60 {lab=rn}
N 1600 -60 1600 -300 {lab=rn}
N 1600 -300 1680 -300 {lab=rn}
T {NOR latch holds the decision through reset} 1300 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M13 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -60 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=l19 lab=vss}
T {series pfets twice} 1360 -260 0 0 0.2 0.2 {}
T {the nfet width} 1360 -240 0 0 0.2 0.2 {}
N 1320 -400 1320 -330 {lab=vdd}
N 1320 -270 1320 -230 {lab=s1}
N 1320 -170 1320 -120 {lab=qb}
N 1320 -120 1320 -90 {lab=qb}
N 1320 -120 1460 -120 {lab=qb}
N 1460 -120 1460 -90 {lab=qb}
N 1460 -120 1560 -120 {lab=qb}
N 1320 -30 1320 300 {lab=vss}
N 1460 -30 1460 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -60 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -60 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -60 0 1 {name=l23 lab=vss}
N 1720 -400 1720 -330 {lab=vdd}
N 1720 -270 1720 -230 {lab=s2}
N 1720 -170 1720 -120 {lab=q}
N 1720 -120 1720 -90 {lab=q}
N 1720 -120 1860 -120 {lab=q}
N 1860 -120 1860 -90 {lab=q}
N 1720 -30 1720 300 {lab=vss}
N 1860 -30 1860 300 {lab=vss}
N 1560 -120 1560 -200 {lab=qb}
N 1560 -200 1680 -200 {lab=qb}
N 1560 -120 1560 100 {lab=qb}
N 1560 100 1780 100 {lab=qb}
N 1780 100 1780 -60 {lab=qb}
N 1780 -60 1820 -60 {lab=qb}
N 1860 -120 1900 -120 {lab=q}
N 1900 -120 1900 -360 {lab=q}
N 1900 -360 1240 -360 {lab=q}
N 1240 -360 1240 -200 {lab=q}
N 1240 -200 1280 -200 {lab=q}
N 1240 -200 1240 0 {lab=q}
N 1240 0 1380 0 {lab=q}
N 1380 0 1380 -60 {lab=q}
N 1380 -60 1420 -60 {lab=q}
N 1900 -120 2040 -120 {lab=q}
N 1780 100 2040 100 {lab=qb}
C {cells/replica/replica_inv.sym} 2100 100 0 0 {name=x3 wn=1 wp=2}
C {devices/lab_pin.sym} 2080 40 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 2120 40 0 1 {name=l25 lab=vss}
T {output buffer} 2060 160 0 0 0.2 0.2 {}
N 2160 100 2300 100 {lab=up}
C {cells/replica/replica_inv.sym} 2100 -120 0 0 {name=x4 wn=1 wp=2}
C {devices/lab_pin.sym} 2080 -180 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 2120 -180 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2160 -120 0 1 {name=l28 lab=nc}
T {dummy, balances the latch} 2060 -60 0 0 0.2 0.2 {}
N -300 300 200 300 {lab=vss}
N 200 300 1320 300 {lab=vss}
N 1320 300 1460 300 {lab=vss}
N 1460 300 1720 300 {lab=vss}
N 1720 300 1860 300 {lab=vss}
N 200 170 200 300 {lab=vss}
C {devices/lab_wire.sym} 200 80 0 0 {name=l29 lab=tail}
C {devices/lab_wire.sym} 20 -80 0 1 {name=l30 lab=x1}
C {devices/lab_wire.sym} 380 -80 0 0 {name=l31 lab=x2}
C {devices/lab_wire.sym} 800 -200 0 0 {name=l32 lab=o1}
C {devices/lab_wire.sym} 700 -240 0 0 {name=l33 lab=o2}
C {devices/lab_wire.sym} 1200 -200 0 1 {name=l34 lab=sn}
C {devices/lab_wire.sym} 1100 200 0 0 {name=l35 lab=rn}
C {devices/lab_wire.sym} 1320 -230 0 1 {name=l36 lab=s1}
C {devices/lab_wire.sym} 1720 -230 0 1 {name=l37 lab=s2}
C {devices/lab_wire.sym} 1560 -120 0 0 {name=l38 lab=qb}
C {devices/lab_wire.sym} 1900 -120 0 0 {name=l39 lab=q}
