v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dfe_sel: loop-unrolled one-tap DFE selection} -400 -500 0 0 0.5 0.5 {}
T {Even decision de(n) = do(n-1) ? ep(n) : en(n), odd do(n) = de(n) ? op(n) : on(n).} -400 -420 0 0 0.25 0.25 {}
T {force[1:0]: 00 unrolled, 01 and 11 p slicers, 10 n slicers.} -400 -380 0 0 0.25 0.25 {}
T {de is held while clk is low and do while clkb is low, for the demux to sample on the opposite edge.} -400 -340 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ep}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=op}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=on}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=clkb}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=force1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=force0}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=de}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=do}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vss}
T {force decode} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 170 0 0 {name=l2 lab=force1_b}
C {devices/lab_pin.sym} -20 140 0 0 {name=l3 lab=force1}
C {devices/lab_pin.sym} 20 140 0 0 {name=l4 lab=vdd}
T {static control, minimum} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 281 140 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 301 110 0 0 {name=l5 lab=force1_b}
C {devices/lab_pin.sym} 301 170 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 261 140 0 0 {name=l7 lab=force1}
C {devices/lab_pin.sym} 301 140 0 0 {name=l8 lab=vss}
T {static control, minimum} 341 100 0 0 0.2 0.2 {}
T {even select from the previous odd decision} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l9 lab=even_sel_b}
C {devices/lab_pin.sym} 20 570 0 0 {name=l10 lab=even_aoin}
C {devices/lab_pin.sym} -20 540 0 0 {name=l11 lab=force1_b}
C {devices/lab_pin.sym} 20 540 0 0 {name=l12 lab=vss}
T {ready half a UI early, minimum} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 540 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 350 510 0 0 {name=l13 lab=even_aoin}
C {devices/lab_pin.sym} 350 570 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 310 540 0 0 {name=l15 lab=do}
C {devices/lab_pin.sym} 350 540 0 0 {name=l16 lab=vss}
T {ready half a UI early, minimum} 390 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 540 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 510 0 0 {name=l17 lab=even_sel_b}
C {devices/lab_pin.sym} 680 570 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 640 540 0 0 {name=l19 lab=force0}
C {devices/lab_pin.sym} 680 540 0 0 {name=l20 lab=vss}
T {ready half a UI early, minimum} 720 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 990 540 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1010 510 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1010 570 0 0 {name=l22 lab=even_aoip}
C {devices/lab_pin.sym} 970 540 0 0 {name=l23 lab=force0}
C {devices/lab_pin.sym} 1010 540 0 0 {name=l24 lab=vdd}
T {ready half a UI early, minimum} 1050 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 540 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 510 0 0 {name=l25 lab=even_aoip}
C {devices/lab_pin.sym} 1340 570 0 0 {name=l26 lab=even_sel_b}
C {devices/lab_pin.sym} 1300 540 0 0 {name=l27 lab=force1_b}
C {devices/lab_pin.sym} 1340 540 0 0 {name=l28 lab=vdd}
T {ready half a UI early, minimum} 1380 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 540 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 510 0 0 {name=l29 lab=even_aoip}
C {devices/lab_pin.sym} 1670 570 0 0 {name=l30 lab=even_sel_b}
C {devices/lab_pin.sym} 1630 540 0 0 {name=l31 lab=do}
C {devices/lab_pin.sym} 1670 540 0 0 {name=l32 lab=vdd}
T {ready half a UI early, minimum} 1710 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 540 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 510 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l34 lab=even_sel}
C {devices/lab_pin.sym} 1960 540 0 0 {name=l35 lab=even_sel_b}
C {devices/lab_pin.sym} 2000 540 0 0 {name=l36 lab=vdd}
T {drives two mux gates} 2040 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 0 {name=l37 lab=even_sel}
C {devices/lab_pin.sym} 20 790 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} -20 760 0 0 {name=l39 lab=even_sel_b}
C {devices/lab_pin.sym} 20 760 0 0 {name=l40 lab=vss}
T {drives two mux gates} 60 720 0 0 0.2 0.2 {}
T {even select gated by clk} 0 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1160 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l42 lab=even_p_on_b}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l44 lab=vdd}
T {closes fast through the parallel pfets} 60 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 386 1160 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 406 1130 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 406 1190 0 0 {name=l46 lab=even_p_on_b}
C {devices/lab_pin.sym} 366 1160 0 0 {name=l47 lab=even_sel}
C {devices/lab_pin.sym} 406 1160 0 0 {name=l48 lab=vdd}
T {closes fast through the parallel pfets} 446 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 772 1160 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 792 1130 0 0 {name=l49 lab=even_p_on_b}
C {devices/lab_pin.sym} 792 1190 0 0 {name=l50 lab=even_pgn}
C {devices/lab_pin.sym} 752 1160 0 0 {name=l51 lab=clk}
C {devices/lab_pin.sym} 792 1160 0 0 {name=l52 lab=vss}
T {closes fast through the parallel pfets} 832 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1158 1160 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1178 1130 0 0 {name=l53 lab=even_pgn}
C {devices/lab_pin.sym} 1178 1190 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1138 1160 0 0 {name=l55 lab=even_sel}
C {devices/lab_pin.sym} 1178 1160 0 0 {name=l56 lab=vss}
T {closes fast through the parallel pfets} 1218 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1544 1160 0 0 {name=M15 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1564 1130 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1564 1190 0 0 {name=l58 lab=even_pnp}
C {devices/lab_pin.sym} 1524 1160 0 0 {name=l59 lab=clkb}
C {devices/lab_pin.sym} 1564 1160 0 0 {name=l60 lab=vdd}
T {closes fast through the parallel nfets} 1604 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1930 1160 0 0 {name=M16 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1950 1130 0 0 {name=l61 lab=even_pnp}
C {devices/lab_pin.sym} 1950 1190 0 0 {name=l62 lab=even_p_on}
C {devices/lab_pin.sym} 1910 1160 0 0 {name=l63 lab=even_sel_b}
C {devices/lab_pin.sym} 1950 1160 0 0 {name=l64 lab=vdd}
T {closes fast through the parallel nfets} 1990 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1380 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l65 lab=even_p_on}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} -20 1380 0 0 {name=l67 lab=clkb}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l68 lab=vss}
T {closes fast through the parallel nfets} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 386 1380 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 406 1350 0 0 {name=l69 lab=even_p_on}
C {devices/lab_pin.sym} 406 1410 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 366 1380 0 0 {name=l71 lab=even_sel_b}
C {devices/lab_pin.sym} 406 1380 0 0 {name=l72 lab=vss}
T {closes fast through the parallel nfets} 446 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 772 1380 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 792 1350 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 792 1410 0 0 {name=l74 lab=even_n_on_b}
C {devices/lab_pin.sym} 752 1380 0 0 {name=l75 lab=clk}
C {devices/lab_pin.sym} 792 1380 0 0 {name=l76 lab=vdd}
T {closes fast through the parallel pfets} 832 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1158 1380 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1178 1350 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1178 1410 0 0 {name=l78 lab=even_n_on_b}
C {devices/lab_pin.sym} 1138 1380 0 0 {name=l79 lab=even_sel_b}
C {devices/lab_pin.sym} 1178 1380 0 0 {name=l80 lab=vdd}
T {closes fast through the parallel pfets} 1218 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1544 1380 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1564 1350 0 0 {name=l81 lab=even_n_on_b}
C {devices/lab_pin.sym} 1564 1410 0 0 {name=l82 lab=even_ngn}
C {devices/lab_pin.sym} 1524 1380 0 0 {name=l83 lab=clk}
C {devices/lab_pin.sym} 1564 1380 0 0 {name=l84 lab=vss}
T {closes fast through the parallel pfets} 1604 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1930 1380 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1950 1350 0 0 {name=l85 lab=even_ngn}
C {devices/lab_pin.sym} 1950 1410 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1910 1380 0 0 {name=l87 lab=even_sel_b}
C {devices/lab_pin.sym} 1950 1380 0 0 {name=l88 lab=vss}
T {closes fast through the parallel pfets} 1990 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M23 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l90 lab=even_nnp}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l91 lab=clkb}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l92 lab=vdd}
T {closes fast through the parallel nfets} 60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 386 1600 0 0 {name=M24 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 406 1570 0 0 {name=l93 lab=even_nnp}
C {devices/lab_pin.sym} 406 1630 0 0 {name=l94 lab=even_n_on}
C {devices/lab_pin.sym} 366 1600 0 0 {name=l95 lab=even_sel}
C {devices/lab_pin.sym} 406 1600 0 0 {name=l96 lab=vdd}
T {closes fast through the parallel nfets} 446 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 772 1600 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 792 1570 0 0 {name=l97 lab=even_n_on}
C {devices/lab_pin.sym} 792 1630 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 752 1600 0 0 {name=l99 lab=clkb}
C {devices/lab_pin.sym} 792 1600 0 0 {name=l100 lab=vss}
T {closes fast through the parallel nfets} 832 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1158 1600 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1178 1570 0 0 {name=l101 lab=even_n_on}
C {devices/lab_pin.sym} 1178 1630 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1138 1600 0 0 {name=l103 lab=even_sel}
C {devices/lab_pin.sym} 1178 1600 0 0 {name=l104 lab=vss}
T {closes fast through the parallel nfets} 1218 1560 0 0 0.2 0.2 {}
T {even clocked inverting mux and holder} 0 1860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M27 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l106 lab=even_ep_pu}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l107 lab=even_p_on_b}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l108 lab=vdd}
T {loop path, series pair} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 274 2000 0 0 {name=M28 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 294 1970 0 0 {name=l109 lab=even_ep_pu}
C {devices/lab_pin.sym} 294 2030 0 0 {name=l110 lab=even_store}
C {devices/lab_pin.sym} 254 2000 0 0 {name=l111 lab=ep}
C {devices/lab_pin.sym} 294 2000 0 0 {name=l112 lab=vdd}
T {loop path, series pair} 334 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 548 2000 0 0 {name=M29 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 568 1970 0 0 {name=l113 lab=even_store}
C {devices/lab_pin.sym} 568 2030 0 0 {name=l114 lab=even_ep_pd}
C {devices/lab_pin.sym} 528 2000 0 0 {name=l115 lab=ep}
C {devices/lab_pin.sym} 568 2000 0 0 {name=l116 lab=vss}
T {loop path, series pair} 608 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 822 2000 0 0 {name=M30 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 842 1970 0 0 {name=l117 lab=even_ep_pd}
C {devices/lab_pin.sym} 842 2030 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 802 2000 0 0 {name=l119 lab=even_p_on}
C {devices/lab_pin.sym} 842 2000 0 0 {name=l120 lab=vss}
T {loop path, series pair} 882 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1096 2000 0 0 {name=M31 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1116 1970 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1116 2030 0 0 {name=l122 lab=even_en_pu}
C {devices/lab_pin.sym} 1076 2000 0 0 {name=l123 lab=even_n_on_b}
C {devices/lab_pin.sym} 1116 2000 0 0 {name=l124 lab=vdd}
T {loop path, series pair} 1156 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1370 2000 0 0 {name=M32 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1390 1970 0 0 {name=l125 lab=even_en_pu}
C {devices/lab_pin.sym} 1390 2030 0 0 {name=l126 lab=even_store}
C {devices/lab_pin.sym} 1350 2000 0 0 {name=l127 lab=en}
C {devices/lab_pin.sym} 1390 2000 0 0 {name=l128 lab=vdd}
T {loop path, series pair} 1430 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1644 2000 0 0 {name=M33 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1664 1970 0 0 {name=l129 lab=even_store}
C {devices/lab_pin.sym} 1664 2030 0 0 {name=l130 lab=even_en_pd}
C {devices/lab_pin.sym} 1624 2000 0 0 {name=l131 lab=en}
C {devices/lab_pin.sym} 1664 2000 0 0 {name=l132 lab=vss}
T {loop path, series pair} 1704 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1918 2000 0 0 {name=M34 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1938 1970 0 0 {name=l133 lab=even_en_pd}
C {devices/lab_pin.sym} 1938 2030 0 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1898 2000 0 0 {name=l135 lab=even_n_on}
C {devices/lab_pin.sym} 1938 2000 0 0 {name=l136 lab=vss}
T {loop path, series pair} 1978 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2220 0 0 {name=M35 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l138 lab=de}
C {devices/lab_pin.sym} -20 2220 0 0 {name=l139 lab=even_store}
C {devices/lab_pin.sym} 20 2220 0 0 {name=l140 lab=vdd}
T {drives demux, select, holder and wire} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 379 2220 0 0 {name=M36 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 399 2190 0 0 {name=l141 lab=de}
C {devices/lab_pin.sym} 399 2250 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 359 2220 0 0 {name=l143 lab=even_store}
C {devices/lab_pin.sym} 399 2220 0 0 {name=l144 lab=vss}
T {drives demux, select, holder and wire} 439 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 758 2220 0 0 {name=M37 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 778 2190 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 778 2250 0 0 {name=l146 lab=even_holdtp}
C {devices/lab_pin.sym} 738 2220 0 0 {name=l147 lab=de}
C {devices/lab_pin.sym} 778 2220 0 0 {name=l148 lab=vdd}
T {holder, minimum, loses to the mux} 818 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1109 2220 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1129 2190 0 0 {name=l149 lab=even_holdtp}
C {devices/lab_pin.sym} 1129 2250 0 0 {name=l150 lab=even_store}
C {devices/lab_pin.sym} 1089 2220 0 0 {name=l151 lab=clk}
C {devices/lab_pin.sym} 1129 2220 0 0 {name=l152 lab=vdd}
T {holder, minimum, loses to the mux} 1169 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2220 0 0 {name=M39 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2190 0 0 {name=l153 lab=even_store}
C {devices/lab_pin.sym} 1480 2250 0 0 {name=l154 lab=even_holdtn}
C {devices/lab_pin.sym} 1440 2220 0 0 {name=l155 lab=clkb}
C {devices/lab_pin.sym} 1480 2220 0 0 {name=l156 lab=vss}
T {holder, minimum, loses to the mux} 1520 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1811 2220 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1831 2190 0 0 {name=l157 lab=even_holdtn}
C {devices/lab_pin.sym} 1831 2250 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1791 2220 0 0 {name=l159 lab=de}
C {devices/lab_pin.sym} 1831 2220 0 0 {name=l160 lab=vss}
T {holder, minimum, loses to the mux} 1871 2180 0 0 0.2 0.2 {}
T {odd select from the previous even decision} 0 2480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2620 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l161 lab=odd_sel_b}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l162 lab=odd_aoin}
C {devices/lab_pin.sym} -20 2620 0 0 {name=l163 lab=force1_b}
C {devices/lab_pin.sym} 20 2620 0 0 {name=l164 lab=vss}
T {ready half a UI early, minimum} 60 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 2620 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 350 2590 0 0 {name=l165 lab=odd_aoin}
C {devices/lab_pin.sym} 350 2650 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 310 2620 0 0 {name=l167 lab=de}
C {devices/lab_pin.sym} 350 2620 0 0 {name=l168 lab=vss}
T {ready half a UI early, minimum} 390 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 2620 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2590 0 0 {name=l169 lab=odd_sel_b}
C {devices/lab_pin.sym} 680 2650 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 640 2620 0 0 {name=l171 lab=force0}
C {devices/lab_pin.sym} 680 2620 0 0 {name=l172 lab=vss}
T {ready half a UI early, minimum} 720 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 990 2620 0 0 {name=M44 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1010 2590 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1010 2650 0 0 {name=l174 lab=odd_aoip}
C {devices/lab_pin.sym} 970 2620 0 0 {name=l175 lab=force0}
C {devices/lab_pin.sym} 1010 2620 0 0 {name=l176 lab=vdd}
T {ready half a UI early, minimum} 1050 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2620 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2590 0 0 {name=l177 lab=odd_aoip}
C {devices/lab_pin.sym} 1340 2650 0 0 {name=l178 lab=odd_sel_b}
C {devices/lab_pin.sym} 1300 2620 0 0 {name=l179 lab=force1_b}
C {devices/lab_pin.sym} 1340 2620 0 0 {name=l180 lab=vdd}
T {ready half a UI early, minimum} 1380 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 2620 0 0 {name=M46 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 2590 0 0 {name=l181 lab=odd_aoip}
C {devices/lab_pin.sym} 1670 2650 0 0 {name=l182 lab=odd_sel_b}
C {devices/lab_pin.sym} 1630 2620 0 0 {name=l183 lab=de}
C {devices/lab_pin.sym} 1670 2620 0 0 {name=l184 lab=vdd}
T {ready half a UI early, minimum} 1710 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 2620 0 0 {name=M47 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2590 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2000 2650 0 0 {name=l186 lab=odd_sel}
C {devices/lab_pin.sym} 1960 2620 0 0 {name=l187 lab=odd_sel_b}
C {devices/lab_pin.sym} 2000 2620 0 0 {name=l188 lab=vdd}
T {drives two mux gates} 2040 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2840 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2810 0 0 {name=l189 lab=odd_sel}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l191 lab=odd_sel_b}
C {devices/lab_pin.sym} 20 2840 0 0 {name=l192 lab=vss}
T {drives two mux gates} 60 2800 0 0 0.2 0.2 {}
T {odd select gated by clkb} 0 3100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3240 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3210 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l194 lab=odd_p_on_b}
C {devices/lab_pin.sym} -20 3240 0 0 {name=l195 lab=clkb}
C {devices/lab_pin.sym} 20 3240 0 0 {name=l196 lab=vdd}
T {closes fast through the parallel pfets} 60 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 386 3240 0 0 {name=M50 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 406 3210 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 406 3270 0 0 {name=l198 lab=odd_p_on_b}
C {devices/lab_pin.sym} 366 3240 0 0 {name=l199 lab=odd_sel}
C {devices/lab_pin.sym} 406 3240 0 0 {name=l200 lab=vdd}
T {closes fast through the parallel pfets} 446 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 772 3240 0 0 {name=M51 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 792 3210 0 0 {name=l201 lab=odd_p_on_b}
C {devices/lab_pin.sym} 792 3270 0 0 {name=l202 lab=odd_pgn}
C {devices/lab_pin.sym} 752 3240 0 0 {name=l203 lab=clkb}
C {devices/lab_pin.sym} 792 3240 0 0 {name=l204 lab=vss}
T {closes fast through the parallel pfets} 832 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1158 3240 0 0 {name=M52 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1178 3210 0 0 {name=l205 lab=odd_pgn}
C {devices/lab_pin.sym} 1178 3270 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1138 3240 0 0 {name=l207 lab=odd_sel}
C {devices/lab_pin.sym} 1178 3240 0 0 {name=l208 lab=vss}
T {closes fast through the parallel pfets} 1218 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1544 3240 0 0 {name=M53 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1564 3210 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1564 3270 0 0 {name=l210 lab=odd_pnp}
C {devices/lab_pin.sym} 1524 3240 0 0 {name=l211 lab=clk}
C {devices/lab_pin.sym} 1564 3240 0 0 {name=l212 lab=vdd}
T {closes fast through the parallel nfets} 1604 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1930 3240 0 0 {name=M54 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1950 3210 0 0 {name=l213 lab=odd_pnp}
C {devices/lab_pin.sym} 1950 3270 0 0 {name=l214 lab=odd_p_on}
C {devices/lab_pin.sym} 1910 3240 0 0 {name=l215 lab=odd_sel_b}
C {devices/lab_pin.sym} 1950 3240 0 0 {name=l216 lab=vdd}
T {closes fast through the parallel nfets} 1990 3200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3460 0 0 {name=M55 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l217 lab=odd_p_on}
C {devices/lab_pin.sym} 20 3490 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} -20 3460 0 0 {name=l219 lab=clk}
C {devices/lab_pin.sym} 20 3460 0 0 {name=l220 lab=vss}
T {closes fast through the parallel nfets} 60 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 386 3460 0 0 {name=M56 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 406 3430 0 0 {name=l221 lab=odd_p_on}
C {devices/lab_pin.sym} 406 3490 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 366 3460 0 0 {name=l223 lab=odd_sel_b}
C {devices/lab_pin.sym} 406 3460 0 0 {name=l224 lab=vss}
T {closes fast through the parallel nfets} 446 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 772 3460 0 0 {name=M57 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 792 3430 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 792 3490 0 0 {name=l226 lab=odd_n_on_b}
C {devices/lab_pin.sym} 752 3460 0 0 {name=l227 lab=clkb}
C {devices/lab_pin.sym} 792 3460 0 0 {name=l228 lab=vdd}
T {closes fast through the parallel pfets} 832 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1158 3460 0 0 {name=M58 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1178 3430 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1178 3490 0 0 {name=l230 lab=odd_n_on_b}
C {devices/lab_pin.sym} 1138 3460 0 0 {name=l231 lab=odd_sel_b}
C {devices/lab_pin.sym} 1178 3460 0 0 {name=l232 lab=vdd}
T {closes fast through the parallel pfets} 1218 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1544 3460 0 0 {name=M59 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1564 3430 0 0 {name=l233 lab=odd_n_on_b}
C {devices/lab_pin.sym} 1564 3490 0 0 {name=l234 lab=odd_ngn}
C {devices/lab_pin.sym} 1524 3460 0 0 {name=l235 lab=clkb}
C {devices/lab_pin.sym} 1564 3460 0 0 {name=l236 lab=vss}
T {closes fast through the parallel pfets} 1604 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1930 3460 0 0 {name=M60 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1950 3430 0 0 {name=l237 lab=odd_ngn}
C {devices/lab_pin.sym} 1950 3490 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 1910 3460 0 0 {name=l239 lab=odd_sel_b}
C {devices/lab_pin.sym} 1950 3460 0 0 {name=l240 lab=vss}
T {closes fast through the parallel pfets} 1990 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3680 0 0 {name=M61 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3650 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 20 3710 0 0 {name=l242 lab=odd_nnp}
C {devices/lab_pin.sym} -20 3680 0 0 {name=l243 lab=clk}
C {devices/lab_pin.sym} 20 3680 0 0 {name=l244 lab=vdd}
T {closes fast through the parallel nfets} 60 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 386 3680 0 0 {name=M62 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 406 3650 0 0 {name=l245 lab=odd_nnp}
C {devices/lab_pin.sym} 406 3710 0 0 {name=l246 lab=odd_n_on}
C {devices/lab_pin.sym} 366 3680 0 0 {name=l247 lab=odd_sel}
C {devices/lab_pin.sym} 406 3680 0 0 {name=l248 lab=vdd}
T {closes fast through the parallel nfets} 446 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 772 3680 0 0 {name=M63 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 792 3650 0 0 {name=l249 lab=odd_n_on}
C {devices/lab_pin.sym} 792 3710 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 752 3680 0 0 {name=l251 lab=clk}
C {devices/lab_pin.sym} 792 3680 0 0 {name=l252 lab=vss}
T {closes fast through the parallel nfets} 832 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1158 3680 0 0 {name=M64 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1178 3650 0 0 {name=l253 lab=odd_n_on}
C {devices/lab_pin.sym} 1178 3710 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 1138 3680 0 0 {name=l255 lab=odd_sel}
C {devices/lab_pin.sym} 1178 3680 0 0 {name=l256 lab=vss}
T {closes fast through the parallel nfets} 1218 3640 0 0 0.2 0.2 {}
T {odd clocked inverting mux and holder} 0 3940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4080 0 0 {name=M65 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4050 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 20 4110 0 0 {name=l258 lab=odd_op_pu}
C {devices/lab_pin.sym} -20 4080 0 0 {name=l259 lab=odd_p_on_b}
C {devices/lab_pin.sym} 20 4080 0 0 {name=l260 lab=vdd}
T {loop path, series pair} 60 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 274 4080 0 0 {name=M66 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 294 4050 0 0 {name=l261 lab=odd_op_pu}
C {devices/lab_pin.sym} 294 4110 0 0 {name=l262 lab=odd_store}
C {devices/lab_pin.sym} 254 4080 0 0 {name=l263 lab=op}
C {devices/lab_pin.sym} 294 4080 0 0 {name=l264 lab=vdd}
T {loop path, series pair} 334 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 548 4080 0 0 {name=M67 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 568 4050 0 0 {name=l265 lab=odd_store}
C {devices/lab_pin.sym} 568 4110 0 0 {name=l266 lab=odd_op_pd}
C {devices/lab_pin.sym} 528 4080 0 0 {name=l267 lab=op}
C {devices/lab_pin.sym} 568 4080 0 0 {name=l268 lab=vss}
T {loop path, series pair} 608 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 822 4080 0 0 {name=M68 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 842 4050 0 0 {name=l269 lab=odd_op_pd}
C {devices/lab_pin.sym} 842 4110 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 802 4080 0 0 {name=l271 lab=odd_p_on}
C {devices/lab_pin.sym} 842 4080 0 0 {name=l272 lab=vss}
T {loop path, series pair} 882 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1096 4080 0 0 {name=M69 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1116 4050 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 1116 4110 0 0 {name=l274 lab=odd_on_pu}
C {devices/lab_pin.sym} 1076 4080 0 0 {name=l275 lab=odd_n_on_b}
C {devices/lab_pin.sym} 1116 4080 0 0 {name=l276 lab=vdd}
T {loop path, series pair} 1156 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1370 4080 0 0 {name=M70 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1390 4050 0 0 {name=l277 lab=odd_on_pu}
C {devices/lab_pin.sym} 1390 4110 0 0 {name=l278 lab=odd_store}
C {devices/lab_pin.sym} 1350 4080 0 0 {name=l279 lab=on}
C {devices/lab_pin.sym} 1390 4080 0 0 {name=l280 lab=vdd}
T {loop path, series pair} 1430 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1644 4080 0 0 {name=M71 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1664 4050 0 0 {name=l281 lab=odd_store}
C {devices/lab_pin.sym} 1664 4110 0 0 {name=l282 lab=odd_on_pd}
C {devices/lab_pin.sym} 1624 4080 0 0 {name=l283 lab=on}
C {devices/lab_pin.sym} 1664 4080 0 0 {name=l284 lab=vss}
T {loop path, series pair} 1704 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1918 4080 0 0 {name=M72 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1938 4050 0 0 {name=l285 lab=odd_on_pd}
C {devices/lab_pin.sym} 1938 4110 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 1898 4080 0 0 {name=l287 lab=odd_n_on}
C {devices/lab_pin.sym} 1938 4080 0 0 {name=l288 lab=vss}
T {loop path, series pair} 1978 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4300 0 0 {name=M73 W=2.52 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4270 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 20 4330 0 0 {name=l290 lab=do}
C {devices/lab_pin.sym} -20 4300 0 0 {name=l291 lab=odd_store}
C {devices/lab_pin.sym} 20 4300 0 0 {name=l292 lab=vdd}
T {drives demux, select, holder and wire} 60 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 379 4300 0 0 {name=M74 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 399 4270 0 0 {name=l293 lab=do}
C {devices/lab_pin.sym} 399 4330 0 0 {name=l294 lab=vss}
C {devices/lab_pin.sym} 359 4300 0 0 {name=l295 lab=odd_store}
C {devices/lab_pin.sym} 399 4300 0 0 {name=l296 lab=vss}
T {drives demux, select, holder and wire} 439 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 758 4300 0 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 778 4270 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 778 4330 0 0 {name=l298 lab=odd_holdtp}
C {devices/lab_pin.sym} 738 4300 0 0 {name=l299 lab=do}
C {devices/lab_pin.sym} 778 4300 0 0 {name=l300 lab=vdd}
T {holder, minimum, loses to the mux} 818 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1109 4300 0 0 {name=M76 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1129 4270 0 0 {name=l301 lab=odd_holdtp}
C {devices/lab_pin.sym} 1129 4330 0 0 {name=l302 lab=odd_store}
C {devices/lab_pin.sym} 1089 4300 0 0 {name=l303 lab=clkb}
C {devices/lab_pin.sym} 1129 4300 0 0 {name=l304 lab=vdd}
T {holder, minimum, loses to the mux} 1169 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 4300 0 0 {name=M77 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 4270 0 0 {name=l305 lab=odd_store}
C {devices/lab_pin.sym} 1480 4330 0 0 {name=l306 lab=odd_holdtn}
C {devices/lab_pin.sym} 1440 4300 0 0 {name=l307 lab=clk}
C {devices/lab_pin.sym} 1480 4300 0 0 {name=l308 lab=vss}
T {holder, minimum, loses to the mux} 1520 4260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1811 4300 0 0 {name=M78 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1831 4270 0 0 {name=l309 lab=odd_holdtn}
C {devices/lab_pin.sym} 1831 4330 0 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 1791 4300 0 0 {name=l311 lab=do}
C {devices/lab_pin.sym} 1831 4300 0 0 {name=l312 lab=vss}
T {holder, minimum, loses to the mux} 1871 4260 0 0 0.2 0.2 {}
