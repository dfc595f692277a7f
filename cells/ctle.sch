v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pseudo-differential CTLE, source degenerated} -400 -380 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=dq}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=vref}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=preset2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=preset1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=preset0}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=half}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=cap4}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=cap3}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=cap2}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=cap1}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=cap0}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=nbias}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=en}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=vss}
T {loads} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 140 0 0 {name=R1p0 L=3.57 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 110 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 170 0 0 {name=l2 lab=outp}
C {devices/lab_pin.sym} -20 140 0 0 {name=l3 lab=vss}
T {load 1.1k, two in parallel} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 303 140 0 0 {name=R1p1 L=3.57 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 303 110 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 303 170 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 283 140 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 463 140 0 0 {name=R2p L=3.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 463 110 0 0 {name=l7 lab=outp}
C {devices/lab_pin.sym} 463 170 0 0 {name=l8 lab=cmp}
C {devices/lab_pin.sym} 443 140 0 0 {name=l9 lab=vss}
T {2.4k to vss, with R1 sets the common mode near 0.69 VDD} 503 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 934 140 0 0 {name=M2p W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 954 110 0 0 {name=l10 lab=cmp}
C {devices/lab_pin.sym} 954 170 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 914 140 0 0 {name=l12 lab=en}
C {devices/lab_pin.sym} 954 140 0 0 {name=l13 lab=vss}
T {cuts the divider current in idle} 994 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1278 140 0 0 {name=R1n0 L=3.57 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1278 110 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 1278 170 0 0 {name=l15 lab=outn}
C {devices/lab_pin.sym} 1258 140 0 0 {name=l16 lab=vss}
T {load 1.1k, two in parallel} 1318 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1581 140 0 0 {name=R1n1 L=3.57 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1581 110 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1581 170 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 1561 140 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1741 140 0 0 {name=R2n L=3.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1741 110 0 0 {name=l20 lab=outn}
C {devices/lab_pin.sym} 1741 170 0 0 {name=l21 lab=cmn}
C {devices/lab_pin.sym} 1721 140 0 0 {name=l22 lab=vss}
T {2.4k to vss, with R1 sets the common mode near 0.69 VDD} 1781 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M2n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=cmn}
C {devices/lab_pin.sym} 20 390 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} -20 360 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 20 360 0 0 {name=l26 lab=vss}
T {cuts the divider current in idle} 60 320 0 0 0.2 0.2 {}
T {PMOS current sources} 2800 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 140 0 0 {name=MPp W=54 L=0.25 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 110 0 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l278 lab=outp}
C {devices/lab_pin.sym} 2780 140 0 0 {name=l279 lab=pb}
C {devices/lab_pin.sym} 2820 140 0 0 {name=l280 lab=vdd}
T {18 x 20 uA, most of the tail current} 2860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 140 0 0 {name=MPn W=54 L=0.25 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 110 0 0 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 3420 170 0 0 {name=l282 lab=outn}
C {devices/lab_pin.sym} 3380 140 0 0 {name=l283 lab=pb}
C {devices/lab_pin.sym} 3420 140 0 0 {name=l284 lab=vdd}
T {matched to MPp} 3460 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MPB W=6 L=0.25 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l286 lab=pb}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l287 lab=pb}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l288 lab=vdd}
T {diode, two units of the source} 2860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MNB W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l289 lab=pb}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l290 lab=nbb}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l291 lab=nbias}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l292 lab=vss}
T {two fingers of the tail unit, 40 uA} 3260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 400 0 0 {name=MEB W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 370 0 0 {name=l293 lab=nbb}
C {devices/lab_pin.sym} 3820 430 0 0 {name=l294 lab=vss}
C {devices/lab_pin.sym} 3780 400 0 0 {name=l295 lab=en}
C {devices/lab_pin.sym} 3820 400 0 0 {name=l296 lab=vss}
T {idle switch at the current density of MEp, lets pb rise and the sources close} 3860 360 0 0 0.2 0.2 {}
T {input pair} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 760 0 0 {name=M1p W=5 L=0.25 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 20 790 0 0 {name=l28 lab=sp}
C {devices/lab_pin.sym} -20 760 0 0 {name=l29 lab=dq}
C {devices/lab_pin.sym} 20 760 0 0 {name=l30 lab=vss}
T {0.42 mA, narrow and L=0.25 so that its gate-source voltage keeps it saturated with dq at VDDQ, two units placed ABBA with M1n} 60 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 393 760 0 0 {name=M1n W=5 L=0.25 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 413 730 0 0 {name=l31 lab=outp}
C {devices/lab_pin.sym} 413 790 0 0 {name=l32 lab=sn}
C {devices/lab_pin.sym} 373 760 0 0 {name=l33 lab=vref}
C {devices/lab_pin.sym} 413 760 0 0 {name=l34 lab=vss}
T {matched to M1p} 453 720 0 0 0.2 0.2 {}
T {fixed degeneration, not bypassed} 0 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1160 0 0 {name=RFp0 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l35 lab=sp}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l36 lab=tp}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l37 lab=vss}
T {250 ohm fixed degeneration, the input device 1/gm adds the rest} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 506 1160 0 0 {name=RFp1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 506 1130 0 0 {name=l38 lab=sp}
C {devices/lab_pin.sym} 506 1190 0 0 {name=l39 lab=tp}
C {devices/lab_pin.sym} 486 1160 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 666 1160 0 0 {name=RFp2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 666 1130 0 0 {name=l41 lab=sp}
C {devices/lab_pin.sym} 666 1190 0 0 {name=l42 lab=tp}
C {devices/lab_pin.sym} 646 1160 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 826 1160 0 0 {name=RFp3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 826 1130 0 0 {name=l44 lab=sp}
C {devices/lab_pin.sym} 826 1190 0 0 {name=l45 lab=tp}
C {devices/lab_pin.sym} 806 1160 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 986 1160 0 0 {name=RFn0 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 986 1130 0 0 {name=l47 lab=sn}
C {devices/lab_pin.sym} 986 1190 0 0 {name=l48 lab=tn}
C {devices/lab_pin.sym} 966 1160 0 0 {name=l49 lab=vss}
T {250 ohm fixed degeneration, the input device 1/gm adds the rest} 1026 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1492 1160 0 0 {name=RFn1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1492 1130 0 0 {name=l50 lab=sn}
C {devices/lab_pin.sym} 1492 1190 0 0 {name=l51 lab=tn}
C {devices/lab_pin.sym} 1472 1160 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1652 1160 0 0 {name=RFn2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1652 1130 0 0 {name=l53 lab=sn}
C {devices/lab_pin.sym} 1652 1190 0 0 {name=l54 lab=tn}
C {devices/lab_pin.sym} 1632 1160 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1812 1160 0 0 {name=RFn3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1812 1130 0 0 {name=l56 lab=sn}
C {devices/lab_pin.sym} 1812 1190 0 0 {name=l57 lab=tn}
C {devices/lab_pin.sym} 1792 1160 0 0 {name=l58 lab=vss}
T {tails and idle switches} 0 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MEp W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l59 lab=sp}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l60 lab=dtp}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l62 lab=vss}
T {idle switch, wide, since the tail has only 50 mV to spare at slow} 60 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 337 1560 0 0 {name=MTp W=84 L=1 nf=21 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 357 1530 0 0 {name=l63 lab=dtp}
C {devices/lab_pin.sym} 357 1590 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 317 1560 0 0 {name=l65 lab=nbias}
C {devices/lab_pin.sym} 357 1560 0 0 {name=l66 lab=vss}
T {tail, 21 fingers of the W=4 L=1 unit, 21 x 20 uA} 397 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 793 1560 0 0 {name=MEn W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 813 1530 0 0 {name=l67 lab=sn}
C {devices/lab_pin.sym} 813 1590 0 0 {name=l68 lab=dtn}
C {devices/lab_pin.sym} 773 1560 0 0 {name=l69 lab=en}
C {devices/lab_pin.sym} 813 1560 0 0 {name=l70 lab=vss}
T {idle switch, wide, since the tail has only 50 mV to spare at slow} 853 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1130 1560 0 0 {name=MTn W=84 L=1 nf=21 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 1530 0 0 {name=l71 lab=dtn}
C {devices/lab_pin.sym} 1150 1590 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1110 1560 0 0 {name=l73 lab=nbias}
C {devices/lab_pin.sym} 1150 1560 0 0 {name=l74 lab=vss}
T {tail, 21 fingers of the W=4 L=1 unit, 21 x 20 uA} 1190 1520 0 0 0.2 0.2 {}
T {control inverters} 0 1820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1960 0 0 {name=MIP0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l76 lab=p0b}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l77 lab=preset0}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l78 lab=vdd}
T {inverter for a bypass gate} 60 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 302 1960 0 0 {name=MIN0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 322 1930 0 0 {name=l79 lab=p0b}
C {devices/lab_pin.sym} 322 1990 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 282 1960 0 0 {name=l81 lab=preset0}
C {devices/lab_pin.sym} 322 1960 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 462 1960 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 482 1930 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 482 1990 0 0 {name=l84 lab=p1b}
C {devices/lab_pin.sym} 442 1960 0 0 {name=l85 lab=preset1}
C {devices/lab_pin.sym} 482 1960 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 622 1960 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 642 1930 0 0 {name=l87 lab=p1b}
C {devices/lab_pin.sym} 642 1990 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 602 1960 0 0 {name=l89 lab=preset1}
C {devices/lab_pin.sym} 642 1960 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 782 1960 0 0 {name=MIP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 802 1930 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 802 1990 0 0 {name=l92 lab=p2b}
C {devices/lab_pin.sym} 762 1960 0 0 {name=l93 lab=preset2}
C {devices/lab_pin.sym} 802 1960 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 942 1960 0 0 {name=MIN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 962 1930 0 0 {name=l95 lab=p2b}
C {devices/lab_pin.sym} 962 1990 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 922 1960 0 0 {name=l97 lab=preset2}
C {devices/lab_pin.sym} 962 1960 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1102 1960 0 0 {name=MIP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1122 1930 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1122 1990 0 0 {name=l100 lab=hb}
C {devices/lab_pin.sym} 1082 1960 0 0 {name=l101 lab=half}
C {devices/lab_pin.sym} 1122 1960 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1262 1960 0 0 {name=MIN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1282 1930 0 0 {name=l103 lab=hb}
C {devices/lab_pin.sym} 1282 1990 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1242 1960 0 0 {name=l105 lab=half}
C {devices/lab_pin.sym} 1282 1960 0 0 {name=l106 lab=vss}
T {degeneration chain ca, tp to cm} 0 2220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 2360 0 0 {name=RMca0 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l107 lab=tp}
C {devices/lab_pin.sym} 0 2390 0 0 {name=l108 lab=ca0}
C {devices/lab_pin.sym} -20 2360 0 0 {name=l109 lab=vss}
T {125 ohm, eight in parallel, lowest preset} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 387 2360 0 0 {name=RMca1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 387 2330 0 0 {name=l110 lab=tp}
C {devices/lab_pin.sym} 387 2390 0 0 {name=l111 lab=ca0}
C {devices/lab_pin.sym} 367 2360 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 547 2360 0 0 {name=RMca2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 547 2330 0 0 {name=l113 lab=tp}
C {devices/lab_pin.sym} 547 2390 0 0 {name=l114 lab=ca0}
C {devices/lab_pin.sym} 527 2360 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 707 2360 0 0 {name=RMca3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 707 2330 0 0 {name=l116 lab=tp}
C {devices/lab_pin.sym} 707 2390 0 0 {name=l117 lab=ca0}
C {devices/lab_pin.sym} 687 2360 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 867 2360 0 0 {name=RMca4 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 867 2330 0 0 {name=l119 lab=tp}
C {devices/lab_pin.sym} 867 2390 0 0 {name=l120 lab=ca0}
C {devices/lab_pin.sym} 847 2360 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1027 2360 0 0 {name=RMca5 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1027 2330 0 0 {name=l122 lab=tp}
C {devices/lab_pin.sym} 1027 2390 0 0 {name=l123 lab=ca0}
C {devices/lab_pin.sym} 1007 2360 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1187 2360 0 0 {name=RMca6 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1187 2330 0 0 {name=l125 lab=tp}
C {devices/lab_pin.sym} 1187 2390 0 0 {name=l126 lab=ca0}
C {devices/lab_pin.sym} 1167 2360 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1347 2360 0 0 {name=RMca7 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1347 2330 0 0 {name=l128 lab=tp}
C {devices/lab_pin.sym} 1347 2390 0 0 {name=l129 lab=ca0}
C {devices/lab_pin.sym} 1327 2360 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1507 2360 0 0 {name=RSca00 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1507 2330 0 0 {name=l131 lab=ca0}
C {devices/lab_pin.sym} 1507 2390 0 0 {name=l132 lab=ca1}
C {devices/lab_pin.sym} 1487 2360 0 0 {name=l133 lab=vss}
T {preset0 step, 4 in parallel, bypass Ron added} 1547 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1922 2360 0 0 {name=RSca01 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1922 2330 0 0 {name=l134 lab=ca0}
C {devices/lab_pin.sym} 1922 2390 0 0 {name=l135 lab=ca1}
C {devices/lab_pin.sym} 1902 2360 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2082 2360 0 0 {name=RSca02 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2082 2330 0 0 {name=l137 lab=ca0}
C {devices/lab_pin.sym} 2082 2390 0 0 {name=l138 lab=ca1}
C {devices/lab_pin.sym} 2062 2360 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 2580 0 0 {name=RSca03 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2550 0 0 {name=l140 lab=ca0}
C {devices/lab_pin.sym} 0 2610 0 0 {name=l141 lab=ca1}
C {devices/lab_pin.sym} -20 2580 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 2580 0 0 {name=MBca0 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 2550 0 0 {name=l143 lab=ca0}
C {devices/lab_pin.sym} 180 2610 0 0 {name=l144 lab=ca1}
C {devices/lab_pin.sym} 140 2580 0 0 {name=l145 lab=p0b}
C {devices/lab_pin.sym} 180 2580 0 0 {name=l146 lab=vss}
T {bypass, about 50 ohm on} 220 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 441 2580 0 0 {name=RSca10 L=1.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 441 2550 0 0 {name=l147 lab=ca1}
C {devices/lab_pin.sym} 441 2610 0 0 {name=l148 lab=ca2}
C {devices/lab_pin.sym} 421 2580 0 0 {name=l149 lab=vss}
T {preset1 step, 2 in parallel, bypass Ron added} 481 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 856 2580 0 0 {name=RSca11 L=1.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 856 2550 0 0 {name=l150 lab=ca1}
C {devices/lab_pin.sym} 856 2610 0 0 {name=l151 lab=ca2}
C {devices/lab_pin.sym} 836 2580 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1016 2580 0 0 {name=MBca1 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1036 2550 0 0 {name=l153 lab=ca1}
C {devices/lab_pin.sym} 1036 2610 0 0 {name=l154 lab=ca2}
C {devices/lab_pin.sym} 996 2580 0 0 {name=l155 lab=p1b}
C {devices/lab_pin.sym} 1036 2580 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1176 2580 0 0 {name=RSca20 L=1.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1176 2550 0 0 {name=l157 lab=ca2}
C {devices/lab_pin.sym} 1176 2610 0 0 {name=l158 lab=cm}
C {devices/lab_pin.sym} 1156 2580 0 0 {name=l159 lab=vss}
T {preset2 step, 1 in parallel, bypass Ron added} 1216 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1591 2580 0 0 {name=MBca2 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1611 2550 0 0 {name=l160 lab=ca2}
C {devices/lab_pin.sym} 1611 2610 0 0 {name=l161 lab=cm}
C {devices/lab_pin.sym} 1571 2580 0 0 {name=l162 lab=p2b}
C {devices/lab_pin.sym} 1611 2580 0 0 {name=l163 lab=vss}
T {degeneration chain cb, cm to tn} 0 2840 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 2980 0 0 {name=RMcb0 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2950 0 0 {name=l164 lab=cm}
C {devices/lab_pin.sym} 0 3010 0 0 {name=l165 lab=cb0}
C {devices/lab_pin.sym} -20 2980 0 0 {name=l166 lab=vss}
T {125 ohm, eight in parallel, lowest preset} 40 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 387 2980 0 0 {name=RMcb1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 387 2950 0 0 {name=l167 lab=cm}
C {devices/lab_pin.sym} 387 3010 0 0 {name=l168 lab=cb0}
C {devices/lab_pin.sym} 367 2980 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 547 2980 0 0 {name=RMcb2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 547 2950 0 0 {name=l170 lab=cm}
C {devices/lab_pin.sym} 547 3010 0 0 {name=l171 lab=cb0}
C {devices/lab_pin.sym} 527 2980 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 707 2980 0 0 {name=RMcb3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 707 2950 0 0 {name=l173 lab=cm}
C {devices/lab_pin.sym} 707 3010 0 0 {name=l174 lab=cb0}
C {devices/lab_pin.sym} 687 2980 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 867 2980 0 0 {name=RMcb4 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 867 2950 0 0 {name=l176 lab=cm}
C {devices/lab_pin.sym} 867 3010 0 0 {name=l177 lab=cb0}
C {devices/lab_pin.sym} 847 2980 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1027 2980 0 0 {name=RMcb5 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1027 2950 0 0 {name=l179 lab=cm}
C {devices/lab_pin.sym} 1027 3010 0 0 {name=l180 lab=cb0}
C {devices/lab_pin.sym} 1007 2980 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1187 2980 0 0 {name=RMcb6 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1187 2950 0 0 {name=l182 lab=cm}
C {devices/lab_pin.sym} 1187 3010 0 0 {name=l183 lab=cb0}
C {devices/lab_pin.sym} 1167 2980 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1347 2980 0 0 {name=RMcb7 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1347 2950 0 0 {name=l185 lab=cm}
C {devices/lab_pin.sym} 1347 3010 0 0 {name=l186 lab=cb0}
C {devices/lab_pin.sym} 1327 2980 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1507 2980 0 0 {name=RScb00 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1507 2950 0 0 {name=l188 lab=cb0}
C {devices/lab_pin.sym} 1507 3010 0 0 {name=l189 lab=cb1}
C {devices/lab_pin.sym} 1487 2980 0 0 {name=l190 lab=vss}
T {preset0 step, 4 in parallel, bypass Ron added} 1547 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1922 2980 0 0 {name=RScb01 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1922 2950 0 0 {name=l191 lab=cb0}
C {devices/lab_pin.sym} 1922 3010 0 0 {name=l192 lab=cb1}
C {devices/lab_pin.sym} 1902 2980 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2082 2980 0 0 {name=RScb02 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2082 2950 0 0 {name=l194 lab=cb0}
C {devices/lab_pin.sym} 2082 3010 0 0 {name=l195 lab=cb1}
C {devices/lab_pin.sym} 2062 2980 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 3200 0 0 {name=RScb03 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3170 0 0 {name=l197 lab=cb0}
C {devices/lab_pin.sym} 0 3230 0 0 {name=l198 lab=cb1}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 3200 0 0 {name=MBcb0 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 3170 0 0 {name=l200 lab=cb0}
C {devices/lab_pin.sym} 180 3230 0 0 {name=l201 lab=cb1}
C {devices/lab_pin.sym} 140 3200 0 0 {name=l202 lab=p0b}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l203 lab=vss}
T {bypass, about 50 ohm on} 220 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 441 3200 0 0 {name=RScb10 L=1.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 441 3170 0 0 {name=l204 lab=cb1}
C {devices/lab_pin.sym} 441 3230 0 0 {name=l205 lab=cb2}
C {devices/lab_pin.sym} 421 3200 0 0 {name=l206 lab=vss}
T {preset1 step, 2 in parallel, bypass Ron added} 481 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 856 3200 0 0 {name=RScb11 L=1.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 856 3170 0 0 {name=l207 lab=cb1}
C {devices/lab_pin.sym} 856 3230 0 0 {name=l208 lab=cb2}
C {devices/lab_pin.sym} 836 3200 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1016 3200 0 0 {name=MBcb1 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1036 3170 0 0 {name=l210 lab=cb1}
C {devices/lab_pin.sym} 1036 3230 0 0 {name=l211 lab=cb2}
C {devices/lab_pin.sym} 996 3200 0 0 {name=l212 lab=p1b}
C {devices/lab_pin.sym} 1036 3200 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1176 3200 0 0 {name=RScb20 L=1.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1176 3170 0 0 {name=l214 lab=cb2}
C {devices/lab_pin.sym} 1176 3230 0 0 {name=l215 lab=tn}
C {devices/lab_pin.sym} 1156 3200 0 0 {name=l216 lab=vss}
T {preset2 step, 1 in parallel, bypass Ron added} 1216 3180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1591 3200 0 0 {name=MBcb2 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1611 3170 0 0 {name=l217 lab=cb2}
C {devices/lab_pin.sym} 1611 3230 0 0 {name=l218 lab=tn}
C {devices/lab_pin.sym} 1571 3200 0 0 {name=l219 lab=p2b}
C {devices/lab_pin.sym} 1611 3200 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1751 3200 0 0 {name=MH W=40 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1771 3170 0 0 {name=l221 lab=cm}
C {devices/lab_pin.sym} 1771 3230 0 0 {name=l222 lab=tn}
C {devices/lab_pin.sym} 1731 3200 0 0 {name=l223 lab=hb}
C {devices/lab_pin.sym} 1771 3200 0 0 {name=l224 lab=vss}
T {shorts chain B unless half=1} 1811 3160 0 0 0.2 0.2 {}
T {MIM bank} 0 3460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3600 0 0 {name=CFp model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 3570 0 0 {name=l225 lab=tp}
C {devices/lab_pin.sym} 0 3630 0 0 {name=l226 lab=kfp}
T {16 fixed units of 3.45 um, the replica bank's rule} 40 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 198 3600 0 0 {name=CFn model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 198 3570 0 0 {name=l227 lab=tn}
C {devices/lab_pin.sym} 198 3630 0 0 {name=l228 lab=kfn}
C {sky130_fd_pr/nfet_01v8.sym} 358 3600 0 0 {name=MKF W=12 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 378 3570 0 0 {name=l229 lab=kfp}
C {devices/lab_pin.sym} 378 3630 0 0 {name=l230 lab=kfn}
C {devices/lab_pin.sym} 338 3600 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 378 3600 0 0 {name=l232 lab=vss}
T {always on, same series switch as the groups} 418 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 779 3600 0 0 {name=C0p model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 779 3570 0 0 {name=l233 lab=tp}
C {devices/lab_pin.sym} 779 3630 0 0 {name=l234 lab=k0p}
T {1 unit} 819 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 939 3600 0 0 {name=C0n model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 939 3570 0 0 {name=l235 lab=tn}
C {devices/lab_pin.sym} 939 3630 0 0 {name=l236 lab=k0n}
C {sky130_fd_pr/nfet_01v8.sym} 1099 3600 0 0 {name=MK0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1119 3570 0 0 {name=l237 lab=k0p}
C {devices/lab_pin.sym} 1119 3630 0 0 {name=l238 lab=k0n}
C {devices/lab_pin.sym} 1079 3600 0 0 {name=l239 lab=cap0}
C {devices/lab_pin.sym} 1119 3600 0 0 {name=l240 lab=vss}
T {W scaled with the group, Ron x C near 20 ps} 1159 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 3600 0 0 {name=C1p model=cap_mim_m3_1 W=3.45 L=3.45 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1520 3570 0 0 {name=l241 lab=tp}
C {devices/lab_pin.sym} 1520 3630 0 0 {name=l242 lab=k1p}
T {2 units} 1560 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 3600 0 0 {name=C1n model=cap_mim_m3_1 W=3.45 L=3.45 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1680 3570 0 0 {name=l243 lab=tn}
C {devices/lab_pin.sym} 1680 3630 0 0 {name=l244 lab=k1n}
C {sky130_fd_pr/nfet_01v8.sym} 1840 3600 0 0 {name=MK1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 3570 0 0 {name=l245 lab=k1p}
C {devices/lab_pin.sym} 1860 3630 0 0 {name=l246 lab=k1n}
C {devices/lab_pin.sym} 1820 3600 0 0 {name=l247 lab=cap1}
C {devices/lab_pin.sym} 1860 3600 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3600 0 0 {name=C2p model=cap_mim_m3_1 W=3.45 L=3.45 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2000 3570 0 0 {name=l249 lab=tp}
C {devices/lab_pin.sym} 2000 3630 0 0 {name=l250 lab=k2p}
T {4 units} 2040 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 3600 0 0 {name=C2n model=cap_mim_m3_1 W=3.45 L=3.45 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2160 3570 0 0 {name=l251 lab=tn}
C {devices/lab_pin.sym} 2160 3630 0 0 {name=l252 lab=k2n}
C {sky130_fd_pr/nfet_01v8.sym} 0 3820 0 0 {name=MK2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3790 0 0 {name=l253 lab=k2p}
C {devices/lab_pin.sym} 20 3850 0 0 {name=l254 lab=k2n}
C {devices/lab_pin.sym} -20 3820 0 0 {name=l255 lab=cap2}
C {devices/lab_pin.sym} 20 3820 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 3820 0 0 {name=C3p model=cap_mim_m3_1 W=3.45 L=3.45 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 160 3790 0 0 {name=l257 lab=tp}
C {devices/lab_pin.sym} 160 3850 0 0 {name=l258 lab=k3p}
T {8 units} 200 3800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 3820 0 0 {name=C3n model=cap_mim_m3_1 W=3.45 L=3.45 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3790 0 0 {name=l259 lab=tn}
C {devices/lab_pin.sym} 320 3850 0 0 {name=l260 lab=k3n}
C {sky130_fd_pr/nfet_01v8.sym} 480 3820 0 0 {name=MK3 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3790 0 0 {name=l261 lab=k3p}
C {devices/lab_pin.sym} 500 3850 0 0 {name=l262 lab=k3n}
C {devices/lab_pin.sym} 460 3820 0 0 {name=l263 lab=cap3}
C {devices/lab_pin.sym} 500 3820 0 0 {name=l264 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 3820 0 0 {name=C4p model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 640 3790 0 0 {name=l265 lab=tp}
C {devices/lab_pin.sym} 640 3850 0 0 {name=l266 lab=k4p}
T {16 units} 680 3800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3820 0 0 {name=C4n model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 800 3790 0 0 {name=l267 lab=tn}
C {devices/lab_pin.sym} 800 3850 0 0 {name=l268 lab=k4n}
C {sky130_fd_pr/nfet_01v8.sym} 960 3820 0 0 {name=MK4 W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3790 0 0 {name=l269 lab=k4p}
C {devices/lab_pin.sym} 980 3850 0 0 {name=l270 lab=k4n}
C {devices/lab_pin.sym} 940 3820 0 0 {name=l271 lab=cap4}
C {devices/lab_pin.sym} 980 3820 0 0 {name=l272 lab=vss}
