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
T {threshold DAC} 0 1160 0 0 0.4 0.4 {}
T {Each array hangs on a diode that carries a fixed current, so the gates come back from idle at a rate} 0 1200 0 0 0.2 0.2 {}
T {that does not depend on the code. The sink reference settles first, as its diode is small.} 0 1220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1300 0 0 {name=l300 lab=vdd}
C {devices/lab_pin.sym} 0 1920 0 0 {name=l301 lab=vss}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l302 lab=nbias}
T {sink reference} 160 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=MPR W=0.42 L=1 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
T {5 units at 1.2 uA,} 60 1330 0 0 0.2 0.2 {}
T {small gate so pb0 settles first} 60 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MAS W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {6 uA, one W=1 L=1 unit} 40 1740 0 0 0.2 0.2 {}
T {of the bias diode's quarter} 40 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1400 0 0 {name=MPC W=0.42 L=1 nf=1 mult=21 model=pfet_01v8_lvt spiceprefix=X}
T {25 uA into nb} 440 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MNB W=0.42 L=1 nf=1 mult=88 model=nfet_01v8 spiceprefix=X}
T {88 sink units,} 440 1700 0 0 0.2 0.2 {}
T {0.29 uA a unit} 440 1720 0 0 0.2 0.2 {}
T {source reference} 560 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1400 0 0 {name=MPB W=0.42 L=2 nf=1 mult=112 model=pfet_01v8_lvt spiceprefix=X}
T {112 source units,} 640 1330 0 0 0.2 0.2 {}
T {0.32 uA a unit, +-428 mV at typical} 640 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MAP W=1 L=1 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
T {36 uA, six units} 640 1880 0 0 0.2 0.2 {}
T {matched to MAS} 640 1900 0 0 0.2 0.2 {}
N 0 1870 160 1870 {lab=nbias}
N 160 1870 560 1870 {lab=nbias}
N 160 1870 160 1800 {lab=nbias}
N 160 1800 180 1800 {lab=nbias}
N 560 1870 560 1800 {lab=nbias}
N 560 1800 580 1800 {lab=nbias}
N 220 1430 220 1460 {lab=pb0}
N 220 1460 220 1770 {lab=pb0}
N 180 1400 180 1460 {lab=pb0}
N 180 1460 220 1460 {lab=pb0}
N 220 1460 360 1460 {lab=pb0}
N 360 1460 360 1400 {lab=pb0}
N 360 1400 380 1400 {lab=pb0}
C {devices/lab_wire.sym} 360 1460 0 0 {name=l303 lab=pb0}
N 220 1370 220 1300 {lab=vdd}
N 220 1400 260 1400 {lab=vdd}
N 260 1400 260 1300 {lab=vdd}
N 220 1830 220 1920 {lab=vss}
N 220 1800 260 1800 {lab=vss}
N 260 1800 260 1920 {lab=vss}
N 420 1370 420 1300 {lab=vdd}
N 420 1400 460 1400 {lab=vdd}
N 460 1400 460 1300 {lab=vdd}
N 420 1430 420 1740 {lab=nb}
N 420 1740 420 1770 {lab=nb}
N 420 1740 380 1740 {lab=nb}
N 380 1740 380 1800 {lab=nb}
N 380 1800 380 1850 {lab=nb}
C {devices/lab_wire.sym} 380 1850 0 0 {name=l304 lab=nb}
N 420 1830 420 1920 {lab=vss}
N 420 1800 460 1800 {lab=vss}
N 460 1800 460 1920 {lab=vss}
N 620 1370 620 1300 {lab=vdd}
N 620 1400 660 1400 {lab=vdd}
N 660 1400 660 1300 {lab=vdd}
N 620 1430 620 1460 {lab=pb}
N 620 1460 620 1770 {lab=pb}
N 580 1400 580 1460 {lab=pb}
N 580 1460 620 1460 {lab=pb}
N 620 1830 620 1920 {lab=vss}
N 620 1800 660 1800 {lab=vss}
N 660 1800 660 1920 {lab=vss}
N 620 1460 980 1460 {lab=pb}
C {devices/lab_wire.sym} 980 1460 0 0 {name=l305 lab=pb}
N 380 1850 980 1850 {lab=nb}
T {binary bits, 1 to 64 units, one finger a unit in every device so each unit sees the same drops} 760 1160 0 0 0.3 0.3 {}
T {bit 0} 760 1250 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 760 1700 0 0 {name=l310 lab=thr0}
C {sky130_fd_pr/pfet_01v8.sym} 830 1500 0 0 {name=MIP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 830 1700 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1400 0 0 {name=MPU0 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MPS0 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=MNS0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MNU0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 1700 790 1700 {lab=thr0}
N 790 1700 810 1700 {lab=thr0}
N 810 1700 810 1500 {lab=thr0}
N 790 1700 790 1760 {lab=thr0}
N 790 1760 960 1760 {lab=thr0}
N 960 1760 960 1700 {lab=thr0}
N 960 1700 980 1700 {lab=thr0}
N 850 1530 850 1600 {lab=t0b}
N 850 1600 850 1670 {lab=t0b}
N 850 1600 940 1600 {lab=t0b}
N 940 1600 940 1500 {lab=t0b}
N 940 1500 980 1500 {lab=t0b}
N 850 1470 850 1300 {lab=vdd}
N 850 1500 890 1500 {lab=vdd}
N 890 1500 890 1300 {lab=vdd}
N 850 1730 850 1920 {lab=vss}
N 850 1700 890 1700 {lab=vss}
N 890 1700 890 1920 {lab=vss}
N 980 1460 980 1400 {lab=pb}
N 1020 1370 1020 1300 {lab=vdd}
N 1020 1400 1060 1400 {lab=vdd}
N 1060 1400 1060 1300 {lab=vdd}
N 1020 1430 1020 1470 {lab=c0}
N 1020 1500 1060 1500 {lab=vdd}
N 1060 1500 1060 1400 {lab=vdd}
N 1020 1530 1020 1580 {lab=s}
N 1020 1670 1020 1620 {lab=kk}
N 1020 1730 1020 1770 {lab=e0}
N 1020 1700 1060 1700 {lab=vss}
N 1060 1700 1060 1800 {lab=vss}
N 980 1850 980 1800 {lab=nb}
N 1020 1830 1020 1920 {lab=vss}
N 1020 1800 1060 1800 {lab=vss}
N 1060 1800 1060 1920 {lab=vss}
T {bit 1} 1160 1250 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1160 1700 0 0 {name=l311 lab=thr1}
C {sky130_fd_pr/pfet_01v8.sym} 1230 1500 0 0 {name=MIP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1230 1700 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1400 0 0 {name=MPU1 W=0.42 L=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1500 0 0 {name=MPS1 W=0.42 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=MNS1 W=0.42 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MNU1 W=0.42 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
N 1160 1700 1190 1700 {lab=thr1}
N 1190 1700 1210 1700 {lab=thr1}
N 1210 1700 1210 1500 {lab=thr1}
N 1190 1700 1190 1760 {lab=thr1}
N 1190 1760 1360 1760 {lab=thr1}
N 1360 1760 1360 1700 {lab=thr1}
N 1360 1700 1380 1700 {lab=thr1}
N 1250 1530 1250 1600 {lab=t1b}
N 1250 1600 1250 1670 {lab=t1b}
N 1250 1600 1340 1600 {lab=t1b}
N 1340 1600 1340 1500 {lab=t1b}
N 1340 1500 1380 1500 {lab=t1b}
N 1250 1470 1250 1300 {lab=vdd}
N 1250 1500 1290 1500 {lab=vdd}
N 1290 1500 1290 1300 {lab=vdd}
N 1250 1730 1250 1920 {lab=vss}
N 1250 1700 1290 1700 {lab=vss}
N 1290 1700 1290 1920 {lab=vss}
N 1380 1460 1380 1400 {lab=pb}
N 1420 1370 1420 1300 {lab=vdd}
N 1420 1400 1460 1400 {lab=vdd}
N 1460 1400 1460 1300 {lab=vdd}
N 1420 1430 1420 1470 {lab=c1}
N 1420 1500 1460 1500 {lab=vdd}
N 1460 1500 1460 1400 {lab=vdd}
N 1420 1530 1420 1580 {lab=s}
N 1420 1670 1420 1620 {lab=kk}
N 1420 1730 1420 1770 {lab=e1}
N 1420 1700 1460 1700 {lab=vss}
N 1460 1700 1460 1800 {lab=vss}
N 1380 1850 1380 1800 {lab=nb}
N 1420 1830 1420 1920 {lab=vss}
N 1420 1800 1460 1800 {lab=vss}
N 1460 1800 1460 1920 {lab=vss}
T {bit 2} 1560 1250 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1560 1700 0 0 {name=l312 lab=thr2}
C {sky130_fd_pr/pfet_01v8.sym} 1630 1500 0 0 {name=MIP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1630 1700 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1400 0 0 {name=MPU2 W=0.42 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MPS2 W=0.42 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=MNS2 W=0.42 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MNU2 W=0.42 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 1560 1700 1590 1700 {lab=thr2}
N 1590 1700 1610 1700 {lab=thr2}
N 1610 1700 1610 1500 {lab=thr2}
N 1590 1700 1590 1760 {lab=thr2}
N 1590 1760 1760 1760 {lab=thr2}
N 1760 1760 1760 1700 {lab=thr2}
N 1760 1700 1780 1700 {lab=thr2}
N 1650 1530 1650 1600 {lab=t2b}
N 1650 1600 1650 1670 {lab=t2b}
N 1650 1600 1740 1600 {lab=t2b}
N 1740 1600 1740 1500 {lab=t2b}
N 1740 1500 1780 1500 {lab=t2b}
N 1650 1470 1650 1300 {lab=vdd}
N 1650 1500 1690 1500 {lab=vdd}
N 1690 1500 1690 1300 {lab=vdd}
N 1650 1730 1650 1920 {lab=vss}
N 1650 1700 1690 1700 {lab=vss}
N 1690 1700 1690 1920 {lab=vss}
N 1780 1460 1780 1400 {lab=pb}
N 1820 1370 1820 1300 {lab=vdd}
N 1820 1400 1860 1400 {lab=vdd}
N 1860 1400 1860 1300 {lab=vdd}
N 1820 1430 1820 1470 {lab=c2}
N 1820 1500 1860 1500 {lab=vdd}
N 1860 1500 1860 1400 {lab=vdd}
N 1820 1530 1820 1580 {lab=s}
N 1820 1670 1820 1620 {lab=kk}
N 1820 1730 1820 1770 {lab=e2}
N 1820 1700 1860 1700 {lab=vss}
N 1860 1700 1860 1800 {lab=vss}
N 1780 1850 1780 1800 {lab=nb}
N 1820 1830 1820 1920 {lab=vss}
N 1820 1800 1860 1800 {lab=vss}
N 1860 1800 1860 1920 {lab=vss}
T {bit 3} 1960 1250 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 1960 1700 0 0 {name=l313 lab=thr3}
C {sky130_fd_pr/pfet_01v8.sym} 2030 1500 0 0 {name=MIP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2030 1700 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1400 0 0 {name=MPU3 W=0.42 L=2 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1500 0 0 {name=MPS3 W=0.42 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1700 0 0 {name=MNS3 W=0.42 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1800 0 0 {name=MNU3 W=0.42 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
N 1960 1700 1990 1700 {lab=thr3}
N 1990 1700 2010 1700 {lab=thr3}
N 2010 1700 2010 1500 {lab=thr3}
N 1990 1700 1990 1760 {lab=thr3}
N 1990 1760 2160 1760 {lab=thr3}
N 2160 1760 2160 1700 {lab=thr3}
N 2160 1700 2180 1700 {lab=thr3}
N 2050 1530 2050 1600 {lab=t3b}
N 2050 1600 2050 1670 {lab=t3b}
N 2050 1600 2140 1600 {lab=t3b}
N 2140 1600 2140 1500 {lab=t3b}
N 2140 1500 2180 1500 {lab=t3b}
N 2050 1470 2050 1300 {lab=vdd}
N 2050 1500 2090 1500 {lab=vdd}
N 2090 1500 2090 1300 {lab=vdd}
N 2050 1730 2050 1920 {lab=vss}
N 2050 1700 2090 1700 {lab=vss}
N 2090 1700 2090 1920 {lab=vss}
N 2180 1460 2180 1400 {lab=pb}
N 2220 1370 2220 1300 {lab=vdd}
N 2220 1400 2260 1400 {lab=vdd}
N 2260 1400 2260 1300 {lab=vdd}
N 2220 1430 2220 1470 {lab=c3}
N 2220 1500 2260 1500 {lab=vdd}
N 2260 1500 2260 1400 {lab=vdd}
N 2220 1530 2220 1580 {lab=s}
N 2220 1670 2220 1620 {lab=kk}
N 2220 1730 2220 1770 {lab=e3}
N 2220 1700 2260 1700 {lab=vss}
N 2260 1700 2260 1800 {lab=vss}
N 2180 1850 2180 1800 {lab=nb}
N 2220 1830 2220 1920 {lab=vss}
N 2220 1800 2260 1800 {lab=vss}
N 2260 1800 2260 1920 {lab=vss}
T {bit 4} 2360 1250 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 2360 1700 0 0 {name=l314 lab=thr4}
C {sky130_fd_pr/pfet_01v8.sym} 2430 1500 0 0 {name=MIP4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2430 1700 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1400 0 0 {name=MPU4 W=0.42 L=2 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1500 0 0 {name=MPS4 W=0.42 L=0.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1700 0 0 {name=MNS4 W=0.42 L=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1800 0 0 {name=MNU4 W=0.42 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
N 2360 1700 2390 1700 {lab=thr4}
N 2390 1700 2410 1700 {lab=thr4}
N 2410 1700 2410 1500 {lab=thr4}
N 2390 1700 2390 1760 {lab=thr4}
N 2390 1760 2560 1760 {lab=thr4}
N 2560 1760 2560 1700 {lab=thr4}
N 2560 1700 2580 1700 {lab=thr4}
N 2450 1530 2450 1600 {lab=t4b}
N 2450 1600 2450 1670 {lab=t4b}
N 2450 1600 2540 1600 {lab=t4b}
N 2540 1600 2540 1500 {lab=t4b}
N 2540 1500 2580 1500 {lab=t4b}
N 2450 1470 2450 1300 {lab=vdd}
N 2450 1500 2490 1500 {lab=vdd}
N 2490 1500 2490 1300 {lab=vdd}
N 2450 1730 2450 1920 {lab=vss}
N 2450 1700 2490 1700 {lab=vss}
N 2490 1700 2490 1920 {lab=vss}
N 2580 1460 2580 1400 {lab=pb}
N 2620 1370 2620 1300 {lab=vdd}
N 2620 1400 2660 1400 {lab=vdd}
N 2660 1400 2660 1300 {lab=vdd}
N 2620 1430 2620 1470 {lab=c4}
N 2620 1500 2660 1500 {lab=vdd}
N 2660 1500 2660 1400 {lab=vdd}
N 2620 1530 2620 1580 {lab=s}
N 2620 1670 2620 1620 {lab=kk}
N 2620 1730 2620 1770 {lab=e4}
N 2620 1700 2660 1700 {lab=vss}
N 2660 1700 2660 1800 {lab=vss}
N 2580 1850 2580 1800 {lab=nb}
N 2620 1830 2620 1920 {lab=vss}
N 2620 1800 2660 1800 {lab=vss}
N 2660 1800 2660 1920 {lab=vss}
T {bit 5} 2760 1250 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 2760 1700 0 0 {name=l315 lab=thr5}
C {sky130_fd_pr/pfet_01v8.sym} 2830 1500 0 0 {name=MIP5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2830 1700 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1400 0 0 {name=MPU5 W=0.42 L=2 nf=1 mult=32 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1500 0 0 {name=MPS5 W=0.42 L=0.5 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1700 0 0 {name=MNS5 W=0.42 L=0.5 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1800 0 0 {name=MNU5 W=0.42 L=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
N 2760 1700 2790 1700 {lab=thr5}
N 2790 1700 2810 1700 {lab=thr5}
N 2810 1700 2810 1500 {lab=thr5}
N 2790 1700 2790 1760 {lab=thr5}
N 2790 1760 2960 1760 {lab=thr5}
N 2960 1760 2960 1700 {lab=thr5}
N 2960 1700 2980 1700 {lab=thr5}
N 2850 1530 2850 1600 {lab=t5b}
N 2850 1600 2850 1670 {lab=t5b}
N 2850 1600 2940 1600 {lab=t5b}
N 2940 1600 2940 1500 {lab=t5b}
N 2940 1500 2980 1500 {lab=t5b}
N 2850 1470 2850 1300 {lab=vdd}
N 2850 1500 2890 1500 {lab=vdd}
N 2890 1500 2890 1300 {lab=vdd}
N 2850 1730 2850 1920 {lab=vss}
N 2850 1700 2890 1700 {lab=vss}
N 2890 1700 2890 1920 {lab=vss}
N 2980 1460 2980 1400 {lab=pb}
N 3020 1370 3020 1300 {lab=vdd}
N 3020 1400 3060 1400 {lab=vdd}
N 3060 1400 3060 1300 {lab=vdd}
N 3020 1430 3020 1470 {lab=c5}
N 3020 1500 3060 1500 {lab=vdd}
N 3060 1500 3060 1400 {lab=vdd}
N 3020 1530 3020 1580 {lab=s}
N 3020 1670 3020 1620 {lab=kk}
N 3020 1730 3020 1770 {lab=e5}
N 3020 1700 3060 1700 {lab=vss}
N 3060 1700 3060 1800 {lab=vss}
N 2980 1850 2980 1800 {lab=nb}
N 3020 1830 3020 1920 {lab=vss}
N 3020 1800 3060 1800 {lab=vss}
N 3060 1800 3060 1920 {lab=vss}
T {bit 6} 3160 1250 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 3160 1700 0 0 {name=l316 lab=thr6}
C {sky130_fd_pr/pfet_01v8.sym} 3230 1500 0 0 {name=MIP6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3230 1700 0 0 {name=MIN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 1400 0 0 {name=MPU6 W=0.42 L=2 nf=1 mult=64 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1500 0 0 {name=MPS6 W=0.42 L=0.5 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1700 0 0 {name=MNS6 W=0.42 L=0.5 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1800 0 0 {name=MNU6 W=0.42 L=1 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
N 3160 1700 3190 1700 {lab=thr6}
N 3190 1700 3210 1700 {lab=thr6}
N 3210 1700 3210 1500 {lab=thr6}
N 3190 1700 3190 1760 {lab=thr6}
N 3190 1760 3360 1760 {lab=thr6}
N 3360 1760 3360 1700 {lab=thr6}
N 3360 1700 3380 1700 {lab=thr6}
N 3250 1530 3250 1600 {lab=t6b}
N 3250 1600 3250 1670 {lab=t6b}
N 3250 1600 3340 1600 {lab=t6b}
N 3340 1600 3340 1500 {lab=t6b}
N 3340 1500 3380 1500 {lab=t6b}
N 3250 1470 3250 1300 {lab=vdd}
N 3250 1500 3290 1500 {lab=vdd}
N 3290 1500 3290 1300 {lab=vdd}
N 3250 1730 3250 1920 {lab=vss}
N 3250 1700 3290 1700 {lab=vss}
N 3290 1700 3290 1920 {lab=vss}
N 3380 1460 3380 1400 {lab=pb}
N 3420 1370 3420 1300 {lab=vdd}
N 3420 1400 3460 1400 {lab=vdd}
N 3460 1400 3460 1300 {lab=vdd}
N 3420 1430 3420 1470 {lab=c6}
N 3420 1500 3460 1500 {lab=vdd}
N 3460 1500 3460 1400 {lab=vdd}
N 3420 1530 3420 1580 {lab=s}
N 3420 1670 3420 1620 {lab=kk}
N 3420 1730 3420 1770 {lab=e6}
N 3420 1700 3460 1700 {lab=vss}
N 3460 1700 3460 1800 {lab=vss}
N 3380 1850 3380 1800 {lab=nb}
N 3420 1830 3420 1920 {lab=vss}
N 3420 1800 3460 1800 {lab=vss}
N 3460 1800 3460 1920 {lab=vss}
T {MIPk, MINk: minimum inverter for the switch gate} 760 2000 0 0 0.2 0.2 {}
T {MPUk: source units, lvt L=2 for matching (lvt keeps the gate swing after idle small), about 0.1 V of headroom} 760 2020 0 0 0.2 0.2 {}
T {MPSk: source switches, L=0.5 keeps the leakage of the off bits small at 105 C} 760 2040 0 0 0.2 0.2 {}
T {MNSk: sink switches, gate at VDD, so they hold the units' drains near 1 V at every code} 760 2060 0 0 0.2 0.2 {}
T {MNUk: sink units, L=1 for matching, a longer gate wakes too slowly} 760 2080 0 0 0.2 0.2 {}
N 980 1460 1380 1460 {lab=pb}
N 1380 1460 1780 1460 {lab=pb}
N 1780 1460 2180 1460 {lab=pb}
N 2180 1460 2580 1460 {lab=pb}
N 2580 1460 2980 1460 {lab=pb}
N 2980 1460 3380 1460 {lab=pb}
N 980 1850 1380 1850 {lab=nb}
N 1380 1850 1780 1850 {lab=nb}
N 1780 1850 2180 1850 {lab=nb}
N 2180 1850 2580 1850 {lab=nb}
N 2580 1850 2980 1850 {lab=nb}
N 2980 1850 3380 1850 {lab=nb}
N 1020 1580 1420 1580 {lab=s}
N 1420 1580 1820 1580 {lab=s}
N 1820 1580 2220 1580 {lab=s}
N 2220 1580 2620 1580 {lab=s}
N 2620 1580 3020 1580 {lab=s}
N 3020 1580 3420 1580 {lab=s}
N 3420 1580 3920 1580 {lab=s}
N 1020 1620 1420 1620 {lab=kk}
N 1420 1620 1820 1620 {lab=kk}
N 1820 1620 2220 1620 {lab=kk}
N 2220 1620 2620 1620 {lab=kk}
N 2620 1620 3020 1620 {lab=kk}
N 3020 1620 3420 1620 {lab=kk}
N 3420 1620 3700 1620 {lab=kk}
T {sign} 3500 1250 0 0 0.3 0.3 {}
T {thr7=1 sends the source to ap and the sink to an} 3500 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 1400 0 0 {name=MI7P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3560 1500 0 0 {name=MI7N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 1450 0 0 {name=l320 lab=thr7}
C {devices/lab_pin.sym} 3660 1450 0 1 {name=l321 lab=t7b}
N 3500 1450 3540 1450 {lab=thr7}
N 3540 1400 3540 1450 {lab=thr7}
N 3540 1450 3540 1500 {lab=thr7}
N 3580 1430 3580 1450 {lab=t7b}
N 3580 1450 3580 1470 {lab=t7b}
N 3580 1450 3660 1450 {lab=t7b}
N 3580 1370 3580 1300 {lab=vdd}
N 3580 1400 3620 1400 {lab=vdd}
N 3620 1400 3620 1300 {lab=vdd}
N 3580 1530 3580 1920 {lab=vss}
N 3580 1500 3620 1500 {lab=vss}
N 3620 1500 3620 1920 {lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3700 1700 0 0 {name=R5 L=8 model=res_high_po_0p69 spiceprefix=X mult=1}
T {4 k: the sink's drains fall with the code} 3720 1660 0 0 0.2 0.2 {}
T {as the source's do, so the two stay equal} 3720 1680 0 0 0.2 0.2 {}
N 3700 1620 3700 1670 {lab=kk}
C {devices/lab_wire.sym} 3700 1620 0 0 {name=l322 lab=kk}
N 3700 1730 3700 1780 {lab=k}
N 3680 1700 3660 1700 {lab=vss}
N 3660 1700 3660 1920 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1500 0 0 {name=MSP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3840 1500 0 0 {name=l323 lab=t7b}
N 3840 1500 3880 1500 {lab=t7b}
N 3920 1580 3920 1530 {lab=s}
N 3920 1470 3920 1440 {lab=ap}
N 3920 1500 3960 1500 {lab=vdd}
N 3960 1500 3960 1300 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4100 1500 0 0 {name=MSN W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4040 1500 0 0 {name=l324 lab=thr7}
N 4040 1500 4080 1500 {lab=thr7}
N 3920 1580 4120 1580 {lab=s}
C {devices/lab_wire.sym} 4120 1580 0 0 {name=l325 lab=s}
N 4120 1580 4120 1530 {lab=s}
N 4120 1470 4120 1400 {lab=an}
N 4120 1500 4160 1500 {lab=vdd}
N 4160 1500 4160 1300 {lab=vdd}
T {source switches, W=4: 40 mV at full scale; small junctions,} 3840 1540 0 0 0.2 0.2 {}
T {as their bodies draw from vdd while the input common mode settles} 3840 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 1700 0 0 {name=MKNN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4240 1700 0 0 {name=l326 lab=thr7}
N 4240 1700 4280 1700 {lab=thr7}
N 4320 1670 4320 1400 {lab=an}
N 4320 1780 4320 1730 {lab=k}
N 4320 1700 4360 1700 {lab=vss}
N 4360 1700 4360 1920 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1700 0 0 {name=MKNP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4440 1700 0 0 {name=l327 lab=t7b}
N 4440 1700 4480 1700 {lab=t7b}
N 4520 1670 4520 1400 {lab=an}
N 4520 1780 4520 1730 {lab=k}
N 4520 1700 4560 1700 {lab=vdd}
N 4560 1700 4560 1300 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1700 0 0 {name=MKPN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4640 1700 0 0 {name=l328 lab=t7b}
N 4640 1700 4680 1700 {lab=t7b}
N 4720 1670 4720 1440 {lab=ap}
N 4720 1780 4720 1730 {lab=k}
N 4720 1700 4760 1700 {lab=vss}
N 4760 1700 4760 1920 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 1700 0 0 {name=MKPP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4840 1700 0 0 {name=l329 lab=thr7}
N 4840 1700 4880 1700 {lab=thr7}
N 4920 1670 4920 1440 {lab=ap}
N 4920 1780 4920 1730 {lab=k}
N 4920 1700 4960 1700 {lab=vdd}
N 4960 1700 4960 1300 {lab=vdd}
T {sink switches: the transmission gates pass the low leg from 0.8 V} 4240 1820 0 0 0.2 0.2 {}
T {to 1.35 V; W=3 keeps the PMOS junctions small} 4240 1840 0 0 0.2 0.2 {}
N 3700 1780 4320 1780 {lab=k}
N 4320 1780 4520 1780 {lab=k}
N 4520 1780 4720 1780 {lab=k}
N 4720 1780 4920 1780 {lab=k}
C {devices/lab_wire.sym} 4920 1780 0 0 {name=l330 lab=k}
N 3920 1440 4720 1440 {lab=ap}
N 4720 1440 4920 1440 {lab=ap}
N 4920 1440 5050 1440 {lab=ap}
N 5050 1440 5200 1440 {lab=ap}
N 5200 1440 5200 1470 {lab=ap}
C {devices/lab_wire.sym} 5200 1440 0 0 {name=l331 lab=ap}
N 4120 1400 4320 1400 {lab=an}
N 4320 1400 4520 1400 {lab=an}
N 4520 1400 5400 1400 {lab=an}
N 5400 1400 5550 1400 {lab=an}
N 5400 1400 5400 1470 {lab=an}
N 5550 1400 5550 1440 {lab=an}
C {devices/lab_wire.sym} 5550 1400 0 0 {name=l332 lab=an}
T {threshold network around the input common mode} 5000 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5050 1520 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 5050 1440 5050 1490 {lab=ap}
N 5050 1550 5050 1920 {lab=vss}
T {100 fF, keeps the clock kick} 4990 1960 0 0 0.2 0.2 {}
T {on ap and an small} 4990 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 5200 1500 0 0 {name=R3 L=10.5 model=res_high_po_0p69 spiceprefix=X mult=1}
N 5200 1530 5200 1580 {lab=cm}
N 5180 1500 5160 1500 {lab=vss}
N 5160 1500 5160 1920 {lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 5400 1500 0 0 {name=R4 L=10.5 model=res_high_po_0p69 spiceprefix=X mult=1}
N 5400 1530 5400 1580 {lab=cm}
N 5380 1500 5360 1500 {lab=vss}
N 5360 1500 5360 1920 {lab=vss}
T {5.3 k legs: ap - an is the sum of the source and sink} 5180 1320 0 0 0.2 0.2 {}
T {currents times R, about 3.5 mV a code at typical} 5180 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5550 1470 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 5550 1500 5550 1920 {lab=vss}
N 5200 1580 5400 1580 {lab=cm}
N 5400 1580 5700 1580 {lab=cm}
N 5700 1580 5900 1580 {lab=cm}
N 5900 1580 6100 1580 {lab=cm}
C {devices/lab_wire.sym} 6100 1580 0 0 {name=l333 lab=cm}
N 5700 1580 5700 1620 {lab=cm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 1650 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 5700 1680 5700 1920 {lab=vss}
T {200 fF, holds cm against} 5720 1700 0 0 0.2 0.2 {}
T {the kick of the threshold pair} 5720 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 5900 1500 0 0 {name=R1 L=32 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5900 1430 0 0 {name=l334 lab=inp}
N 5900 1430 5900 1470 {lab=inp}
N 5900 1530 5900 1580 {lab=cm}
N 5880 1500 5860 1500 {lab=vss}
N 5860 1500 5860 1920 {lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 6100 1500 0 0 {name=R2 L=32 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 6100 1430 0 0 {name=l335 lab=inn}
N 6100 1430 6100 1470 {lab=inn}
N 6100 1530 6100 1580 {lab=cm}
N 6080 1500 6060 1500 {lab=vss}
N 6060 1500 6060 1920 {lab=vss}
T {100 k each, sense the} 5940 1360 0 0 0.2 0.2 {}
T {input common mode} 5940 1380 0 0 0.2 0.2 {}
N 0 1300 220 1300 {lab=vdd}
N 220 1300 260 1300 {lab=vdd}
N 260 1300 420 1300 {lab=vdd}
N 420 1300 460 1300 {lab=vdd}
N 460 1300 620 1300 {lab=vdd}
N 620 1300 660 1300 {lab=vdd}
N 660 1300 850 1300 {lab=vdd}
N 850 1300 890 1300 {lab=vdd}
N 890 1300 1020 1300 {lab=vdd}
N 1020 1300 1060 1300 {lab=vdd}
N 1060 1300 1250 1300 {lab=vdd}
N 1250 1300 1290 1300 {lab=vdd}
N 1290 1300 1420 1300 {lab=vdd}
N 1420 1300 1460 1300 {lab=vdd}
N 1460 1300 1650 1300 {lab=vdd}
N 1650 1300 1690 1300 {lab=vdd}
N 1690 1300 1820 1300 {lab=vdd}
N 1820 1300 1860 1300 {lab=vdd}
N 1860 1300 2050 1300 {lab=vdd}
N 2050 1300 2090 1300 {lab=vdd}
N 2090 1300 2220 1300 {lab=vdd}
N 2220 1300 2260 1300 {lab=vdd}
N 2260 1300 2450 1300 {lab=vdd}
N 2450 1300 2490 1300 {lab=vdd}
N 2490 1300 2620 1300 {lab=vdd}
N 2620 1300 2660 1300 {lab=vdd}
N 2660 1300 2850 1300 {lab=vdd}
N 2850 1300 2890 1300 {lab=vdd}
N 2890 1300 3020 1300 {lab=vdd}
N 3020 1300 3060 1300 {lab=vdd}
N 3060 1300 3250 1300 {lab=vdd}
N 3250 1300 3290 1300 {lab=vdd}
N 3290 1300 3420 1300 {lab=vdd}
N 3420 1300 3460 1300 {lab=vdd}
N 3460 1300 3580 1300 {lab=vdd}
N 3580 1300 3620 1300 {lab=vdd}
N 3620 1300 3960 1300 {lab=vdd}
N 3960 1300 4160 1300 {lab=vdd}
N 4160 1300 4560 1300 {lab=vdd}
N 4560 1300 4960 1300 {lab=vdd}
N 0 1920 220 1920 {lab=vss}
N 220 1920 260 1920 {lab=vss}
N 260 1920 420 1920 {lab=vss}
N 420 1920 460 1920 {lab=vss}
N 460 1920 620 1920 {lab=vss}
N 620 1920 660 1920 {lab=vss}
N 660 1920 850 1920 {lab=vss}
N 850 1920 890 1920 {lab=vss}
N 890 1920 1020 1920 {lab=vss}
N 1020 1920 1060 1920 {lab=vss}
N 1060 1920 1250 1920 {lab=vss}
N 1250 1920 1290 1920 {lab=vss}
N 1290 1920 1420 1920 {lab=vss}
N 1420 1920 1460 1920 {lab=vss}
N 1460 1920 1650 1920 {lab=vss}
N 1650 1920 1690 1920 {lab=vss}
N 1690 1920 1820 1920 {lab=vss}
N 1820 1920 1860 1920 {lab=vss}
N 1860 1920 2050 1920 {lab=vss}
N 2050 1920 2090 1920 {lab=vss}
N 2090 1920 2220 1920 {lab=vss}
N 2220 1920 2260 1920 {lab=vss}
N 2260 1920 2450 1920 {lab=vss}
N 2450 1920 2490 1920 {lab=vss}
N 2490 1920 2620 1920 {lab=vss}
N 2620 1920 2660 1920 {lab=vss}
N 2660 1920 2850 1920 {lab=vss}
N 2850 1920 2890 1920 {lab=vss}
N 2890 1920 3020 1920 {lab=vss}
N 3020 1920 3060 1920 {lab=vss}
N 3060 1920 3250 1920 {lab=vss}
N 3250 1920 3290 1920 {lab=vss}
N 3290 1920 3420 1920 {lab=vss}
N 3420 1920 3460 1920 {lab=vss}
N 3460 1920 3580 1920 {lab=vss}
N 3580 1920 3620 1920 {lab=vss}
N 3620 1920 3660 1920 {lab=vss}
N 3660 1920 4360 1920 {lab=vss}
N 4360 1920 4760 1920 {lab=vss}
N 4760 1920 5050 1920 {lab=vss}
N 5050 1920 5160 1920 {lab=vss}
N 5160 1920 5360 1920 {lab=vss}
N 5360 1920 5550 1920 {lab=vss}
N 5550 1920 5700 1920 {lab=vss}
N 5700 1920 5860 1920 {lab=vss}
N 5860 1920 6060 1920 {lab=vss}
