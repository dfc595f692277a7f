v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_rx: differential DQS receiver with hysteresis} -400 -760 0 0 0.5 0.5 {}
T {out follows dqs - dqs_n. en=0 opens the input tail and holds out low.} -400 -680 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 100 0 0 {name=p1 lab=dqs}
C {devices/ipin.sym} -400 20 0 0 {name=p2 lab=dqs_n}
C {devices/ipin.sym} -400 260 0 0 {name=p3 lab=en}
C {devices/opin.sym} 3000 1100 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 380 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -400 -400 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 1720 0 1 {name=p7 lab=vss}
N -400 -400 80 -400 {lab=vdd}
N 80 -400 120 -400 {lab=vdd}
N 120 -400 260 -400 {lab=vdd}
N 260 -400 300 -400 {lab=vdd}
N 300 -400 480 -400 {lab=vdd}
N 480 -400 520 -400 {lab=vdd}
N 520 -400 660 -400 {lab=vdd}
N 660 -400 700 -400 {lab=vdd}
N 700 -400 980 -400 {lab=vdd}
N 980 -400 1020 -400 {lab=vdd}
N 1020 -400 1220 -400 {lab=vdd}
N 1220 -400 1260 -400 {lab=vdd}
N 1260 -400 1520 -400 {lab=vdd}
N 1520 -400 1560 -400 {lab=vdd}
N 1560 -400 1780 -400 {lab=vdd}
N 1780 -400 1820 -400 {lab=vdd}
N 1820 -400 2320 -400 {lab=vdd}
N 2320 -400 2360 -400 {lab=vdd}
N 2360 -400 2520 -400 {lab=vdd}
N 2520 -400 2560 -400 {lab=vdd}
C {devices/lab_pin.sym} 420 520 0 0 {name=l1 lab=vss}
N 420 520 460 520 {lab=vss}
N 460 520 500 520 {lab=vss}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l2 lab=vss}
N 1080 520 1120 520 {lab=vss}
N 1120 520 1160 520 {lab=vss}
N 1160 520 1520 520 {lab=vss}
N 1520 520 1560 520 {lab=vss}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l3 lab=vss}
N 1740 520 1780 520 {lab=vss}
N 1780 520 1820 520 {lab=vss}
C {devices/lab_pin.sym} 2280 520 0 0 {name=l4 lab=vss}
N 2280 520 2320 520 {lab=vss}
N 2320 520 2360 520 {lab=vss}
C {devices/lab_pin.sym} 960 800 0 0 {name=l5 lab=vdd}
N 960 800 980 800 {lab=vdd}
N 980 800 1020 800 {lab=vdd}
N 1020 800 1220 800 {lab=vdd}
N 1220 800 1260 800 {lab=vdd}
N 1260 800 1520 800 {lab=vdd}
N 1520 800 1560 800 {lab=vdd}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l6 lab=vdd}
N 1780 800 1820 800 {lab=vdd}
N 1820 800 1860 800 {lab=vdd}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l7 lab=vdd}
N 2280 800 2320 800 {lab=vdd}
N 2320 800 2360 800 {lab=vdd}
N 2360 800 2520 800 {lab=vdd}
N 2520 800 2560 800 {lab=vdd}
N 2560 800 2820 800 {lab=vdd}
N 2820 800 2860 800 {lab=vdd}
N -400 1720 1120 1720 {lab=vss}
N 1120 1720 1160 1720 {lab=vss}
N 1160 1720 1520 1720 {lab=vss}
N 1520 1720 1560 1720 {lab=vss}
N 1560 1720 1820 1720 {lab=vss}
N 1820 1720 1860 1720 {lab=vss}
N 1860 1720 2320 1720 {lab=vss}
N 2320 1720 2360 1720 {lab=vss}
N 2360 1720 2820 1720 {lab=vss}
N 2820 1720 2860 1720 {lab=vss}
T {input stage with cross-coupled loads} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 380 0 0 {name=Mtail W=4 L=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
N -400 380 420 380 {lab=nbias}
N 460 350 460 320 {lab=tail_m}
N 460 320 460 290 {lab=tail_m}
C {devices/lab_wire.sym} 460 320 0 1 {name=l8 lab=tail_m}
N 460 410 460 520 {lab=vss}
N 460 380 500 380 {lab=vss}
N 500 380 500 520 {lab=vss}
T {20 x 20 uA mirror of nbias} 560 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 260 0 0 {name=Men W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -400 260 420 260 {lab=en}
N 460 260 500 260 {lab=vss}
N 500 260 500 380 {lab=vss}
N 460 180 460 230 {lab=tail}
T {tail off in link-down} 560 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 100 0 0 {name=M1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 1 {name=l9 lab=vss}
N -400 100 40 100 {lab=dqs}
N 80 130 80 180 {lab=tail}
N 80 180 340 180 {lab=tail}
N 340 180 460 180 {lab=tail}
C {devices/lab_wire.sym} 340 180 0 0 {name=l10 lab=tail}
T {gm at 200 uA a side, 400 uA tail} 100 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 100 0 1 {name=l11 lab=vss}
N -400 20 600 20 {lab=dqs_n}
N 600 20 600 100 {lab=dqs_n}
N 600 100 660 100 {lab=dqs_n}
N 700 130 700 180 {lab=tail}
N 460 180 700 180 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 60 -300 0 0 {name=Md1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 80 -400 80 -330 {lab=vdd}
N 80 -300 120 -300 {lab=vdd}
N 120 -300 120 -400 {lab=vdd}
N 40 -300 0 -300 {lab=o1n}
N 0 -300 0 -200 {lab=o1n}
N 0 -200 80 -200 {lab=o1n}
T {diode load} -140 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 1 {name=Md2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 700 -400 700 -330 {lab=vdd}
N 700 -300 660 -300 {lab=vdd}
N 660 -300 660 -400 {lab=vdd}
N 740 -300 780 -300 {lab=o1p}
N 780 -300 780 -200 {lab=o1p}
N 780 -200 700 -200 {lab=o1p}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 1 {name=Mc1 W=4.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 300 -400 300 -330 {lab=vdd}
N 300 -300 260 -300 {lab=vdd}
N 260 -300 260 -400 {lab=vdd}
T {cross load, wc over wd sets hysteresis} 260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -300 0 0 {name=Mc2 W=4.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 480 -400 480 -330 {lab=vdd}
N 480 -300 520 -300 {lab=vdd}
N 520 -300 520 -400 {lab=vdd}
N 80 -270 80 -220 {lab=o1n}
N 300 -270 300 -220 {lab=o1n}
N 80 -220 300 -220 {lab=o1n}
N 80 -220 80 -200 {lab=o1n}
N 80 -200 80 -140 {lab=o1n}
N 80 -140 80 70 {lab=o1n}
N 480 -270 480 -220 {lab=o1p}
N 700 -270 700 -220 {lab=o1p}
N 480 -220 700 -220 {lab=o1p}
N 700 -220 700 -200 {lab=o1p}
N 700 -200 700 -160 {lab=o1p}
N 700 -160 700 -60 {lab=o1p}
N 700 -60 700 70 {lab=o1p}
N 340 -300 360 -300 {lab=o1p}
N 360 -300 360 -160 {lab=o1p}
N 360 -160 700 -160 {lab=o1p}
N 440 -300 420 -300 {lab=o1n}
N 420 -300 420 -140 {lab=o1n}
N 420 -140 80 -140 {lab=o1n}
N 420 -140 600 -140 {lab=o1n}
N 600 -140 900 -140 {lab=o1n}
C {devices/lab_wire.sym} 600 -140 0 0 {name=l12 lab=o1n}
N 700 -60 800 -60 {lab=o1p}
N 800 -60 940 -60 {lab=o1p}
C {devices/lab_wire.sym} 800 -60 0 0 {name=l13 lab=o1p}
N 900 -140 1140 -140 {lab=o1n}
N 900 -140 900 1300 {lab=o1n}
N 940 -60 940 100 {lab=o1p}
N 940 100 940 1060 {lab=o1p}
T {second stage A} 960 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 380 0 0 {name=MAt W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l14 lab=nbias}
N 1120 410 1120 520 {lab=vss}
N 1120 380 1160 380 {lab=vss}
N 1160 380 1160 520 {lab=vss}
N 1120 180 1120 260 {lab=t2A}
N 1120 260 1120 350 {lab=t2A}
C {devices/lab_wire.sym} 1120 260 0 1 {name=l15 lab=t2A}
T {10 x 20 uA} 1200 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MA1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l16 lab=vss}
N 940 100 980 100 {lab=o1p}
N 1020 130 1020 180 {lab=t2A}
N 1020 180 1120 180 {lab=t2A}
T {pair} 1240 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MA2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l17 lab=vss}
N 1140 -140 1140 100 {lab=o1n}
N 1140 100 1180 100 {lab=o1n}
N 1220 130 1220 180 {lab=t2A}
N 1120 180 1220 180 {lab=t2A}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 1 {name=MA3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 -400 1020 -330 {lab=vdd}
N 1020 -300 980 -300 {lab=vdd}
N 980 -300 980 -400 {lab=vdd}
N 1020 -270 1020 -220 {lab=mA}
N 1020 -220 1020 -100 {lab=mA}
N 1020 -100 1020 70 {lab=mA}
C {devices/lab_wire.sym} 1020 -100 0 1 {name=l18 lab=mA}
N 1060 -300 1120 -300 {lab=mA}
N 1120 -300 1180 -300 {lab=mA}
N 1120 -300 1120 -220 {lab=mA}
N 1120 -220 1020 -220 {lab=mA}
T {mirror load} 1280 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MA4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1220 -400 1220 -330 {lab=vdd}
N 1220 -300 1260 -300 {lab=vdd}
N 1260 -300 1260 -400 {lab=vdd}
N 1220 -270 1220 -100 {lab=s2}
N 1220 -100 1220 70 {lab=s2}
N 1220 -100 1340 -100 {lab=s2}
N 1340 -100 1440 -100 {lab=s2}
C {devices/lab_wire.sym} 1340 -100 0 0 {name=l19 lab=s2}
T {second stage B} 960 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1580 0 0 {name=MBt W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1580 0 0 {name=l20 lab=nbias}
N 1120 1610 1120 1720 {lab=vss}
N 1120 1580 1160 1580 {lab=vss}
N 1160 1580 1160 1720 {lab=vss}
N 1120 1380 1120 1460 {lab=t2B}
N 1120 1460 1120 1550 {lab=t2B}
C {devices/lab_wire.sym} 1120 1460 0 1 {name=l21 lab=t2B}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1300 0 0 {name=MB1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1300 0 1 {name=l22 lab=vss}
N 900 1300 980 1300 {lab=o1n}
N 1020 1330 1020 1380 {lab=t2B}
N 1020 1380 1120 1380 {lab=t2B}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MB2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l23 lab=vss}
N 940 1060 1140 1060 {lab=o1p}
N 1140 1060 1140 1300 {lab=o1p}
N 1140 1300 1180 1300 {lab=o1p}
N 1220 1330 1220 1380 {lab=t2B}
N 1120 1380 1220 1380 {lab=t2B}
C {sky130_fd_pr/pfet_01v8.sym} 1040 900 0 1 {name=MB3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 800 1020 870 {lab=vdd}
N 1020 900 980 900 {lab=vdd}
N 980 900 980 800 {lab=vdd}
N 1020 930 1020 980 {lab=mB}
N 1020 980 1020 1160 {lab=mB}
N 1020 1160 1020 1270 {lab=mB}
C {devices/lab_wire.sym} 1020 1160 0 1 {name=l24 lab=mB}
N 1060 900 1120 900 {lab=mB}
N 1120 900 1180 900 {lab=mB}
N 1120 900 1120 980 {lab=mB}
N 1120 980 1020 980 {lab=mB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MB4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1220 800 1220 870 {lab=vdd}
N 1220 900 1260 900 {lab=vdd}
N 1260 900 1260 800 {lab=vdd}
N 1220 930 1220 1100 {lab=s2b}
N 1220 1100 1220 1270 {lab=s2b}
N 1220 1100 1340 1100 {lab=s2b}
N 1340 1100 1440 1100 {lab=s2b}
C {devices/lab_wire.sym} 1340 1100 0 0 {name=l25 lab=s2b}
T {CMOS restore and enable gate} 1440 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=Miap W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1520 -400 1520 -330 {lab=vdd}
N 1520 -300 1560 -300 {lab=vdd}
N 1560 -300 1560 -400 {lab=vdd}
N 1480 -300 1440 -300 {lab=s2}
N 1440 -300 1440 -100 {lab=s2}
N 1440 -100 1440 380 {lab=s2}
N 1440 380 1480 380 {lab=s2}
N 1520 -270 1520 -100 {lab=x}
N 1520 -100 1520 350 {lab=x}
T {first CMOS stage} 1590 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 380 0 0 {name=Mian W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 410 1520 520 {lab=vss}
N 1520 380 1560 380 {lab=vss}
N 1560 380 1560 520 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=Mibp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1520 800 1520 870 {lab=vdd}
N 1520 900 1560 900 {lab=vdd}
N 1560 900 1560 800 {lab=vdd}
N 1480 900 1440 900 {lab=s2b}
N 1440 900 1440 1100 {lab=s2b}
N 1440 1100 1440 1580 {lab=s2b}
N 1440 1580 1480 1580 {lab=s2b}
N 1520 930 1520 1180 {lab=xb}
N 1520 1180 1520 1550 {lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1580 0 0 {name=Mibn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1520 1610 1520 1720 {lab=vss}
N 1520 1580 1560 1580 {lab=vss}
N 1560 1580 1560 1720 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=Mkap W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1820 800 1820 870 {lab=vdd}
N 1820 900 1860 900 {lab=vdd}
N 1860 900 1860 800 {lab=vdd}
N 1780 900 1740 900 {lab=x}
N 1740 900 1740 1000 {lab=x}
N 1740 1000 1740 1580 {lab=x}
N 1740 1580 1780 1580 {lab=x}
N 1820 930 1820 1100 {lab=xb}
N 1820 1100 1820 1180 {lab=xb}
N 1820 1180 1820 1550 {lab=xb}
N 1520 1180 1820 1180 {lab=xb}
T {weak cross pair averages the phases} 1680 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1580 0 0 {name=Mkan W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 1610 1820 1720 {lab=vss}
N 1820 1580 1860 1580 {lab=vss}
N 1860 1580 1860 1720 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -300 0 1 {name=Mkbp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1820 -400 1820 -330 {lab=vdd}
N 1820 -300 1780 -300 {lab=vdd}
N 1780 -300 1780 -400 {lab=vdd}
N 1860 -300 1900 -300 {lab=xb}
N 1900 -300 1900 0 {lab=xb}
N 1900 0 1900 380 {lab=xb}
N 1900 380 1860 380 {lab=xb}
N 1820 -270 1820 -160 {lab=x}
N 1820 -160 1820 -100 {lab=x}
N 1820 -100 1820 350 {lab=x}
N 1520 -100 1580 -100 {lab=x}
N 1580 -100 1640 -100 {lab=x}
N 1640 -100 1820 -100 {lab=x}
C {devices/lab_wire.sym} 1580 -100 0 0 {name=l26 lab=x}
N 1640 -100 1640 1000 {lab=x}
N 1640 1000 1740 1000 {lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 1840 380 0 1 {name=Mkbn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 410 1820 520 {lab=vss}
N 1820 380 1780 380 {lab=vss}
N 1780 380 1780 520 {lab=vss}
N 1820 1100 1960 1100 {lab=xb}
N 1960 1100 1960 0 {lab=xb}
N 1960 0 1900 0 {lab=xb}
N 1960 1100 2100 1100 {lab=xb}
N 2100 1100 2240 1100 {lab=xb}
C {devices/lab_wire.sym} 2100 1100 0 0 {name=l27 lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 2300 900 0 0 {name=Xgpa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2320 800 2320 870 {lab=vdd}
N 2320 900 2360 900 {lab=vdd}
N 2360 900 2360 800 {lab=vdd}
N 2280 900 2240 900 {lab=xb}
N 2240 900 2240 1100 {lab=xb}
N 2240 1100 2240 1400 {lab=xb}
N 2240 1400 2280 1400 {lab=xb}
N 2320 930 2320 980 {lab=s3}
N 2320 980 2520 980 {lab=s3}
N 2320 980 2320 1100 {lab=s3}
N 2320 1100 2320 1370 {lab=s3}
N 2320 1100 2500 1100 {lab=s3}
N 2500 1100 2740 1100 {lab=s3}
C {devices/lab_wire.sym} 2500 1100 0 0 {name=l28 lab=s3}
T {holds out low in link-down} 2360 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 900 0 0 {name=Xgpb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l29 lab=en}
N 2520 800 2520 870 {lab=vdd}
N 2520 900 2560 900 {lab=vdd}
N 2560 900 2560 800 {lab=vdd}
N 2520 930 2520 980 {lab=s3}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1400 0 0 {name=Xgna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2320 1430 2320 1450 {lab=Xg_x}
N 2320 1450 2320 1470 {lab=Xg_x}
C {devices/lab_wire.sym} 2320 1450 0 1 {name=l30 lab=Xg_x}
N 2320 1400 2360 1400 {lab=vss}
N 2360 1400 2360 1500 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1500 0 0 {name=Xgnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1500 0 0 {name=l31 lab=en}
N 2320 1530 2320 1720 {lab=vss}
N 2320 1500 2360 1500 {lab=vss}
N 2360 1500 2360 1720 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=Xdpa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2320 -400 2320 -330 {lab=vdd}
N 2320 -300 2360 -300 {lab=vdd}
N 2360 -300 2360 -400 {lab=vdd}
N 2280 -300 2240 -300 {lab=x}
N 2240 -300 2240 -160 {lab=x}
N 2240 -160 2240 200 {lab=x}
N 2240 200 2280 200 {lab=x}
N 1820 -160 2240 -160 {lab=x}
N 2320 -270 2320 -220 {lab=s3d}
N 2320 -220 2520 -220 {lab=s3d}
N 2320 -220 2320 0 {lab=s3d}
N 2320 0 2320 170 {lab=s3d}
C {devices/lab_wire.sym} 2320 0 0 1 {name=l32 lab=s3d}
T {dummy, equal load on x} 2380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=Xdpb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l33 lab=en}
N 2520 -400 2520 -330 {lab=vdd}
N 2520 -300 2560 -300 {lab=vdd}
N 2560 -300 2560 -400 {lab=vdd}
N 2520 -270 2520 -220 {lab=s3d}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=Xdna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2320 230 2320 250 {lab=Xd_x}
N 2320 250 2320 270 {lab=Xd_x}
C {devices/lab_wire.sym} 2320 250 0 1 {name=l34 lab=Xd_x}
N 2320 200 2360 200 {lab=vss}
N 2360 200 2360 300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=Xdnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l35 lab=en}
N 2320 330 2320 520 {lab=vss}
N 2320 300 2360 300 {lab=vss}
N 2360 300 2360 520 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=Mop W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2820 800 2820 870 {lab=vdd}
N 2820 900 2860 900 {lab=vdd}
N 2860 900 2860 800 {lab=vdd}
N 2780 900 2740 900 {lab=s3}
N 2740 900 2740 1100 {lab=s3}
N 2740 1100 2740 1580 {lab=s3}
N 2740 1580 2780 1580 {lab=s3}
N 2820 930 2820 1100 {lab=out}
N 2820 1100 2820 1550 {lab=out}
N 2820 1100 3000 1100 {lab=out}
T {P trimmed for duty into the delay line} 2920 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1580 0 0 {name=Mon W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2820 1610 2820 1720 {lab=vss}
N 2820 1580 2860 1580 {lab=vss}
N 2860 1580 2860 1720 {lab=vss}
