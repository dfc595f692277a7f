v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM slicer with a sign-magnitude threshold DAC} -400 -380 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=qn}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=thr7}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=thr6}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=thr5}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=thr4}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=thr3}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=thr2}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=thr1}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=thr0}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=nbias}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vss}
T {StrongARM} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 170 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 140 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 20 140 0 0 {name=l4 lab=vss}
T {tail switch, sets the integration current} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 407 140 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 427 110 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 427 170 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 387 140 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 427 140 0 0 {name=l8 lab=vss}
T {input pair, lvt for headroom at 1.0 V, Cin < 10 fF} 467 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 877 140 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 897 110 0 0 {name=l9 lab=xq}
C {devices/lab_pin.sym} 897 170 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 857 140 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 897 140 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1037 140 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1057 110 0 0 {name=l13 lab=xq}
C {devices/lab_pin.sym} 1057 170 0 0 {name=l14 lab=tail}
C {devices/lab_pin.sym} 1017 140 0 0 {name=l15 lab=ap}
C {devices/lab_pin.sym} 1057 140 0 0 {name=l16 lab=vss}
T {threshold pair, a copy of the input pair} 1097 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1437 140 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1457 110 0 0 {name=l17 lab=xp}
C {devices/lab_pin.sym} 1457 170 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 1417 140 0 0 {name=l19 lab=an}
C {devices/lab_pin.sym} 1457 140 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1597 140 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1617 110 0 0 {name=l21 lab=on}
C {devices/lab_pin.sym} 1617 170 0 0 {name=l22 lab=xp}
C {devices/lab_pin.sym} 1577 140 0 0 {name=l23 lab=op}
C {devices/lab_pin.sym} 1617 140 0 0 {name=l24 lab=vss}
T {latch nmos} 1657 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1787 140 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1807 110 0 0 {name=l25 lab=op}
C {devices/lab_pin.sym} 1807 170 0 0 {name=l26 lab=xq}
C {devices/lab_pin.sym} 1767 140 0 0 {name=l27 lab=on}
C {devices/lab_pin.sym} 1807 140 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1947 140 0 0 {name=M8 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1967 110 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1967 170 0 0 {name=l30 lab=on}
C {devices/lab_pin.sym} 1927 140 0 0 {name=l31 lab=op}
C {devices/lab_pin.sym} 1967 140 0 0 {name=l32 lab=vdd}
T {latch pmos, keeps the common-mode dip short} 2007 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 0 {name=l34 lab=op}
C {devices/lab_pin.sym} -20 360 0 0 {name=l35 lab=on}
C {devices/lab_pin.sym} 20 360 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 160 360 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 330 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 180 390 0 0 {name=l38 lab=on}
C {devices/lab_pin.sym} 140 360 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 180 360 0 0 {name=l40 lab=vdd}
T {full reset within the 625 ps low phase} 220 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 546 360 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 566 330 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 566 390 0 0 {name=l42 lab=op}
C {devices/lab_pin.sym} 526 360 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 566 360 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 706 360 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 726 330 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 726 390 0 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 686 360 0 0 {name=l47 lab=clk}
C {devices/lab_pin.sym} 726 360 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 866 360 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 886 330 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 886 390 0 0 {name=l50 lab=xq}
C {devices/lab_pin.sym} 846 360 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} 886 360 0 0 {name=l52 lab=vdd}
T {output latch} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=M14P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 20 790 0 0 {name=l54 lab=sn}
C {devices/lab_pin.sym} -20 760 0 0 {name=l55 lab=on}
C {devices/lab_pin.sym} 20 760 0 0 {name=l56 lab=vdd}
T {equal loads on op and on, no state-dependent kickback} 60 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 491 760 0 0 {name=M14N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 511 730 0 0 {name=l57 lab=sn}
C {devices/lab_pin.sym} 511 790 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 471 760 0 0 {name=l59 lab=on}
C {devices/lab_pin.sym} 511 760 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 651 760 0 0 {name=M16P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 671 730 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 671 790 0 0 {name=l62 lab=rn}
C {devices/lab_pin.sym} 631 760 0 0 {name=l63 lab=op}
C {devices/lab_pin.sym} 671 760 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 811 760 0 0 {name=M16N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 831 730 0 0 {name=l65 lab=rn}
C {devices/lab_pin.sym} 831 790 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 791 760 0 0 {name=l67 lab=op}
C {devices/lab_pin.sym} 831 760 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 971 760 0 0 {name=M18P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 991 730 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 991 790 0 0 {name=l70 lab=sb}
C {devices/lab_pin.sym} 951 760 0 0 {name=l71 lab=sn}
C {devices/lab_pin.sym} 991 760 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1131 760 0 0 {name=M18N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1151 730 0 0 {name=l73 lab=sb}
C {devices/lab_pin.sym} 1151 790 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1111 760 0 0 {name=l75 lab=sn}
C {devices/lab_pin.sym} 1151 760 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1291 760 0 0 {name=M20P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1311 730 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1311 790 0 0 {name=l78 lab=rb}
C {devices/lab_pin.sym} 1271 760 0 0 {name=l79 lab=rn}
C {devices/lab_pin.sym} 1311 760 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1451 760 0 0 {name=M20N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1471 730 0 0 {name=l81 lab=rb}
C {devices/lab_pin.sym} 1471 790 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1431 760 0 0 {name=l83 lab=rn}
C {devices/lab_pin.sym} 1471 760 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1611 760 0 0 {name=M22 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1631 730 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1631 790 0 0 {name=l86 lab=q}
C {devices/lab_pin.sym} 1591 760 0 0 {name=l87 lab=sb}
C {devices/lab_pin.sym} 1631 760 0 0 {name=l88 lab=vdd}
T {output drivers for about 10 fF} 1671 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1941 760 0 0 {name=M23 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1961 730 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 1961 790 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1921 760 0 0 {name=l91 lab=rn}
C {devices/lab_pin.sym} 1961 760 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2101 760 0 0 {name=M24 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2121 730 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2121 790 0 0 {name=l94 lab=qn}
C {devices/lab_pin.sym} 2081 760 0 0 {name=l95 lab=rb}
C {devices/lab_pin.sym} 2121 760 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 980 0 0 {name=M25 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l97 lab=qn}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} -20 980 0 0 {name=l99 lab=sn}
C {devices/lab_pin.sym} 20 980 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 980 0 0 {name=M26P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 950 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 180 1010 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 140 980 0 0 {name=l103 lab=qn}
C {devices/lab_pin.sym} 180 980 0 0 {name=l104 lab=vdd}
T {weak keeper holds q through reset} 220 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 511 980 0 0 {name=M26N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 531 950 0 0 {name=l105 lab=q}
C {devices/lab_pin.sym} 531 1010 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 491 980 0 0 {name=l107 lab=qn}
C {devices/lab_pin.sym} 531 980 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 671 980 0 0 {name=M28P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 691 950 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 691 1010 0 0 {name=l110 lab=qn}
C {devices/lab_pin.sym} 651 980 0 0 {name=l111 lab=q}
C {devices/lab_pin.sym} 691 980 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 831 980 0 0 {name=M28N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 851 950 0 0 {name=l113 lab=qn}
C {devices/lab_pin.sym} 851 1010 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 811 980 0 0 {name=l115 lab=q}
C {devices/lab_pin.sym} 851 980 0 0 {name=l116 lab=vss}
T {DAC bias} 0 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1380 0 0 {name=M30 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l117 lab=pb}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l119 lab=nbias}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l120 lab=vss}
T {5 uA from nbias (W ratio at L=1)} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 344 1380 0 0 {name=M31 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 364 1350 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 364 1410 0 0 {name=l122 lab=pb}
C {devices/lab_pin.sym} 324 1380 0 0 {name=l123 lab=pb}
C {devices/lab_pin.sym} 364 1380 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 504 1380 0 0 {name=M32 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 524 1350 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 524 1410 0 0 {name=l126 lab=db}
C {devices/lab_pin.sym} 484 1380 0 0 {name=l127 lab=pb}
C {devices/lab_pin.sym} 524 1380 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 664 1380 0 0 {name=M33 W=0.5 L=1 nf=1 mult=50 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 684 1350 0 0 {name=l129 lab=db}
C {devices/lab_pin.sym} 684 1410 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 644 1380 0 0 {name=l131 lab=db}
C {devices/lab_pin.sym} 684 1380 0 0 {name=l132 lab=vss}
T {50 units at 5 uA give 0.1 uA a unit} 724 1340 0 0 0.2 0.2 {}
T {DAC} 0 1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1780 0 0 {name=M40 W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l133 lab=a0}
C {devices/lab_pin.sym} 20 1810 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l135 lab=db}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l136 lab=vss}
T {binary units of db, switches scaled with the bit} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 456 1780 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 476 1750 0 0 {name=l137 lab=pd}
C {devices/lab_pin.sym} 476 1810 0 0 {name=l138 lab=a0}
C {devices/lab_pin.sym} 436 1780 0 0 {name=l139 lab=thr0}
C {devices/lab_pin.sym} 476 1780 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 616 1780 0 0 {name=M41 W=0.5 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 636 1750 0 0 {name=l141 lab=a1}
C {devices/lab_pin.sym} 636 1810 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 596 1780 0 0 {name=l143 lab=db}
C {devices/lab_pin.sym} 636 1780 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 776 1780 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 796 1750 0 0 {name=l145 lab=pd}
C {devices/lab_pin.sym} 796 1810 0 0 {name=l146 lab=a1}
C {devices/lab_pin.sym} 756 1780 0 0 {name=l147 lab=thr1}
C {devices/lab_pin.sym} 796 1780 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 936 1780 0 0 {name=M42 W=0.5 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 956 1750 0 0 {name=l149 lab=a2}
C {devices/lab_pin.sym} 956 1810 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 916 1780 0 0 {name=l151 lab=db}
C {devices/lab_pin.sym} 956 1780 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1096 1780 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1116 1750 0 0 {name=l153 lab=pd}
C {devices/lab_pin.sym} 1116 1810 0 0 {name=l154 lab=a2}
C {devices/lab_pin.sym} 1076 1780 0 0 {name=l155 lab=thr2}
C {devices/lab_pin.sym} 1116 1780 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1256 1780 0 0 {name=M43 W=0.5 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1276 1750 0 0 {name=l157 lab=a3}
C {devices/lab_pin.sym} 1276 1810 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1236 1780 0 0 {name=l159 lab=db}
C {devices/lab_pin.sym} 1276 1780 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1416 1780 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1436 1750 0 0 {name=l161 lab=pd}
C {devices/lab_pin.sym} 1436 1810 0 0 {name=l162 lab=a3}
C {devices/lab_pin.sym} 1396 1780 0 0 {name=l163 lab=thr3}
C {devices/lab_pin.sym} 1436 1780 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1576 1780 0 0 {name=M44 W=0.5 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1596 1750 0 0 {name=l165 lab=a4}
C {devices/lab_pin.sym} 1596 1810 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1556 1780 0 0 {name=l167 lab=db}
C {devices/lab_pin.sym} 1596 1780 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1736 1780 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1756 1750 0 0 {name=l169 lab=pd}
C {devices/lab_pin.sym} 1756 1810 0 0 {name=l170 lab=a4}
C {devices/lab_pin.sym} 1716 1780 0 0 {name=l171 lab=thr4}
C {devices/lab_pin.sym} 1756 1780 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1896 1780 0 0 {name=M45 W=0.5 L=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1916 1750 0 0 {name=l173 lab=a5}
C {devices/lab_pin.sym} 1916 1810 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1876 1780 0 0 {name=l175 lab=db}
C {devices/lab_pin.sym} 1916 1780 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2056 1780 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2076 1750 0 0 {name=l177 lab=pd}
C {devices/lab_pin.sym} 2076 1810 0 0 {name=l178 lab=a5}
C {devices/lab_pin.sym} 2036 1780 0 0 {name=l179 lab=thr5}
C {devices/lab_pin.sym} 2076 1780 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2216 1780 0 0 {name=M46 W=0.5 L=1 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2236 1750 0 0 {name=l181 lab=a6}
C {devices/lab_pin.sym} 2236 1810 0 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2196 1780 0 0 {name=l183 lab=db}
C {devices/lab_pin.sym} 2236 1780 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l185 lab=pd}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l186 lab=a6}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l187 lab=thr6}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 2000 0 0 {name=M60 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 1970 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 180 2030 0 0 {name=l190 lab=pd}
C {devices/lab_pin.sym} 140 2000 0 0 {name=l191 lab=pd}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l192 lab=vdd}
T {lvt mirrors keep headroom at 1.71 V} 220 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 525 2000 0 0 {name=M61 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 545 1970 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 545 2030 0 0 {name=l194 lab=nd}
C {devices/lab_pin.sym} 505 2000 0 0 {name=l195 lab=pd}
C {devices/lab_pin.sym} 545 2000 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 685 2000 0 0 {name=M62 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 705 1970 0 0 {name=l197 lab=nd}
C {devices/lab_pin.sym} 705 2030 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 665 2000 0 0 {name=l199 lab=nd}
C {devices/lab_pin.sym} 705 2000 0 0 {name=l200 lab=vss}
T {copy of the code current for the sink} 745 1960 0 0 0.2 0.2 {}
T {sign} 0 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M63P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l202 lab=t7b}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l203 lab=thr7}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 2400 0 0 {name=M63N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2370 0 0 {name=l205 lab=t7b}
C {devices/lab_pin.sym} 180 2430 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 140 2400 0 0 {name=l207 lab=thr7}
C {devices/lab_pin.sym} 180 2400 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 2400 0 0 {name=M65 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 2370 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 340 2430 0 0 {name=l210 lab=ap}
C {devices/lab_pin.sym} 300 2400 0 0 {name=l211 lab=gpa}
C {devices/lab_pin.sym} 340 2400 0 0 {name=l212 lab=vdd}
T {source into the high side} 380 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 615 2400 0 0 {name=M66 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 635 2370 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 635 2430 0 0 {name=l214 lab=an}
C {devices/lab_pin.sym} 595 2400 0 0 {name=l215 lab=gpb}
C {devices/lab_pin.sym} 635 2400 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 775 2400 0 0 {name=M67 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 795 2370 0 0 {name=l217 lab=an}
C {devices/lab_pin.sym} 795 2430 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 755 2400 0 0 {name=l219 lab=gna}
C {devices/lab_pin.sym} 795 2400 0 0 {name=l220 lab=vss}
T {sink from the low side} 835 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1049 2400 0 0 {name=M68 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1069 2370 0 0 {name=l221 lab=ap}
C {devices/lab_pin.sym} 1069 2430 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1029 2400 0 0 {name=l223 lab=gnb}
C {devices/lab_pin.sym} 1069 2400 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1209 2400 0 0 {name=M69 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1229 2370 0 0 {name=l225 lab=pd}
C {devices/lab_pin.sym} 1229 2430 0 0 {name=l226 lab=gpa}
C {devices/lab_pin.sym} 1189 2400 0 0 {name=l227 lab=t7b}
C {devices/lab_pin.sym} 1229 2400 0 0 {name=l228 lab=vdd}
T {thr7=1 lifts ap and lowers an} 1269 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1532 2400 0 0 {name=M70 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1552 2370 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1552 2430 0 0 {name=l230 lab=gpa}
C {devices/lab_pin.sym} 1512 2400 0 0 {name=l231 lab=thr7}
C {devices/lab_pin.sym} 1552 2400 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1692 2400 0 0 {name=M71 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1712 2370 0 0 {name=l233 lab=pd}
C {devices/lab_pin.sym} 1712 2430 0 0 {name=l234 lab=gpb}
C {devices/lab_pin.sym} 1672 2400 0 0 {name=l235 lab=thr7}
C {devices/lab_pin.sym} 1712 2400 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1852 2400 0 0 {name=M72 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1872 2370 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 1872 2430 0 0 {name=l238 lab=gpb}
C {devices/lab_pin.sym} 1832 2400 0 0 {name=l239 lab=t7b}
C {devices/lab_pin.sym} 1872 2400 0 0 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2012 2400 0 0 {name=M73 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2032 2370 0 0 {name=l241 lab=gna}
C {devices/lab_pin.sym} 2032 2430 0 0 {name=l242 lab=nd}
C {devices/lab_pin.sym} 1992 2400 0 0 {name=l243 lab=thr7}
C {devices/lab_pin.sym} 2032 2400 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2172 2400 0 0 {name=M74 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2192 2370 0 0 {name=l245 lab=gna}
C {devices/lab_pin.sym} 2192 2430 0 0 {name=l246 lab=vss}
C {devices/lab_pin.sym} 2152 2400 0 0 {name=l247 lab=t7b}
C {devices/lab_pin.sym} 2192 2400 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2620 0 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l249 lab=gnb}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l250 lab=nd}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l251 lab=t7b}
C {devices/lab_pin.sym} 20 2620 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 2620 0 0 {name=M76 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2590 0 0 {name=l253 lab=gnb}
C {devices/lab_pin.sym} 180 2650 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 140 2620 0 0 {name=l255 lab=thr7}
C {devices/lab_pin.sym} 180 2620 0 0 {name=l256 lab=vss}
T {threshold network around the input common mode} 0 2880 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 3020 0 0 {name=R1 L=32 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2990 0 0 {name=l257 lab=inp}
C {devices/lab_pin.sym} 0 3050 0 0 {name=l258 lab=cm}
C {devices/lab_pin.sym} -20 3020 0 0 {name=l259 lab=vss}
T {100 k, senses the input common mode} 40 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 345 3020 0 0 {name=R2 L=32 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 345 2990 0 0 {name=l260 lab=inn}
C {devices/lab_pin.sym} 345 3050 0 0 {name=l261 lab=cm}
C {devices/lab_pin.sym} 325 3020 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 505 3020 0 0 {name=R3 L=22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 505 2990 0 0 {name=l263 lab=cm}
C {devices/lab_pin.sym} 505 3050 0 0 {name=l264 lab=ap}
C {devices/lab_pin.sym} 485 3020 0 0 {name=l265 lab=vss}
T {11 k, step = 2 x 0.1 uA x R} 545 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 794 3020 0 0 {name=R4 L=22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 794 2990 0 0 {name=l266 lab=cm}
C {devices/lab_pin.sym} 794 3050 0 0 {name=l267 lab=an}
C {devices/lab_pin.sym} 774 3020 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 954 3020 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 954 2990 0 0 {name=l269 lab=cm}
C {devices/lab_pin.sym} 954 3050 0 0 {name=l270 lab=vss}
T {holds cm against the kick of the threshold pair} 994 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1383 3020 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1383 2990 0 0 {name=l271 lab=ap}
C {devices/lab_pin.sym} 1383 3050 0 0 {name=l272 lab=vss}
T {keeps the clock kick on ap and an small} 1423 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1756 3020 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1756 2990 0 0 {name=l273 lab=an}
C {devices/lab_pin.sym} 1756 3050 0 0 {name=l274 lab=vss}
