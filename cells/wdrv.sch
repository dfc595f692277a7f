v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POD write driver, d=1 pulls the pad up, oe=0 leaves both legs off} -400 -420 0 0 0.5 0.5 {}
T {the pull-up gate turns off fast and on late, and a delay pair holds the pull-down path between, so the legs do not conduct together} -400 -340 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=oe}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=pad}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vddq}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=oeb}
C {devices/lab_pin.sym} 20 130 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 lab=oe}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
T {enable inverter, minimum} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l6 lab=oeb}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=oe}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 100 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 70 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 360 130 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 320 100 0 0 {name=l11 lab=d}
C {devices/lab_pin.sym} 360 100 0 0 {name=l12 lab=vss}
T {NAND, stacked pull-down delays the pull-up turn-on} 400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 200 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 360 230 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l15 lab=oe}
C {devices/lab_pin.sym} 360 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -100 0 0 {name=M5 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -130 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 360 -70 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l20 lab=vdd}
T {strong pull-up, fast pull-up turn-off} 400 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -200 0 0 {name=M6 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 360 -170 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l23 lab=oe}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 700 130 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 660 100 0 0 {name=l27 lab=d}
C {devices/lab_pin.sym} 700 100 0 0 {name=l28 lab=vss}
T {NOR, sized with the pull-down path symmetric} 740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 700 230 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 660 200 0 0 {name=l31 lab=oeb}
C {devices/lab_pin.sym} 700 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 -100 0 0 {name=M9 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l33 lab=p1}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l35 lab=d}
C {devices/lab_pin.sym} 700 -100 0 0 {name=l36 lab=vdd}
T {stacked pair, 4x the n width} 740 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -200 0 0 {name=M10 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l38 lab=p1}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l39 lab=oeb}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1020 100 0 0 {name=M11 W=24 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l41 lab=ab}
C {devices/lab_pin.sym} 1040 130 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l43 lab=a}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l44 lab=vss}
T {skewed to the pull-up turn-off} 1080 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 -100 0 0 {name=M12 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -130 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1040 -70 0 0 {name=l46 lab=ab}
C {devices/lab_pin.sym} 1000 -100 0 0 {name=l47 lab=a}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 100 0 0 {name=M13 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l49 lab=pg}
C {devices/lab_pin.sym} 1380 130 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l51 lab=ab}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l52 lab=vss}
T {slow turn-on, 60 ps pad edge} 1420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -100 0 0 {name=M14 W=90 L=0.15 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -130 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1380 -70 0 0 {name=l54 lab=pg}
C {devices/lab_pin.sym} 1340 -100 0 0 {name=l55 lab=ab}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l56 lab=vdd}
T {fast turn-off, the pull-up is off before ng rises} 1420 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=M21 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 0 0 {name=l57 lab=ba}
C {devices/lab_pin.sym} 1720 430 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l59 lab=b}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l60 lab=vss}
T {delay pair, holds the pull-down turn-on behind the pull-up turn-off} 1760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 250 0 0 {name=M22 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 220 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l62 lab=ba}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l63 lab=b}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2040 400 0 0 {name=M23 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 370 0 0 {name=l65 lab=bc}
C {devices/lab_pin.sym} 2060 430 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l67 lab=ba}
C {devices/lab_pin.sym} 2060 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2040 250 0 0 {name=M24 W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 220 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2060 280 0 0 {name=l70 lab=bc}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l71 lab=ba}
C {devices/lab_pin.sym} 2060 250 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M15 W=12 L=0.15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l73 lab=bb}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l75 lab=bc}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l76 lab=vss}
T {fans out to the final ng stage} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=M16 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l78 lab=bb}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l79 lab=bc}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2040 100 0 0 {name=M17 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 70 0 0 {name=l81 lab=ng}
C {devices/lab_pin.sym} 2060 130 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l83 lab=bb}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l84 lab=vss}
T {turn-off, balanced with M18 for equal pad delays} 2100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -100 0 0 {name=M18 W=18 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 -130 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2060 -70 0 0 {name=l86 lab=ng}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l87 lab=bb}
C {devices/lab_pin.sym} 2060 -100 0 0 {name=l88 lab=vdd}
T {turn-on, 50 to 80 ps pad edge} 2100 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -100 0 0 {name=M19 W=696 L=0.15 nf=116 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -130 0 0 {name=l89 lab=vddq}
C {devices/lab_pin.sym} 2500 -70 0 0 {name=l90 lab=du}
C {devices/lab_pin.sym} 2460 -100 0 0 {name=l91 lab=pg}
C {devices/lab_pin.sym} 2500 -100 0 0 {name=l92 lab=vddq}
T {5.6 ohm at half VDDQ, 15% of the leg} 2540 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 300 0 0 {name=M20 W=256 L=0.15 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 270 0 0 {name=l93 lab=dd}
C {devices/lab_pin.sym} 2500 330 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2460 300 0 0 {name=l95 lab=ng}
C {devices/lab_pin.sym} 2500 300 0 0 {name=l96 lab=vss}
T {3.8 ohm at half VDDQ, 10% of the leg} 2540 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2500 40 0 0 {name=R1 W=7.5 L=17.4 model=res_generic_po spiceprefix=X mult=4 r="'14.75*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
C {devices/lab_pin.sym} 2500 10 0 0 {name=l97 lab=du}
C {devices/lab_pin.sym} 2500 70 0 0 {name=l98 lab=pad}
T {four legs, 28.2 ohm body together} 2540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2500 170 0 0 {name=R2 W=7.5 L=18.9 model=res_generic_po spiceprefix=X mult=4 r="'14.75*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
C {devices/lab_pin.sym} 2500 140 0 0 {name=l99 lab=pad}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l100 lab=dd}
T {four legs, 30.6 ohm body together} 2540 150 0 0 0.2 0.2 {}
T {r: two heads of 22 licon at 152 ohm and 20 mcon at 9.3 ohm} 2560 215 0 0 0.2 0.2 {}
T {heads follow the kit's head corner factor} 2560 240 0 0 0.2 0.2 {}
