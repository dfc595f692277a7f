v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POD write driver, d=1 pulls the pad up, oe=0 leaves both legs off} -400 -1000 0 0 0.5 0.5 {}
T {the pull-up gate turns off fast and on late, and a delay pair holds the pull-down path between, so the legs do not conduct together} -400 -920 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 400 0 0 {name=p2 lab=oe}
C {devices/iopin.sym} 2880 0 0 0 {name=p3 lab=pad}
C {devices/iopin.sym} -400 -600 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -720 0 1 {name=p5 lab=vddq}
C {devices/iopin.sym} -400 620 0 1 {name=p6 lab=vss}
N -400 -720 2620 -720 {lab=vddq}
N 2620 -720 2660 -720 {lab=vddq}
N -400 -600 220 -600 {lab=vdd}
N 220 -600 260 -600 {lab=vdd}
N 260 -600 420 -600 {lab=vdd}
N 420 -600 460 -600 {lab=vdd}
N 460 -600 1020 -600 {lab=vdd}
N 1020 -600 1060 -600 {lab=vdd}
N 1060 -600 1420 -600 {lab=vdd}
N 1420 -600 1460 -600 {lab=vdd}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l1 lab=vss}
N 380 -120 420 -120 {lab=vss}
N 420 -120 460 -120 {lab=vss}
N 460 -120 1020 -120 {lab=vss}
N 1020 -120 1060 -120 {lab=vss}
N 1060 -120 1420 -120 {lab=vss}
N 1420 -120 1460 -120 {lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l2 lab=vdd}
N 20 120 60 120 {lab=vdd}
C {devices/lab_pin.sym} 280 120 0 0 {name=l3 lab=vdd}
N 280 120 320 120 {lab=vdd}
N 320 120 360 120 {lab=vdd}
N 360 120 920 120 {lab=vdd}
N 920 120 960 120 {lab=vdd}
N 960 120 1320 120 {lab=vdd}
N 1320 120 1360 120 {lab=vdd}
N 1360 120 1720 120 {lab=vdd}
N 1720 120 1760 120 {lab=vdd}
N 1760 120 2120 120 {lab=vdd}
N 2120 120 2160 120 {lab=vdd}
N -400 620 20 620 {lab=vss}
N 20 620 60 620 {lab=vss}
N 60 620 320 620 {lab=vss}
N 320 620 360 620 {lab=vss}
N 360 620 520 620 {lab=vss}
N 520 620 560 620 {lab=vss}
N 560 620 920 620 {lab=vss}
N 920 620 960 620 {lab=vss}
N 960 620 1320 620 {lab=vss}
N 1320 620 1360 620 {lab=vss}
N 1360 620 1720 620 {lab=vss}
N 1720 620 1760 620 {lab=vss}
N 1760 620 2120 620 {lab=vss}
N 2120 620 2160 620 {lab=vss}
N 2160 620 2620 620 {lab=vss}
N 2620 620 2660 620 {lab=vss}
N -400 -380 140 -380 {lab=d}
N 140 -500 140 -380 {lab=d}
N 140 -380 140 -320 {lab=d}
N 140 -320 140 320 {lab=d}
N -400 400 -200 400 {lab=oe}
N -200 400 -60 400 {lab=oe}
N -200 -220 -200 400 {lab=oe}
N -200 -220 340 -220 {lab=oe}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 120 20 190 {lab=vdd}
N 20 220 60 220 {lab=vdd}
N 60 220 60 120 {lab=vdd}
N 20 530 20 620 {lab=vss}
N 20 500 60 500 {lab=vss}
N 60 500 60 620 {lab=vss}
N -20 220 -60 220 {lab=oe}
N -60 220 -60 400 {lab=oe}
N -60 400 -60 500 {lab=oe}
N -60 500 -20 500 {lab=oe}
N 20 250 20 400 {lab=oeb}
N 20 400 20 470 {lab=oeb}
N 20 400 100 400 {lab=oeb}
N 100 400 200 400 {lab=oeb}
C {devices/lab_wire.sym} 100 400 0 0 {name=l4 lab=oeb}
T {enable inverter, minimum} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -320 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -500 0 0 {name=M5 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M6 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 220 -600 220 -530 {lab=vdd}
N 220 -500 260 -500 {lab=vdd}
N 260 -500 260 -600 {lab=vdd}
N 420 -600 420 -530 {lab=vdd}
N 420 -500 460 -500 {lab=vdd}
N 460 -500 460 -600 {lab=vdd}
N 220 -470 220 -440 {lab=a}
N 220 -440 420 -440 {lab=a}
N 420 -470 420 -440 {lab=a}
N 420 -440 420 -400 {lab=a}
N 420 -400 420 -350 {lab=a}
N 420 -400 600 -400 {lab=a}
N 600 -400 940 -400 {lab=a}
C {devices/lab_wire.sym} 600 -400 0 0 {name=l5 lab=a}
N 420 -290 420 -270 {lab=n1}
N 420 -270 420 -250 {lab=n1}
C {devices/lab_wire.sym} 420 -270 0 1 {name=l6 lab=n1}
N 420 -190 420 -120 {lab=vss}
N 420 -320 460 -320 {lab=vss}
N 460 -320 460 -220 {lab=vss}
N 420 -220 460 -220 {lab=vss}
N 460 -220 460 -120 {lab=vss}
N 180 -500 140 -500 {lab=d}
N 140 -320 380 -320 {lab=d}
N 380 -500 340 -500 {lab=oe}
N 340 -500 340 -220 {lab=oe}
N 340 -220 380 -220 {lab=oe}
T {strong pull-up, fast pull-up turn-off} 520 -520 0 0 0.2 0.2 {}
T {NAND, stacked pull-down delays the pull-up turn-on} 520 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=M9 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M10 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 120 320 190 {lab=vdd}
N 320 220 360 220 {lab=vdd}
N 360 220 360 120 {lab=vdd}
N 320 320 360 320 {lab=vdd}
N 360 320 360 220 {lab=vdd}
N 320 250 320 270 {lab=p1}
N 320 270 320 290 {lab=p1}
C {devices/lab_wire.sym} 320 270 0 1 {name=l7 lab=p1}
N 320 350 320 400 {lab=b}
N 320 400 320 470 {lab=b}
N 320 400 520 400 {lab=b}
N 520 400 520 470 {lab=b}
N 520 400 640 400 {lab=b}
N 640 400 840 400 {lab=b}
C {devices/lab_wire.sym} 640 400 0 0 {name=l8 lab=b}
N 320 530 320 620 {lab=vss}
N 320 500 360 500 {lab=vss}
N 360 500 360 620 {lab=vss}
N 520 530 520 620 {lab=vss}
N 520 500 560 500 {lab=vss}
N 560 500 560 620 {lab=vss}
N 280 220 200 220 {lab=oeb}
N 200 220 200 400 {lab=oeb}
N 200 400 200 500 {lab=oeb}
N 200 500 280 500 {lab=oeb}
N 140 320 240 320 {lab=d}
N 240 320 280 320 {lab=d}
N 240 320 240 440 {lab=d}
N 240 440 440 440 {lab=d}
N 440 440 440 500 {lab=d}
N 440 500 480 500 {lab=d}
T {stacked pair, 4x the n width} 420 250 0 0 0.2 0.2 {}
T {NOR, sized with the pull-down path symmetric} 300 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=M11 W=24 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M12 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 -600 1020 -530 {lab=vdd}
N 1020 -500 1060 -500 {lab=vdd}
N 1060 -500 1060 -600 {lab=vdd}
N 1020 -210 1020 -120 {lab=vss}
N 1020 -240 1060 -240 {lab=vss}
N 1060 -240 1060 -120 {lab=vss}
N 980 -500 940 -500 {lab=a}
N 940 -500 940 -400 {lab=a}
N 940 -400 940 -240 {lab=a}
N 940 -240 980 -240 {lab=a}
N 1020 -470 1020 -400 {lab=ab}
N 1020 -400 1020 -270 {lab=ab}
N 1020 -400 1200 -400 {lab=ab}
N 1200 -400 1340 -400 {lab=ab}
C {devices/lab_wire.sym} 1200 -400 0 0 {name=l9 lab=ab}
T {skewed to the pull-up turn-off} 1120 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -240 0 0 {name=M13 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=M14 W=90 L=0.15 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
N 1420 -600 1420 -530 {lab=vdd}
N 1420 -500 1460 -500 {lab=vdd}
N 1460 -500 1460 -600 {lab=vdd}
N 1420 -210 1420 -120 {lab=vss}
N 1420 -240 1460 -240 {lab=vss}
N 1460 -240 1460 -120 {lab=vss}
N 1380 -500 1340 -500 {lab=ab}
N 1340 -500 1340 -400 {lab=ab}
N 1340 -400 1340 -240 {lab=ab}
N 1340 -240 1380 -240 {lab=ab}
N 1420 -470 1420 -400 {lab=pg}
N 1420 -400 1420 -270 {lab=pg}
N 1420 -400 1600 -400 {lab=pg}
N 1600 -400 2540 -400 {lab=pg}
C {devices/lab_wire.sym} 1600 -400 0 0 {name=l10 lab=pg}
T {slow turn-on, 60 ps pad edge} 1520 -260 0 0 0.2 0.2 {}
T {fast turn-off, the pull-up is off before ng rises} 1520 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M21 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 220 0 0 {name=M22 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 120 920 190 {lab=vdd}
N 920 220 960 220 {lab=vdd}
N 960 220 960 120 {lab=vdd}
N 920 530 920 620 {lab=vss}
N 920 500 960 500 {lab=vss}
N 960 500 960 620 {lab=vss}
N 880 220 840 220 {lab=b}
N 840 220 840 400 {lab=b}
N 840 400 840 500 {lab=b}
N 840 500 880 500 {lab=b}
N 920 250 920 400 {lab=ba}
N 920 400 920 470 {lab=ba}
N 920 400 1100 400 {lab=ba}
N 1100 400 1240 400 {lab=ba}
C {devices/lab_wire.sym} 1100 400 0 0 {name=l11 lab=ba}
T {delay pair, holds the pull-down turn-on behind the pull-up turn-off} 900 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=M23 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=M24 W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 1320 120 1320 190 {lab=vdd}
N 1320 220 1360 220 {lab=vdd}
N 1360 220 1360 120 {lab=vdd}
N 1320 530 1320 620 {lab=vss}
N 1320 500 1360 500 {lab=vss}
N 1360 500 1360 620 {lab=vss}
N 1280 220 1240 220 {lab=ba}
N 1240 220 1240 400 {lab=ba}
N 1240 400 1240 500 {lab=ba}
N 1240 500 1280 500 {lab=ba}
N 1320 250 1320 400 {lab=bc}
N 1320 400 1320 470 {lab=bc}
N 1320 400 1500 400 {lab=bc}
N 1500 400 1640 400 {lab=bc}
C {devices/lab_wire.sym} 1500 400 0 0 {name=l12 lab=bc}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=M15 W=12 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 220 0 0 {name=M16 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 1720 120 1720 190 {lab=vdd}
N 1720 220 1760 220 {lab=vdd}
N 1760 220 1760 120 {lab=vdd}
N 1720 530 1720 620 {lab=vss}
N 1720 500 1760 500 {lab=vss}
N 1760 500 1760 620 {lab=vss}
N 1680 220 1640 220 {lab=bc}
N 1640 220 1640 400 {lab=bc}
N 1640 400 1640 500 {lab=bc}
N 1640 500 1680 500 {lab=bc}
N 1720 250 1720 400 {lab=bb}
N 1720 400 1720 470 {lab=bb}
N 1720 400 1900 400 {lab=bb}
N 1900 400 2040 400 {lab=bb}
C {devices/lab_wire.sym} 1900 400 0 0 {name=l13 lab=bb}
T {fans out to the final ng stage} 1810 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M17 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=M18 W=18 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
N 2120 120 2120 190 {lab=vdd}
N 2120 220 2160 220 {lab=vdd}
N 2160 220 2160 120 {lab=vdd}
N 2120 530 2120 620 {lab=vss}
N 2120 500 2160 500 {lab=vss}
N 2160 500 2160 620 {lab=vss}
N 2080 220 2040 220 {lab=bb}
N 2040 220 2040 400 {lab=bb}
N 2040 400 2040 500 {lab=bb}
N 2040 500 2080 500 {lab=bb}
N 2120 250 2120 400 {lab=ng}
N 2120 400 2120 470 {lab=ng}
N 2120 400 2300 400 {lab=ng}
N 2300 400 2540 400 {lab=ng}
C {devices/lab_wire.sym} 2300 400 0 0 {name=l14 lab=ng}
T {turn-on, 50 to 80 ps pad edge} 2210 200 0 0 0.2 0.2 {}
T {turn-off, balanced with M18 for equal pad delays} 2210 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -500 0 0 {name=M19 W=696 L=0.15 nf=116 mult=1 model=pfet_01v8 spiceprefix=X}
N 2620 -720 2620 -530 {lab=vddq}
N 2620 -500 2660 -500 {lab=vddq}
N 2660 -500 2660 -720 {lab=vddq}
N 2540 -400 2540 -500 {lab=pg}
N 2540 -500 2580 -500 {lab=pg}
N 2620 -470 2620 -420 {lab=du}
N 2620 -420 2620 -370 {lab=du}
C {devices/lab_wire.sym} 2620 -420 0 1 {name=l15 lab=du}
T {5.6 ohm at half VDDQ, 15% of the leg} 2720 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=M20 W=256 L=0.15 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
N 2620 530 2620 620 {lab=vss}
N 2620 500 2660 500 {lab=vss}
N 2660 500 2660 620 {lab=vss}
N 2540 400 2540 500 {lab=ng}
N 2540 500 2580 500 {lab=ng}
N 2620 390 2620 430 {lab=dd}
N 2620 430 2620 470 {lab=dd}
C {devices/lab_wire.sym} 2620 430 0 1 {name=l16 lab=dd}
T {3.8 ohm at half VDDQ, 10% of the leg} 2720 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2620 -340 0 0 {name=R1 W=7.5 L=17.4 model=res_generic_po spiceprefix=X mult=4 r="'14.75*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
N 2620 -310 2620 0 {lab=pad}
N 2620 0 2620 330 {lab=pad}
N 2620 0 2880 0 {lab=pad}
T {four legs, 28.2 ohm body together} 2720 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2620 360 0 0 {name=R2 W=7.5 L=18.9 model=res_generic_po spiceprefix=X mult=4 r="'14.75*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
T {four legs, 30.6 ohm body together} 2720 320 0 0 0.2 0.2 {}
T {r: two heads of 22 licon at 152 ohm and 20 mcon at 9.3 ohm} 2720 345 0 0 0.2 0.2 {}
T {heads follow the kit's head corner factor} 2720 370 0 0 0.2 0.2 {}
