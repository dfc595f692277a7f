v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica RC sensor, two replicas and two clocked comparators} -400 -380 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=wclk}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=cap4}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=cap3}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=cap2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=cap1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=cap0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=half}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=up_rise}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=up_fall}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {Timing. ck and ckb clock the comparators; the replica drive n0 runs one weaker stage behind them} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=c1}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=wclk}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l5 lab=c1}
C {devices/lab_pin.sym} 20 90 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 60 0 0 {name=l7 lab=wclk}
C {devices/lab_pin.sym} 20 60 0 0 {name=l8 lab=vss}
T {input stage sees the 50 ohm word clock} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l11 lab=c1}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 220 90 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 180 60 0 0 {name=l15 lab=c1}
C {devices/lab_pin.sym} 220 60 0 0 {name=l16 lab=vss}
T {rise comparator clock} 260 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M5 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l19 lab=ck}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l21 lab=ckb}
C {devices/lab_pin.sym} 420 90 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 60 0 0 {name=l23 lab=ck}
C {devices/lab_pin.sym} 420 60 0 0 {name=l24 lab=vss}
T {fall comparator clock} 460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M7 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l26 lab=ckb_nc}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l27 lab=ckb}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M8 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l29 lab=ckb_nc}
C {devices/lab_pin.sym} 620 90 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 60 0 0 {name=l31 lab=ckb}
C {devices/lab_pin.sym} 620 60 0 0 {name=l32 lab=vss}
T {dummy, ck and ckb see equal load} 660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 0 {name=M9 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l34 lab=n0}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l35 lab=c1}
C {devices/lab_pin.sym} 820 -60 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M10 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l37 lab=n0}
C {devices/lab_pin.sym} 820 90 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 780 60 0 0 {name=l39 lab=c1}
C {devices/lab_pin.sym} 820 60 0 0 {name=l40 lab=vss}
T {drive lags ck by about twice the comparator aperture} 860 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=M11 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l42 lab=n0b}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l43 lab=n0}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=M12 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l45 lab=n0b}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 980 60 0 0 {name=l47 lab=n0}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l48 lab=vss}
T {second phase from the one node n0} 1060 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=M13 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l50 lab=n0b_nc}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l51 lab=n0b}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M14 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l53 lab=n0b_nc}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l55 lab=n0b}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l56 lab=vss}
T {dummy, n0 and n0b see equal load} 1260 20 0 0 0.2 0.2 {}
T {Replica drivers, matched} 0 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=M15 W=32 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 370 0 0 {name=l58 lab=d1}
C {devices/lab_pin.sym} -20 340 0 0 {name=l59 lab=n0b}
C {devices/lab_pin.sym} 20 340 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M16 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l61 lab=d1}
C {devices/lab_pin.sym} 20 490 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} -20 460 0 0 {name=l63 lab=n0b}
C {devices/lab_pin.sym} 20 460 0 0 {name=l64 lab=vss}
T {p to n width centres the swing on vdd/2} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 340 0 0 {name=M17 W=32 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 220 370 0 0 {name=l66 lab=d2}
C {devices/lab_pin.sym} 180 340 0 0 {name=l67 lab=n0}
C {devices/lab_pin.sym} 220 340 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=M18 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 0 {name=l69 lab=d2}
C {devices/lab_pin.sym} 220 490 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 180 460 0 0 {name=l71 lab=n0}
C {devices/lab_pin.sym} 220 460 0 0 {name=l72 lab=vss}
T {same as the replica 1 driver} 260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 310 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 420 370 0 0 {name=l74 lab=half_b}
C {devices/lab_pin.sym} 380 340 0 0 {name=l75 lab=half}
C {devices/lab_pin.sym} 420 340 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 460 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l77 lab=half_b}
C {devices/lab_pin.sym} 420 490 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 380 460 0 0 {name=l79 lab=half}
C {devices/lab_pin.sym} 420 460 0 0 {name=l80 lab=vss}
T {minimum size, static select} 460 420 0 0 0.2 0.2 {}
T {Replica 1} 0 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 800 0 0 {name=R1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l81 lab=d1}
C {devices/lab_pin.sym} 0 830 0 0 {name=l82 lab=m1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l83 lab=vss}
T {4.55 ns at code 12 with driver and bypass} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1000 0 0 {name=R2 L=13.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l84 lab=m1}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l85 lab=v1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l86 lab=vss}
T {half mode leg, bypass resistance added} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M21 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l87 lab=m1}
C {devices/lab_pin.sym} 220 830 0 0 {name=l88 lab=v1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l89 lab=half_b}
C {devices/lab_pin.sym} 220 800 0 0 {name=l90 lab=vss}
T {bypass on the node side, so charge and discharge see the same resistance} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M22 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l91 lab=v1}
C {devices/lab_pin.sym} 420 830 0 0 {name=l92 lab=m1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l93 lab=half}
C {devices/lab_pin.sym} 420 800 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=24 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l95 lab=v1}
C {devices/lab_pin.sym} 600 830 0 0 {name=l96 lab=vss}
T {24 fixed units} 640 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 0 {name=l97 lab=v1}
C {devices/lab_pin.sym} 800 830 0 0 {name=l98 lab=b1_4}
T {16 units} 840 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M23 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l99 lab=b1_4}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l101 lab=cap4}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l102 lab=vss}
T {Ron C under 1 percent of RC} 860 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l103 lab=v1}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l104 lab=b1_3}
T {8 units} 1140 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=M24 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 970 0 0 {name=l105 lab=b1_3}
C {devices/lab_pin.sym} 1120 1030 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l107 lab=cap3}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l108 lab=vss}
T {Ron C under 1 percent of RC} 1160 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 800 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l109 lab=v1}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l110 lab=b1_2}
T {4 units} 1440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l111 lab=b1_2}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l113 lab=cap2}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l114 lab=vss}
T {Ron C under 1 percent of RC} 1460 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 800 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l115 lab=v1}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l116 lab=b1_1}
T {2 units} 1740 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 0 {name=l117 lab=b1_1}
C {devices/lab_pin.sym} 1720 1030 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l119 lab=cap1}
C {devices/lab_pin.sym} 1720 1000 0 0 {name=l120 lab=vss}
T {Ron C under 1 percent of RC} 1760 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l121 lab=v1}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l122 lab=b1_0}
T {1 unit} 2040 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l123 lab=b1_0}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l125 lab=cap0}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l126 lab=vss}
T {Ron C under 1 percent of RC} 2060 960 0 0 0.2 0.2 {}
T {Replica 2} 0 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1300 0 0 {name=R3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l127 lab=d2}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l128 lab=m2}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l129 lab=vss}
T {4.55 ns at code 12 with driver and bypass} 40 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1500 0 0 {name=R4 L=13.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l130 lab=m2}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l131 lab=v2}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l132 lab=vss}
T {half mode leg, bypass resistance added} 40 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M28 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l133 lab=m2}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l134 lab=v2}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l135 lab=half_b}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l136 lab=vss}
T {bypass on the node side, so charge and discharge see the same resistance} 260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=M29 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l137 lab=v2}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l138 lab=m2}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l139 lab=half}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=24 spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l141 lab=v2}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l142 lab=vss}
T {24 fixed units} 640 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1300 0 0 {name=C8 model=cap_mim_m3_1 W=3 L=3 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 800 1270 0 0 {name=l143 lab=v2}
C {devices/lab_pin.sym} 800 1330 0 0 {name=l144 lab=b2_4}
T {16 units} 840 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M30 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l145 lab=b2_4}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l147 lab=cap4}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l148 lab=vss}
T {Ron C under 1 percent of RC} 860 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1300 0 0 {name=C9 model=cap_mim_m3_1 W=3 L=3 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1270 0 0 {name=l149 lab=v2}
C {devices/lab_pin.sym} 1100 1330 0 0 {name=l150 lab=b2_3}
T {8 units} 1140 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1500 0 0 {name=M31 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1470 0 0 {name=l151 lab=b2_3}
C {devices/lab_pin.sym} 1120 1530 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l153 lab=cap3}
C {devices/lab_pin.sym} 1120 1500 0 0 {name=l154 lab=vss}
T {Ron C under 1 percent of RC} 1160 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1300 0 0 {name=C10 model=cap_mim_m3_1 W=3 L=3 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1270 0 0 {name=l155 lab=v2}
C {devices/lab_pin.sym} 1400 1330 0 0 {name=l156 lab=b2_2}
T {4 units} 1440 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=M32 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l157 lab=b2_2}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l159 lab=cap2}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l160 lab=vss}
T {Ron C under 1 percent of RC} 1460 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1300 0 0 {name=C11 model=cap_mim_m3_1 W=3 L=3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 0 {name=l161 lab=v2}
C {devices/lab_pin.sym} 1700 1330 0 0 {name=l162 lab=b2_1}
T {2 units} 1740 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1500 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l163 lab=b2_1}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l165 lab=cap1}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l166 lab=vss}
T {Ron C under 1 percent of RC} 1760 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1300 0 0 {name=C12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l167 lab=v2}
C {devices/lab_pin.sym} 2000 1330 0 0 {name=l168 lab=b2_0}
T {1 unit} 2040 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M34 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l169 lab=b2_0}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l171 lab=cap0}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l172 lab=vss}
T {Ron C under 1 percent of RC} 2060 1460 0 0 0.2 0.2 {}
T {Threshold vhi = 0.75 vdd from four equal units} 0 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1800 0 0 {name=R5 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l174 lab=vhi}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l175 lab=vss}
T {20 kohm unit} 40 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 1800 0 0 {name=R6 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1770 0 0 {name=l176 lab=vhi}
C {devices/lab_pin.sym} 200 1830 0 0 {name=l177 lab=r1}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 1800 0 0 {name=R7 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l179 lab=r1}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l180 lab=r2}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 1800 0 0 {name=R8 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l182 lab=r2}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=C13 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l185 lab=vhi}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l186 lab=vss}
T {near the replica node C, so kickback matches} 840 1780 0 0 0.2 0.2 {}
T {Comparator rise: up_rise high when v2 is above vhi at the rising edge of ck} 0 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=M35 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l187 lab=rise_tail}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l189 lab=ck}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l190 lab=vss}
T {clocked tail} 60 2660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 2600 0 0 {name=M36 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 2570 0 0 {name=l191 lab=rise_x1}
C {devices/lab_pin.sym} -130 2630 0 0 {name=l192 lab=rise_tail}
C {devices/lab_pin.sym} -170 2600 0 0 {name=l193 lab=v2}
C {devices/lab_pin.sym} -130 2600 0 0 {name=l194 lab=vss}
T {WL 2 um2 for offset under 10 mV} -90 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 2600 0 0 {name=M37 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 2570 0 0 {name=l195 lab=rise_x2}
C {devices/lab_pin.sym} 170 2630 0 0 {name=l196 lab=rise_tail}
C {devices/lab_pin.sym} 130 2600 0 0 {name=l197 lab=vhi}
C {devices/lab_pin.sym} 170 2600 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 2500 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 2470 0 0 {name=l199 lab=rise_o1}
C {devices/lab_pin.sym} -130 2530 0 0 {name=l200 lab=rise_x1}
C {devices/lab_pin.sym} -170 2500 0 0 {name=l201 lab=rise_o2}
C {devices/lab_pin.sym} -130 2500 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 2500 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 2470 0 0 {name=l203 lab=rise_o2}
C {devices/lab_pin.sym} 170 2530 0 0 {name=l204 lab=rise_x2}
C {devices/lab_pin.sym} 130 2500 0 0 {name=l205 lab=rise_o1}
C {devices/lab_pin.sym} 170 2500 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -150 2400 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 2370 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} -130 2430 0 0 {name=l208 lab=rise_o1}
C {devices/lab_pin.sym} -170 2400 0 0 {name=l209 lab=rise_o2}
C {devices/lab_pin.sym} -130 2400 0 0 {name=l210 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 2400 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 2370 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 170 2430 0 0 {name=l212 lab=rise_o2}
C {devices/lab_pin.sym} 130 2400 0 0 {name=l213 lab=rise_o1}
C {devices/lab_pin.sym} 170 2400 0 0 {name=l214 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=M42 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l216 lab=rise_o1}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l217 lab=ck}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l218 lab=vdd}
T {reset high} 460 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 2400 0 0 {name=M43 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 2370 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 570 2430 0 0 {name=l220 lab=rise_o2}
C {devices/lab_pin.sym} 530 2400 0 0 {name=l221 lab=ck}
C {devices/lab_pin.sym} 570 2400 0 0 {name=l222 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 2400 0 0 {name=M44 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2370 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 720 2430 0 0 {name=l224 lab=rise_x1}
C {devices/lab_pin.sym} 680 2400 0 0 {name=l225 lab=ck}
C {devices/lab_pin.sym} 720 2400 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 850 2400 0 0 {name=M45 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 2370 0 0 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 870 2430 0 0 {name=l228 lab=rise_x2}
C {devices/lab_pin.sym} 830 2400 0 0 {name=l229 lab=ck}
C {devices/lab_pin.sym} 870 2400 0 0 {name=l230 lab=vdd}
T {Inverters isolate the latch, whose load would otherwise depend on the last decision} 1100 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2840 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2810 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 2220 2870 0 0 {name=l232 lab=rise_sn}
C {devices/lab_pin.sym} 2180 2840 0 0 {name=l233 lab=rise_o1}
C {devices/lab_pin.sym} 2220 2840 0 0 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2960 0 0 {name=M47 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2930 0 0 {name=l235 lab=rise_sn}
C {devices/lab_pin.sym} 2220 2990 0 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 2180 2960 0 0 {name=l237 lab=rise_o1}
C {devices/lab_pin.sym} 2220 2960 0 0 {name=l238 lab=vss}
T {buffer o1} 2260 2920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2840 0 0 {name=M48 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2810 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 2420 2870 0 0 {name=l240 lab=rise_rn}
C {devices/lab_pin.sym} 2380 2840 0 0 {name=l241 lab=rise_o2}
C {devices/lab_pin.sym} 2420 2840 0 0 {name=l242 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2960 0 0 {name=M49 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2930 0 0 {name=l243 lab=rise_rn}
C {devices/lab_pin.sym} 2420 2990 0 0 {name=l244 lab=vss}
C {devices/lab_pin.sym} 2380 2960 0 0 {name=l245 lab=rise_o2}
C {devices/lab_pin.sym} 2420 2960 0 0 {name=l246 lab=vss}
T {buffer o2} 2460 2920 0 0 0.2 0.2 {}
T {NOR latch holds the decision through reset} 1100 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2350 0 0 {name=M50 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2320 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1120 2380 0 0 {name=l248 lab=rise_s1}
C {devices/lab_pin.sym} 1080 2350 0 0 {name=l249 lab=rise_sn}
C {devices/lab_pin.sym} 1120 2350 0 0 {name=l250 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2450 0 0 {name=M51 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2420 0 0 {name=l251 lab=rise_s1}
C {devices/lab_pin.sym} 1120 2480 0 0 {name=l252 lab=rise_qb}
C {devices/lab_pin.sym} 1080 2450 0 0 {name=l253 lab=rise_q}
C {devices/lab_pin.sym} 1120 2450 0 0 {name=l254 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2600 0 0 {name=M52 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2570 0 0 {name=l255 lab=rise_qb}
C {devices/lab_pin.sym} 1120 2630 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 1080 2600 0 0 {name=l257 lab=rise_sn}
C {devices/lab_pin.sym} 1120 2600 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 2600 0 0 {name=M53 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 2570 0 0 {name=l259 lab=rise_qb}
C {devices/lab_pin.sym} 1270 2630 0 0 {name=l260 lab=vss}
C {devices/lab_pin.sym} 1230 2600 0 0 {name=l261 lab=rise_q}
C {devices/lab_pin.sym} 1270 2600 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 2350 0 0 {name=M54 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 2320 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1470 2380 0 0 {name=l264 lab=rise_s2}
C {devices/lab_pin.sym} 1430 2350 0 0 {name=l265 lab=rise_rn}
C {devices/lab_pin.sym} 1470 2350 0 0 {name=l266 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1450 2450 0 0 {name=M55 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 2420 0 0 {name=l267 lab=rise_s2}
C {devices/lab_pin.sym} 1470 2480 0 0 {name=l268 lab=rise_q}
C {devices/lab_pin.sym} 1430 2450 0 0 {name=l269 lab=rise_qb}
C {devices/lab_pin.sym} 1470 2450 0 0 {name=l270 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 2600 0 0 {name=M56 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 2570 0 0 {name=l271 lab=rise_q}
C {devices/lab_pin.sym} 1470 2630 0 0 {name=l272 lab=vss}
C {devices/lab_pin.sym} 1430 2600 0 0 {name=l273 lab=rise_rn}
C {devices/lab_pin.sym} 1470 2600 0 0 {name=l274 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2600 0 0 {name=M57 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2570 0 0 {name=l275 lab=rise_q}
C {devices/lab_pin.sym} 1620 2630 0 0 {name=l276 lab=vss}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l277 lab=rise_qb}
C {devices/lab_pin.sym} 1620 2600 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2440 0 0 {name=M58 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2410 0 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 1820 2470 0 0 {name=l280 lab=up_rise}
C {devices/lab_pin.sym} 1780 2440 0 0 {name=l281 lab=rise_qb}
C {devices/lab_pin.sym} 1820 2440 0 0 {name=l282 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2560 0 0 {name=M59 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2530 0 0 {name=l283 lab=up_rise}
C {devices/lab_pin.sym} 1820 2590 0 0 {name=l284 lab=vss}
C {devices/lab_pin.sym} 1780 2560 0 0 {name=l285 lab=rise_qb}
C {devices/lab_pin.sym} 1820 2560 0 0 {name=l286 lab=vss}
T {output buffer} 1860 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2440 0 0 {name=M60 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2410 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 2020 2470 0 0 {name=l288 lab=rise_nc}
C {devices/lab_pin.sym} 1980 2440 0 0 {name=l289 lab=rise_q}
C {devices/lab_pin.sym} 2020 2440 0 0 {name=l290 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2560 0 0 {name=M61 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2530 0 0 {name=l291 lab=rise_nc}
C {devices/lab_pin.sym} 2020 2590 0 0 {name=l292 lab=vss}
C {devices/lab_pin.sym} 1980 2560 0 0 {name=l293 lab=rise_q}
C {devices/lab_pin.sym} 2020 2560 0 0 {name=l294 lab=vss}
T {dummy, balances the latch} 2060 2520 0 0 0.2 0.2 {}
T {Comparator fall: up_fall high when v1 is above vhi at the rising edge of ckb} 0 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=M62 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l295 lab=fall_tail}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l296 lab=vss}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l297 lab=ckb}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l298 lab=vss}
T {clocked tail} 60 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -150 3200 0 0 {name=M63 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 3170 0 0 {name=l299 lab=fall_x1}
C {devices/lab_pin.sym} -130 3230 0 0 {name=l300 lab=fall_tail}
C {devices/lab_pin.sym} -170 3200 0 0 {name=l301 lab=v1}
C {devices/lab_pin.sym} -130 3200 0 0 {name=l302 lab=vss}
T {WL 2 um2 for offset under 10 mV} -90 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 3200 0 0 {name=M64 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 3170 0 0 {name=l303 lab=fall_x2}
C {devices/lab_pin.sym} 170 3230 0 0 {name=l304 lab=fall_tail}
C {devices/lab_pin.sym} 130 3200 0 0 {name=l305 lab=vhi}
C {devices/lab_pin.sym} 170 3200 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 3100 0 0 {name=M65 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 3070 0 0 {name=l307 lab=fall_o1}
C {devices/lab_pin.sym} -130 3130 0 0 {name=l308 lab=fall_x1}
C {devices/lab_pin.sym} -170 3100 0 0 {name=l309 lab=fall_o2}
C {devices/lab_pin.sym} -130 3100 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 3100 0 0 {name=M66 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 3070 0 0 {name=l311 lab=fall_o2}
C {devices/lab_pin.sym} 170 3130 0 0 {name=l312 lab=fall_x2}
C {devices/lab_pin.sym} 130 3100 0 0 {name=l313 lab=fall_o1}
C {devices/lab_pin.sym} 170 3100 0 0 {name=l314 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -150 3000 0 0 {name=M67 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -130 2970 0 0 {name=l315 lab=vdd}
C {devices/lab_pin.sym} -130 3030 0 0 {name=l316 lab=fall_o1}
C {devices/lab_pin.sym} -170 3000 0 0 {name=l317 lab=fall_o2}
C {devices/lab_pin.sym} -130 3000 0 0 {name=l318 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 3000 0 0 {name=M68 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 2970 0 0 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 170 3030 0 0 {name=l320 lab=fall_o2}
C {devices/lab_pin.sym} 130 3000 0 0 {name=l321 lab=fall_o1}
C {devices/lab_pin.sym} 170 3000 0 0 {name=l322 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=M69 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l323 lab=vdd}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l324 lab=fall_o1}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l325 lab=ckb}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l326 lab=vdd}
T {reset high} 460 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 3000 0 0 {name=M70 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 2970 0 0 {name=l327 lab=vdd}
C {devices/lab_pin.sym} 570 3030 0 0 {name=l328 lab=fall_o2}
C {devices/lab_pin.sym} 530 3000 0 0 {name=l329 lab=ckb}
C {devices/lab_pin.sym} 570 3000 0 0 {name=l330 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 3000 0 0 {name=M71 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2970 0 0 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 720 3030 0 0 {name=l332 lab=fall_x1}
C {devices/lab_pin.sym} 680 3000 0 0 {name=l333 lab=ckb}
C {devices/lab_pin.sym} 720 3000 0 0 {name=l334 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 850 3000 0 0 {name=M72 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 2970 0 0 {name=l335 lab=vdd}
C {devices/lab_pin.sym} 870 3030 0 0 {name=l336 lab=fall_x2}
C {devices/lab_pin.sym} 830 3000 0 0 {name=l337 lab=ckb}
C {devices/lab_pin.sym} 870 3000 0 0 {name=l338 lab=vdd}
T {Inverters isolate the latch, whose load would otherwise depend on the last decision} 1100 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 3440 0 0 {name=M73 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3410 0 0 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 2220 3470 0 0 {name=l340 lab=fall_sn}
C {devices/lab_pin.sym} 2180 3440 0 0 {name=l341 lab=fall_o1}
C {devices/lab_pin.sym} 2220 3440 0 0 {name=l342 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3560 0 0 {name=M74 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3530 0 0 {name=l343 lab=fall_sn}
C {devices/lab_pin.sym} 2220 3590 0 0 {name=l344 lab=vss}
C {devices/lab_pin.sym} 2180 3560 0 0 {name=l345 lab=fall_o1}
C {devices/lab_pin.sym} 2220 3560 0 0 {name=l346 lab=vss}
T {buffer o1} 2260 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3440 0 0 {name=M75 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 3410 0 0 {name=l347 lab=vdd}
C {devices/lab_pin.sym} 2420 3470 0 0 {name=l348 lab=fall_rn}
C {devices/lab_pin.sym} 2380 3440 0 0 {name=l349 lab=fall_o2}
C {devices/lab_pin.sym} 2420 3440 0 0 {name=l350 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 3560 0 0 {name=M76 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 3530 0 0 {name=l351 lab=fall_rn}
C {devices/lab_pin.sym} 2420 3590 0 0 {name=l352 lab=vss}
C {devices/lab_pin.sym} 2380 3560 0 0 {name=l353 lab=fall_o2}
C {devices/lab_pin.sym} 2420 3560 0 0 {name=l354 lab=vss}
T {buffer o2} 2460 3520 0 0 0.2 0.2 {}
T {NOR latch holds the decision through reset} 1100 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2950 0 0 {name=M77 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2920 0 0 {name=l355 lab=vdd}
C {devices/lab_pin.sym} 1120 2980 0 0 {name=l356 lab=fall_s1}
C {devices/lab_pin.sym} 1080 2950 0 0 {name=l357 lab=fall_sn}
C {devices/lab_pin.sym} 1120 2950 0 0 {name=l358 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 3050 0 0 {name=M78 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3020 0 0 {name=l359 lab=fall_s1}
C {devices/lab_pin.sym} 1120 3080 0 0 {name=l360 lab=fall_qb}
C {devices/lab_pin.sym} 1080 3050 0 0 {name=l361 lab=fall_q}
C {devices/lab_pin.sym} 1120 3050 0 0 {name=l362 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 3200 0 0 {name=M79 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3170 0 0 {name=l363 lab=fall_qb}
C {devices/lab_pin.sym} 1120 3230 0 0 {name=l364 lab=vss}
C {devices/lab_pin.sym} 1080 3200 0 0 {name=l365 lab=fall_sn}
C {devices/lab_pin.sym} 1120 3200 0 0 {name=l366 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 3200 0 0 {name=M80 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 3170 0 0 {name=l367 lab=fall_qb}
C {devices/lab_pin.sym} 1270 3230 0 0 {name=l368 lab=vss}
C {devices/lab_pin.sym} 1230 3200 0 0 {name=l369 lab=fall_q}
C {devices/lab_pin.sym} 1270 3200 0 0 {name=l370 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 2950 0 0 {name=M81 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 2920 0 0 {name=l371 lab=vdd}
C {devices/lab_pin.sym} 1470 2980 0 0 {name=l372 lab=fall_s2}
C {devices/lab_pin.sym} 1430 2950 0 0 {name=l373 lab=fall_rn}
C {devices/lab_pin.sym} 1470 2950 0 0 {name=l374 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1450 3050 0 0 {name=M82 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 3020 0 0 {name=l375 lab=fall_s2}
C {devices/lab_pin.sym} 1470 3080 0 0 {name=l376 lab=fall_q}
C {devices/lab_pin.sym} 1430 3050 0 0 {name=l377 lab=fall_qb}
C {devices/lab_pin.sym} 1470 3050 0 0 {name=l378 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 3200 0 0 {name=M83 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 3170 0 0 {name=l379 lab=fall_q}
C {devices/lab_pin.sym} 1470 3230 0 0 {name=l380 lab=vss}
C {devices/lab_pin.sym} 1430 3200 0 0 {name=l381 lab=fall_rn}
C {devices/lab_pin.sym} 1470 3200 0 0 {name=l382 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3200 0 0 {name=M84 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3170 0 0 {name=l383 lab=fall_q}
C {devices/lab_pin.sym} 1620 3230 0 0 {name=l384 lab=vss}
C {devices/lab_pin.sym} 1580 3200 0 0 {name=l385 lab=fall_qb}
C {devices/lab_pin.sym} 1620 3200 0 0 {name=l386 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3040 0 0 {name=M85 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3010 0 0 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 1820 3070 0 0 {name=l388 lab=up_fall}
C {devices/lab_pin.sym} 1780 3040 0 0 {name=l389 lab=fall_qb}
C {devices/lab_pin.sym} 1820 3040 0 0 {name=l390 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3160 0 0 {name=M86 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3130 0 0 {name=l391 lab=up_fall}
C {devices/lab_pin.sym} 1820 3190 0 0 {name=l392 lab=vss}
C {devices/lab_pin.sym} 1780 3160 0 0 {name=l393 lab=fall_qb}
C {devices/lab_pin.sym} 1820 3160 0 0 {name=l394 lab=vss}
T {output buffer} 1860 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3040 0 0 {name=M87 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3010 0 0 {name=l395 lab=vdd}
C {devices/lab_pin.sym} 2020 3070 0 0 {name=l396 lab=fall_nc}
C {devices/lab_pin.sym} 1980 3040 0 0 {name=l397 lab=fall_q}
C {devices/lab_pin.sym} 2020 3040 0 0 {name=l398 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3160 0 0 {name=M88 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3130 0 0 {name=l399 lab=fall_nc}
C {devices/lab_pin.sym} 2020 3190 0 0 {name=l400 lab=vss}
C {devices/lab_pin.sym} 1980 3160 0 0 {name=l401 lab=fall_q}
C {devices/lab_pin.sym} 2020 3160 0 0 {name=l402 lab=vss}
T {dummy, balances the latch} 2060 3120 0 0 0.2 0.2 {}
