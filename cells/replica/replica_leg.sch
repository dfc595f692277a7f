v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica leg, resistor with half mode bypass and the MIM bank} -200 -520 0 0 0.4 0.4 {}
T {Both replicas use this leg. It scales the CTLE's degeneration network with the same units.} -200 -470 0 0 0.2 0.2 {}
C {devices/ipin.sym} -200 -300 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -200 200 0 0 {name=p2 lab=half_b}
C {devices/ipin.sym} -200 260 0 0 {name=p3 lab=half}
C {devices/iopin.sym} -200 -400 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 400 0 1 {name=p5 lab=vss}
C {devices/iopin.sym} 1900 100 0 0 {name=p6 lab=v}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -200 0 0 {name=R1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=vss}
T {4.55 ns near mid code with driver and bypass} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -40 0 0 {name=R2 L=13.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l2 lab=vss}
T {half mode leg,} 220 -260 0 0 0.2 0.2 {}
T {bypass resistance added} 220 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l3 lab=vss}
T {bypass on the node side, so charge} 440 -200 0 0 0.2 0.2 {}
T {and discharge see the same resistance} 440 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=M2 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l4 lab=vdd}
T {pfet half keeps the bypass on at the top of the swing} 660 -140 0 0 0.2 0.2 {}
N -200 -300 0 -300 {lab=d}
N 0 -300 0 -230 {lab=d}
N 0 -170 0 -100 {lab=m}
N 0 -100 200 -100 {lab=m}
N 200 -100 420 -100 {lab=m}
N 420 -100 620 -100 {lab=m}
N 200 -100 200 -70 {lab=m}
N 420 -100 420 -70 {lab=m}
N 620 -100 620 -70 {lab=m}
N 200 -10 200 100 {lab=v}
N 420 -10 420 100 {lab=v}
N 620 -10 620 100 {lab=v}
N 200 100 420 100 {lab=v}
N 420 100 620 100 {lab=v}
N 620 100 800 100 {lab=v}
N -200 200 360 200 {lab=half_b}
N 360 200 360 -40 {lab=half_b}
N 360 -40 380 -40 {lab=half_b}
N -200 260 560 260 {lab=half}
N 560 260 560 -40 {lab=half}
N 560 -40 580 -40 {lab=half}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C1 model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
T {16 fixed units of 3.45 um} 820 120 0 0 0.2 0.2 {}
T {keep two spare codes at each end} 820 140 0 0 0.2 0.2 {}
N 800 100 800 170 {lab=v}
N 800 230 800 400 {lab=vss}
N -200 400 800 400 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C2 model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
T {16 units} 1020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=M3 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l5 lab=vss}
C {devices/ipin.sym} 860 300 0 0 {name=p7 lab=cap4}
N 1000 100 1000 170 {lab=v}
N 1000 230 1000 270 {lab=b4}
N 1000 330 1000 400 {lab=vss}
N 860 300 960 300 {lab=cap4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C3 model=cap_mim_m3_1 W=3.45 L=3.45 MF=8 spiceprefix=X}
T {8 units} 1220 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 300 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 300 0 1 {name=l6 lab=vss}
C {devices/ipin.sym} 1060 300 0 0 {name=p8 lab=cap3}
N 1200 100 1200 170 {lab=v}
N 1200 230 1200 270 {lab=b3}
N 1200 330 1200 400 {lab=vss}
N 1060 300 1160 300 {lab=cap3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C4 model=cap_mim_m3_1 W=3.45 L=3.45 MF=4 spiceprefix=X}
T {4 units} 1420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 300 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 300 0 1 {name=l7 lab=vss}
C {devices/ipin.sym} 1260 300 0 0 {name=p9 lab=cap2}
N 1400 100 1400 170 {lab=v}
N 1400 230 1400 270 {lab=b2}
N 1400 330 1400 400 {lab=vss}
N 1260 300 1360 300 {lab=cap2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C5 model=cap_mim_m3_1 W=3.45 L=3.45 MF=2 spiceprefix=X}
T {2 units} 1620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1600 300 0 1 {name=l8 lab=vss}
C {devices/ipin.sym} 1460 300 0 0 {name=p10 lab=cap1}
N 1600 100 1600 170 {lab=v}
N 1600 230 1600 270 {lab=b1}
N 1600 330 1600 400 {lab=vss}
N 1460 300 1560 300 {lab=cap1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=C6 model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
T {1 unit} 1820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 300 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 300 0 1 {name=l9 lab=vss}
C {devices/ipin.sym} 1660 300 0 0 {name=p11 lab=cap0}
N 1800 100 1800 170 {lab=v}
N 1800 230 1800 270 {lab=b0}
N 1800 330 1800 400 {lab=vss}
N 1660 300 1760 300 {lab=cap0}
T {switches: Ron C under 1 percent of RC} 1000 440 0 0 0.2 0.2 {}
N 800 100 1000 100 {lab=v}
N 1000 100 1200 100 {lab=v}
N 1200 100 1400 100 {lab=v}
N 1400 100 1600 100 {lab=v}
N 1600 100 1800 100 {lab=v}
N 1800 100 1900 100 {lab=v}
N 800 400 1000 400 {lab=vss}
N 1000 400 1200 400 {lab=vss}
N 1200 400 1400 400 {lab=vss}
N 1400 400 1600 400 {lab=vss}
N 1600 400 1800 400 {lab=vss}
C {devices/lab_wire.sym} 200 -100 0 0 {name=l10 lab=m}
C {devices/lab_wire.sym} 1000 230 0 1 {name=l11 lab=b4}
C {devices/lab_wire.sym} 1200 230 0 1 {name=l12 lab=b3}
C {devices/lab_wire.sym} 1400 230 0 1 {name=l13 lab=b2}
C {devices/lab_wire.sym} 1600 230 0 1 {name=l14 lab=b1}
C {devices/lab_wire.sym} 1800 230 0 1 {name=l15 lab=b0}
