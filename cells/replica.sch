v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica RC sensor, two replicas and two clocked comparators} -400 -800 0 0 0.5 0.5 {}
T {The word clock drives the two replicas in antiphase. Each comparator samples one replica at the end of its half period against vhi.} -400 -730 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=wclk}
C {devices/ipin.sym} -400 1200 0 0 {name=p2 lab=cap4}
C {devices/ipin.sym} -400 1240 0 0 {name=p3 lab=cap3}
C {devices/ipin.sym} -400 1280 0 0 {name=p4 lab=cap2}
C {devices/ipin.sym} -400 1320 0 0 {name=p5 lab=cap1}
C {devices/ipin.sym} -400 1360 0 0 {name=p6 lab=cap0}
C {devices/ipin.sym} -400 1000 0 0 {name=p7 lab=half}
C {devices/opin.sym} 2200 600 0 0 {name=p8 lab=up_rise}
C {devices/opin.sym} 2200 300 0 0 {name=p9 lab=up_fall}
C {devices/iopin.sym} -400 -600 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 -560 0 1 {name=p11 lab=vss}
N -400 1200 -340 1200 {lab=cap4}
N -400 1240 -340 1240 {lab=cap3}
N -400 1280 -340 1280 {lab=cap2}
N -400 1320 -340 1320 {lab=cap1}
N -400 1360 -340 1360 {lab=cap0}
C {devices/lab_wire.sym} -360 1200 0 0 {name=l1 lab=cap4}
C {devices/lab_wire.sym} -360 1240 0 0 {name=l2 lab=cap3}
C {devices/lab_wire.sym} -360 1280 0 0 {name=l3 lab=cap2}
C {devices/lab_wire.sym} -360 1320 0 0 {name=l4 lab=cap1}
C {devices/lab_wire.sym} -360 1360 0 0 {name=l5 lab=cap0}
T {Timing. ck and ckb clock the comparators, and the replica drive branches from c1 beside them.} -400 -480 0 0 0.2 0.2 {}
C {cells/replica/replica_inv.sym} -200 0 0 0 {name=x1 wn=2 wp=4}
C {devices/lab_pin.sym} -220 -60 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l7 lab=vss}
T {input stage sees the 50 ohm word clock} -260 60 0 0 0.2 0.2 {}
N -400 0 -260 0 {lab=wclk}
N -140 0 -80 0 {lab=c1}
N -80 0 -80 -200 {lab=c1}
N -80 -200 0 -200 {lab=c1}
N -80 0 -80 200 {lab=c1}
N -80 200 0 200 {lab=c1}
C {cells/replica/replica_inv.sym} 60 -200 0 0 {name=x2 wn=3 wp=6}
C {devices/lab_pin.sym} 40 -260 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 80 -260 0 1 {name=l9 lab=vss}
T {rise comparator clock} 10 -140 0 0 0.2 0.2 {}
C {cells/replica/replica_inv.sym} 260 -200 0 0 {name=x3 wn=3 wp=6}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l11 lab=vss}
T {fall comparator clock} 210 -140 0 0 0.2 0.2 {}
C {cells/replica/replica_inv.sym} 460 -200 0 0 {name=x4 wn=3 wp=6}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 480 -260 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l14 lab=ckb_nc}
T {dummy, ck and ckb see equal load} 410 -140 0 0 0.2 0.2 {}
N 120 -200 160 -200 {lab=ck}
N 160 -200 200 -200 {lab=ck}
N 160 -200 160 -400 {lab=ck}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l15 lab=ck}
N 320 -200 360 -200 {lab=ckb}
N 360 -200 400 -200 {lab=ckb}
N 360 -200 360 -360 {lab=ckb}
C {devices/lab_pin.sym} 360 -360 0 0 {name=l16 lab=ckb}
C {cells/replica/replica_inv.sym} 60 200 0 0 {name=x5 wn=4 wp=8}
C {devices/lab_pin.sym} 40 140 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 80 140 0 1 {name=l18 lab=vss}
T {drive lags ck by about twice the comparator aperture} 0 260 0 0 0.2 0.2 {}
C {cells/replica/replica_inv.sym} 260 200 0 0 {name=x6 wn=8 wp=16}
C {devices/lab_pin.sym} 240 140 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 280 140 0 1 {name=l20 lab=vss}
T {second phase from the one node n0} 210 300 0 0 0.2 0.2 {}
C {cells/replica/replica_inv.sym} 460 200 0 0 {name=x7 wn=8 wp=16}
C {devices/lab_pin.sym} 440 140 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 480 140 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l23 lab=n0b_nc}
T {dummy, n0 and n0b see equal load} 410 260 0 0 0.2 0.2 {}
N 120 200 160 200 {lab=n0}
N 160 200 200 200 {lab=n0}
N 320 200 360 200 {lab=n0b}
N 360 200 400 200 {lab=n0b}
T {Replica drivers, matched} 560 320 0 0 0.2 0.2 {}
N 360 200 360 400 {lab=n0b}
N 360 400 600 400 {lab=n0b}
N 160 200 160 700 {lab=n0}
N 160 700 600 700 {lab=n0}
C {cells/replica/replica_inv.sym} 660 400 0 0 {name=x8 wn=5 wp=32}
C {devices/lab_pin.sym} 640 340 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 680 340 0 1 {name=l25 lab=vss}
T {p to n width centres the swing on vdd/2} 600 460 0 0 0.2 0.2 {}
C {cells/replica/replica_inv.sym} 660 700 0 0 {name=x9 wn=5 wp=32}
C {devices/lab_pin.sym} 640 640 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 680 640 0 1 {name=l27 lab=vss}
T {same as the replica 1 driver} 600 760 0 0 0.2 0.2 {}
N 720 400 880 400 {lab=d1}
N 720 700 880 700 {lab=d2}
C {cells/replica/replica_inv.sym} -200 1000 0 0 {name=x10 wn=0.5 wp=1}
C {devices/lab_pin.sym} -220 940 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} -180 940 0 1 {name=l29 lab=vss}
T {minimum size, static select} -260 1060 0 0 0.2 0.2 {}
N -400 1000 -300 1000 {lab=half}
N -300 1000 -260 1000 {lab=half}
N -140 1000 -40 1000 {lab=half_b}
C {devices/lab_wire.sym} -300 1000 0 0 {name=l30 lab=half}
C {devices/lab_wire.sym} -60 1000 0 0 {name=l31 lab=half_b}
T {Replica 1} 900 300 0 0 0.2 0.2 {}
C {cells/replica/replica_leg.sym} 1000 520 0 0 {name=x11}
C {devices/lab_pin.sym} 980 360 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 880 440 0 0 {name=l34 lab=half}
C {devices/lab_pin.sym} 880 460 0 0 {name=l35 lab=half_b}
C {devices/lab_pin.sym} 880 500 0 0 {name=l36 lab=cap4}
C {devices/lab_pin.sym} 880 520 0 0 {name=l37 lab=cap3}
C {devices/lab_pin.sym} 880 540 0 0 {name=l38 lab=cap2}
C {devices/lab_pin.sym} 880 560 0 0 {name=l39 lab=cap1}
C {devices/lab_pin.sym} 880 580 0 0 {name=l40 lab=cap0}
T {Replica 2} 900 630 0 0 0.2 0.2 {}
C {cells/replica/replica_leg.sym} 1000 820 0 0 {name=x12}
C {devices/lab_pin.sym} 980 660 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 660 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 880 740 0 0 {name=l43 lab=half}
C {devices/lab_pin.sym} 880 760 0 0 {name=l44 lab=half_b}
C {devices/lab_pin.sym} 880 800 0 0 {name=l45 lab=cap4}
C {devices/lab_pin.sym} 880 820 0 0 {name=l46 lab=cap3}
C {devices/lab_pin.sym} 880 840 0 0 {name=l47 lab=cap2}
C {devices/lab_pin.sym} 880 860 0 0 {name=l48 lab=cap1}
C {devices/lab_pin.sym} 880 880 0 0 {name=l49 lab=cap0}
T {same leg, driven in antiphase} 1040 900 0 0 0.2 0.2 {}
N 1120 520 1600 520 {lab=v1}
N 1600 520 1600 260 {lab=v1}
N 1600 260 1800 260 {lab=v1}
N 1120 820 1650 820 {lab=v2}
N 1650 820 1650 560 {lab=v2}
N 1650 560 1800 560 {lab=v2}
T {Threshold vhi = 0.75 vdd from four equal units} 1300 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 1000 0 0 {name=R1 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 970 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l51 lab=vss}
T {20 kohm unit} 1260 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 1120 0 0 {name=R2 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1120 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 1240 0 0 {name=R3 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1240 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 1360 0 0 {name=R4 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 1360 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1400 1390 0 0 {name=l55 lab=vss}
N 1400 1030 1400 1060 {lab=vhi}
N 1400 1060 1400 1090 {lab=vhi}
N 1400 1150 1400 1210 {lab=r1}
N 1400 1270 1400 1330 {lab=r2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1120 0 0 {name=C1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1150 0 0 {name=l56 lab=vss}
T {near the replica node C,} 1580 1170 0 0 0.2 0.2 {}
T {so kickback matches} 1580 1190 0 0 0.2 0.2 {}
N 1400 1060 1560 1060 {lab=vhi}
N 1560 1060 1560 1090 {lab=vhi}
N 1560 1060 1700 1060 {lab=vhi}
N 1700 1060 1700 600 {lab=vhi}
N 1700 600 1800 600 {lab=vhi}
N 1700 600 1700 300 {lab=vhi}
N 1700 300 1800 300 {lab=vhi}
T {Comparator fall, replica 1 against vhi at the rising edge of ckb} 1780 180 0 0 0.2 0.2 {}
C {cells/replica/replica_comparator.sym} 1900 300 0 0 {name=x13}
C {devices/lab_pin.sym} 1880 220 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1920 220 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1800 340 0 0 {name=l59 lab=ckb}
N 2000 300 2200 300 {lab=up_fall}
T {Comparator rise, replica 2 against vhi at the rising edge of ck} 1780 480 0 0 0.2 0.2 {}
C {cells/replica/replica_comparator.sym} 1900 600 0 0 {name=x14}
C {devices/lab_pin.sym} 1880 520 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1920 520 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1800 640 0 0 {name=l62 lab=ck}
N 2000 600 2200 600 {lab=up_rise}
C {devices/lab_wire.sym} -80 0 0 0 {name=l63 lab=c1}
C {devices/lab_wire.sym} 160 200 0 0 {name=l64 lab=n0}
C {devices/lab_wire.sym} 360 200 0 0 {name=l65 lab=n0b}
C {devices/lab_wire.sym} 880 400 0 1 {name=l66 lab=d1}
C {devices/lab_wire.sym} 880 700 0 1 {name=l67 lab=d2}
C {devices/lab_wire.sym} 1600 520 0 0 {name=l68 lab=v1}
C {devices/lab_wire.sym} 1650 820 0 0 {name=l69 lab=v2}
C {devices/lab_wire.sym} 1560 1060 0 0 {name=l70 lab=vhi}
C {devices/lab_wire.sym} 1400 1150 0 1 {name=l71 lab=r1}
C {devices/lab_wire.sym} 1400 1270 0 1 {name=l72 lab=r2}
