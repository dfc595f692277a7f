v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe_rx: differential DQS receiver with hysteresis} -400 -420 0 0 0.5 0.5 {}
T {out follows dqs - dqs_n. en=0 opens the input tail and holds out low.} -400 -340 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=dqs}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=dqs_n}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=nbias}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {input stage with cross-coupled loads} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=Mtail W=4 L=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l1 lab=tail_m}
C {devices/lab_pin.sym} 20 170 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 140 0 0 {name=l3 lab=nbias}
C {devices/lab_pin.sym} 20 140 0 0 {name=l4 lab=vss}
T {20 x 20 uA mirror of nbias} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 302 140 0 0 {name=Men W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 322 110 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 322 170 0 0 {name=l6 lab=tail_m}
C {devices/lab_pin.sym} 282 140 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 322 140 0 0 {name=l8 lab=vss}
T {tail off in link-down} 362 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 569 140 0 0 {name=M1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 589 110 0 0 {name=l9 lab=o1n}
C {devices/lab_pin.sym} 589 170 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 549 140 0 0 {name=l11 lab=dqs}
C {devices/lab_pin.sym} 589 140 0 0 {name=l12 lab=vss}
T {gm at 200 uA a side, 400 uA tail} 629 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 913 140 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 933 110 0 0 {name=l13 lab=o1p}
C {devices/lab_pin.sym} 933 170 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 893 140 0 0 {name=l15 lab=dqs_n}
C {devices/lab_pin.sym} 933 140 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1073 140 0 0 {name=Md1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1093 110 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1093 170 0 0 {name=l18 lab=o1n}
C {devices/lab_pin.sym} 1053 140 0 0 {name=l19 lab=o1n}
C {devices/lab_pin.sym} 1093 140 0 0 {name=l20 lab=vdd}
T {diode load} 1133 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1263 140 0 0 {name=Md2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1283 110 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1283 170 0 0 {name=l22 lab=o1p}
C {devices/lab_pin.sym} 1243 140 0 0 {name=l23 lab=o1p}
C {devices/lab_pin.sym} 1283 140 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1423 140 0 0 {name=Mc1 W=4.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1443 110 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1443 170 0 0 {name=l26 lab=o1n}
C {devices/lab_pin.sym} 1403 140 0 0 {name=l27 lab=o1p}
C {devices/lab_pin.sym} 1443 140 0 0 {name=l28 lab=vdd}
T {cross load, wc over wd sets hysteresis} 1483 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1809 140 0 0 {name=Mc2 W=4.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1829 110 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1829 170 0 0 {name=l30 lab=o1p}
C {devices/lab_pin.sym} 1789 140 0 0 {name=l31 lab=o1n}
C {devices/lab_pin.sym} 1829 140 0 0 {name=l32 lab=vdd}
T {second stage A} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MAt W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l33 lab=t2A}
C {devices/lab_pin.sym} 20 570 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 540 0 0 {name=l35 lab=nbias}
C {devices/lab_pin.sym} 20 540 0 0 {name=l36 lab=vss}
T {10 x 20 uA} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 190 540 0 0 {name=MA1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 210 510 0 0 {name=l37 lab=mA}
C {devices/lab_pin.sym} 210 570 0 0 {name=l38 lab=t2A}
C {devices/lab_pin.sym} 170 540 0 0 {name=l39 lab=o1p}
C {devices/lab_pin.sym} 210 540 0 0 {name=l40 lab=vss}
T {pair} 250 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 540 0 0 {name=MA2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 510 0 0 {name=l41 lab=s2}
C {devices/lab_pin.sym} 370 570 0 0 {name=l42 lab=t2A}
C {devices/lab_pin.sym} 330 540 0 0 {name=l43 lab=o1n}
C {devices/lab_pin.sym} 370 540 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 510 540 0 0 {name=MA3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 530 510 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 530 570 0 0 {name=l46 lab=mA}
C {devices/lab_pin.sym} 490 540 0 0 {name=l47 lab=mA}
C {devices/lab_pin.sym} 530 540 0 0 {name=l48 lab=vdd}
T {mirror load} 570 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 707 540 0 0 {name=MA4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 727 510 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 727 570 0 0 {name=l50 lab=s2}
C {devices/lab_pin.sym} 687 540 0 0 {name=l51 lab=mA}
C {devices/lab_pin.sym} 727 540 0 0 {name=l52 lab=vdd}
T {second stage B} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MBt W=4 L=1 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l53 lab=t2B}
C {devices/lab_pin.sym} 20 970 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} -20 940 0 0 {name=l55 lab=nbias}
C {devices/lab_pin.sym} 20 940 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 940 0 0 {name=MB1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 910 0 0 {name=l57 lab=mB}
C {devices/lab_pin.sym} 180 970 0 0 {name=l58 lab=t2B}
C {devices/lab_pin.sym} 140 940 0 0 {name=l59 lab=o1n}
C {devices/lab_pin.sym} 180 940 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 940 0 0 {name=MB2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 910 0 0 {name=l61 lab=s2b}
C {devices/lab_pin.sym} 340 970 0 0 {name=l62 lab=t2B}
C {devices/lab_pin.sym} 300 940 0 0 {name=l63 lab=o1p}
C {devices/lab_pin.sym} 340 940 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 940 0 0 {name=MB3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 910 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 500 970 0 0 {name=l66 lab=mB}
C {devices/lab_pin.sym} 460 940 0 0 {name=l67 lab=mB}
C {devices/lab_pin.sym} 500 940 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 940 0 0 {name=MB4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 910 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 660 970 0 0 {name=l70 lab=s2b}
C {devices/lab_pin.sym} 620 940 0 0 {name=l71 lab=mB}
C {devices/lab_pin.sym} 660 940 0 0 {name=l72 lab=vdd}
T {CMOS restore and enable gate} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1340 0 0 {name=Miap W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l74 lab=x}
C {devices/lab_pin.sym} -20 1340 0 0 {name=l75 lab=s2}
C {devices/lab_pin.sym} 20 1340 0 0 {name=l76 lab=vdd}
T {first CMOS stage} 60 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 232 1340 0 0 {name=Mian W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 252 1310 0 0 {name=l77 lab=x}
C {devices/lab_pin.sym} 252 1370 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 212 1340 0 0 {name=l79 lab=s2}
C {devices/lab_pin.sym} 252 1340 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 392 1340 0 0 {name=Mibp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 412 1310 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 412 1370 0 0 {name=l82 lab=xb}
C {devices/lab_pin.sym} 372 1340 0 0 {name=l83 lab=s2b}
C {devices/lab_pin.sym} 412 1340 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 552 1340 0 0 {name=Mibn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 572 1310 0 0 {name=l85 lab=xb}
C {devices/lab_pin.sym} 572 1370 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 532 1340 0 0 {name=l87 lab=s2b}
C {devices/lab_pin.sym} 572 1340 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 712 1340 0 0 {name=Mkap W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 732 1310 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 732 1370 0 0 {name=l90 lab=xb}
C {devices/lab_pin.sym} 692 1340 0 0 {name=l91 lab=x}
C {devices/lab_pin.sym} 732 1340 0 0 {name=l92 lab=vdd}
T {weak cross pair averages the phases} 772 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1077 1340 0 0 {name=Mkan W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1097 1310 0 0 {name=l93 lab=xb}
C {devices/lab_pin.sym} 1097 1370 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1057 1340 0 0 {name=l95 lab=x}
C {devices/lab_pin.sym} 1097 1340 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1237 1340 0 0 {name=Mkbp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1257 1310 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1257 1370 0 0 {name=l98 lab=x}
C {devices/lab_pin.sym} 1217 1340 0 0 {name=l99 lab=xb}
C {devices/lab_pin.sym} 1257 1340 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1397 1340 0 0 {name=Mkbn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1417 1310 0 0 {name=l101 lab=x}
C {devices/lab_pin.sym} 1417 1370 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1377 1340 0 0 {name=l103 lab=xb}
C {devices/lab_pin.sym} 1417 1340 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1557 1340 0 0 {name=Xgpa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1577 1310 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1577 1370 0 0 {name=l106 lab=s3}
C {devices/lab_pin.sym} 1537 1340 0 0 {name=l107 lab=xb}
C {devices/lab_pin.sym} 1577 1340 0 0 {name=l108 lab=vdd}
T {holds out low in link-down} 1617 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1859 1340 0 0 {name=Xgpb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1879 1310 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1879 1370 0 0 {name=l110 lab=s3}
C {devices/lab_pin.sym} 1839 1340 0 0 {name=l111 lab=en}
C {devices/lab_pin.sym} 1879 1340 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2019 1340 0 0 {name=Xgna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2039 1310 0 0 {name=l113 lab=s3}
C {devices/lab_pin.sym} 2039 1370 0 0 {name=l114 lab=Xg_x}
C {devices/lab_pin.sym} 1999 1340 0 0 {name=l115 lab=xb}
C {devices/lab_pin.sym} 2039 1340 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2179 1340 0 0 {name=Xgnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2199 1310 0 0 {name=l117 lab=Xg_x}
C {devices/lab_pin.sym} 2199 1370 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2159 1340 0 0 {name=l119 lab=en}
C {devices/lab_pin.sym} 2199 1340 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=Xdpa W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l122 lab=s3d}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l123 lab=x}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l124 lab=vdd}
T {dummy, equal load on x} 60 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 274 1560 0 0 {name=Xdpb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 294 1530 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 294 1590 0 0 {name=l126 lab=s3d}
C {devices/lab_pin.sym} 254 1560 0 0 {name=l127 lab=en}
C {devices/lab_pin.sym} 294 1560 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 434 1560 0 0 {name=Xdna W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 454 1530 0 0 {name=l129 lab=s3d}
C {devices/lab_pin.sym} 454 1590 0 0 {name=l130 lab=Xd_x}
C {devices/lab_pin.sym} 414 1560 0 0 {name=l131 lab=x}
C {devices/lab_pin.sym} 454 1560 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 594 1560 0 0 {name=Xdnb W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 614 1530 0 0 {name=l133 lab=Xd_x}
C {devices/lab_pin.sym} 614 1590 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 574 1560 0 0 {name=l135 lab=en}
C {devices/lab_pin.sym} 614 1560 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 754 1560 0 0 {name=Mop W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 774 1530 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 774 1590 0 0 {name=l138 lab=out}
C {devices/lab_pin.sym} 734 1560 0 0 {name=l139 lab=s3}
C {devices/lab_pin.sym} 774 1560 0 0 {name=l140 lab=vdd}
T {P trimmed for duty into the delay line} 814 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1560 0 0 {name=Mon W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1530 0 0 {name=l141 lab=out}
C {devices/lab_pin.sym} 1160 1590 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1120 1560 0 0 {name=l143 lab=s3}
C {devices/lab_pin.sym} 1160 1560 0 0 {name=l144 lab=vss}
