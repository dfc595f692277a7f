v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pseudo-differential CTLE, source degenerated} 200 -1180 0 0 0.5 0.5 {}
T {dq drives the left half and vref the right half. The chains and the MIM bank between tp and tn set the peaking.} 200 -1110 0 0 0.25 0.25 {}
C {devices/iopin.sym} 200 -940 0 1 {name=p16 lab=vdd}
C {devices/ipin.sym} 200 -430 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} 200 -380 0 0 {name=p1 lab=dq}
C {devices/opin.sym} 4500 -700 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 4500 -460 0 0 {name=p4 lab=outn}
N 200 -940 440 -940 {lab=vdd}
N 440 -940 640 -940 {lab=vdd}
N 640 -940 860 -940 {lab=vdd}
N 860 -940 3580 -940 {lab=vdd}
N 3580 -940 3780 -940 {lab=vdd}
N 3780 -940 3980 -940 {lab=vdd}
T {loads} 440 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 -800 0 0 {name=R1n0 L=3.57 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -800 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 -800 0 0 {name=R1n1 L=3.57 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -800 0 0 {name=l2 lab=vss}
T {load 1.1k, two in parallel} 220 -880 0 0 0.2 0.2 {}
N 440 -940 440 -830 {lab=vdd}
N 640 -940 640 -830 {lab=vdd}
N 440 -770 440 -700 {lab=outn}
N 640 -770 640 -700 {lab=outn}
N 440 -700 640 -700 {lab=outn}
N 640 -700 860 -700 {lab=outn}
T {PMOS current sources} 840 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -800 0 0 {name=MPn W=54 L=0.25 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l3 lab=pb}
C {devices/lab_pin.sym} 860 -800 0 1 {name=l4 lab=vdd}
T {matched to MPp} 880 -900 0 0 0.2 0.2 {}
N 860 -940 860 -830 {lab=vdd}
N 860 -770 860 -700 {lab=outn}
N 860 -700 1080 -700 {lab=outn}
N 1080 -700 3460 -700 {lab=outn}
N 3460 -700 3460 -460 {lab=outn}
N 3460 -460 4500 -460 {lab=outn}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 -640 0 0 {name=R2n L=3.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -640 0 0 {name=l5 lab=vss}
T {2.4k to vss, with R1 sets the common mode near 0.69 VDD} 1200 -660 0 0 0.2 0.2 {}
N 1080 -700 1080 -670 {lab=outn}
N 1080 -610 1080 -590 {lab=cmn}
N 1080 -590 1080 -570 {lab=cmn}
C {devices/lab_wire.sym} 1080 -590 0 1 {name=l6 lab=cmn}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -540 0 0 {name=M2n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -540 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 1080 -540 0 1 {name=l8 lab=vss}
T {cuts the divider current in idle} 1200 -540 0 0 0.2 0.2 {}
N 1080 -510 1080 -490 {lab=vss}
C {devices/lab_pin.sym} 1080 -490 0 0 {name=l9 lab=vss}
T {input pair} 240 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -380 0 0 {name=M1p W=5 L=0.25 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -380 0 1 {name=l10 lab=vss}
T {0.42 mA, narrow and L=0.25 so that its gate-source voltage} 240 -510 0 0 0.2 0.2 {}
T {keeps it saturated with dq at VDDQ, two units placed ABBA with M1n} 240 -490 0 0 0.2 0.2 {}
N 200 -380 820 -380 {lab=dq}
N 860 -700 860 -410 {lab=outn}
N 200 -430 3500 -430 {lab=vref}
N 3500 -430 3500 -380 {lab=vref}
N 3500 -380 3540 -380 {lab=vref}
N 860 -350 860 -300 {lab=sp}
N 860 -300 860 -230 {lab=sp}
N 860 -300 1080 -300 {lab=sp}
N 1080 -300 1260 -300 {lab=sp}
N 1260 -300 1440 -300 {lab=sp}
N 1440 -300 1620 -300 {lab=sp}
C {devices/lab_wire.sym} 1080 -300 0 0 {name=l11 lab=sp}
T {fixed degeneration, not bypassed} 1100 -390 0 0 0.3 0.3 {}
T {250 ohm fixed degeneration, the input device 1/gm adds the rest} 1100 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 -240 0 0 {name=RFp0 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 -240 0 0 {name=RFp1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -240 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 -240 0 0 {name=RFp2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -240 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1620 -240 0 0 {name=RFp3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -240 0 0 {name=l15 lab=vss}
N 1080 -300 1080 -270 {lab=sp}
N 1260 -300 1260 -270 {lab=sp}
N 1440 -300 1440 -270 {lab=sp}
N 1620 -300 1620 -270 {lab=sp}
N 1080 -210 1080 -160 {lab=tp}
N 1260 -210 1260 -160 {lab=tp}
N 1440 -210 1440 -160 {lab=tp}
N 1620 -210 1620 -160 {lab=tp}
N 1000 -160 1080 -160 {lab=tp}
N 1080 -160 1260 -160 {lab=tp}
N 1260 -160 1440 -160 {lab=tp}
N 1440 -160 1620 -160 {lab=tp}
N 1620 -160 1800 -160 {lab=tp}
N 1800 -160 1980 -160 {lab=tp}
N 1980 -160 2160 -160 {lab=tp}
N 2160 -160 2340 -160 {lab=tp}
N 1000 -160 1000 1220 {lab=tp}
C {devices/lab_wire.sym} 1000 -160 0 0 {name=l16 lab=tp}
T {tails and idle switches} 240 -270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=MEp W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 860 -200 0 1 {name=l18 lab=vss}
T {idle switch, wide, since the tail has only 50 mV to spare at slow} 240 -215 0 0 0.2 0.2 {}
N 860 -170 860 -140 {lab=dtp}
N 860 -140 860 -110 {lab=dtp}
C {devices/lab_wire.sym} 860 -140 0 1 {name=l19 lab=dtp}
C {sky130_fd_pr/nfet_01v8.sym} 840 -80 0 0 {name=MTp W=84 L=1 nf=21 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l20 lab=nbias}
C {devices/lab_pin.sym} 860 -80 0 1 {name=l21 lab=vss}
T {tail, 21 fingers of the W=4 L=1 unit, 21 x 20 uA} 240 -95 0 0 0.2 0.2 {}
N 860 -50 860 -30 {lab=vss}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l22 lab=vss}
T {degeneration chain ca, tp to cm} 2460 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 -100 0 0 {name=RMca0 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 -100 0 0 {name=RMca1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 -100 0 0 {name=RMca2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1620 -100 0 0 {name=RMca3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -100 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 -100 0 0 {name=RMca4 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1980 -100 0 0 {name=RMca5 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2160 -100 0 0 {name=RMca6 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2140 -100 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2340 -100 0 0 {name=RMca7 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l30 lab=vss}
T {125 ohm, eight in parallel, lowest preset} 2460 -110 0 0 0.2 0.2 {}
N 1080 -160 1080 -130 {lab=tp}
N 1260 -160 1260 -130 {lab=tp}
N 1440 -160 1440 -130 {lab=tp}
N 1620 -160 1620 -130 {lab=tp}
N 1800 -160 1800 -130 {lab=tp}
N 1980 -160 1980 -130 {lab=tp}
N 2160 -160 2160 -130 {lab=tp}
N 2340 -160 2340 -130 {lab=tp}
N 1080 -70 1080 -40 {lab=ca0}
N 1260 -70 1260 -40 {lab=ca0}
N 1440 -70 1440 -40 {lab=ca0}
N 1620 -70 1620 -40 {lab=ca0}
N 1800 -70 1800 -40 {lab=ca0}
N 1980 -70 1980 -40 {lab=ca0}
N 2160 -70 2160 -40 {lab=ca0}
N 2340 -70 2340 -40 {lab=ca0}
N 1080 -40 1260 -40 {lab=ca0}
N 1260 -40 1440 -40 {lab=ca0}
N 1440 -40 1620 -40 {lab=ca0}
N 1620 -40 1800 -40 {lab=ca0}
N 1800 -40 1840 -40 {lab=ca0}
N 1840 -40 1980 -40 {lab=ca0}
N 1980 -40 2160 -40 {lab=ca0}
N 2160 -40 2340 -40 {lab=ca0}
C {devices/lab_wire.sym} 2340 -40 0 1 {name=l31 lab=ca0}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 20 0 0 {name=RSca00 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 20 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 20 0 0 {name=RSca01 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 20 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 20 0 0 {name=RSca02 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1620 20 0 0 {name=RSca03 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 20 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 20 0 0 {name=MBca0 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 20 0 0 {name=l36 lab=p0b}
C {devices/lab_pin.sym} 1840 20 0 1 {name=l37 lab=vss}
T {preset0 step, 4 in parallel, bypass Ron added} 1980 0 0 0 0.2 0.2 {}
T {bypass, about 50 ohm on} 1980 25 0 0 0.2 0.2 {}
N 1080 -40 1080 -10 {lab=ca0}
N 1260 -40 1260 -10 {lab=ca0}
N 1440 -40 1440 -10 {lab=ca0}
N 1620 -40 1620 -10 {lab=ca0}
N 1840 -40 1840 -10 {lab=ca0}
N 1080 50 1080 80 {lab=ca1}
N 1260 50 1260 80 {lab=ca1}
N 1440 50 1440 80 {lab=ca1}
N 1620 50 1620 80 {lab=ca1}
N 1840 50 1840 80 {lab=ca1}
N 1080 80 1260 80 {lab=ca1}
N 1260 80 1440 80 {lab=ca1}
N 1440 80 1480 80 {lab=ca1}
N 1480 80 1620 80 {lab=ca1}
N 1620 80 1840 80 {lab=ca1}
C {devices/lab_wire.sym} 1840 80 0 1 {name=l38 lab=ca1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 140 0 0 {name=RSca10 L=1.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 140 0 0 {name=RSca11 L=1.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 140 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 140 0 0 {name=MBca1 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 140 0 0 {name=l41 lab=p1b}
C {devices/lab_pin.sym} 1480 140 0 1 {name=l42 lab=vss}
T {preset1 step, 2 in parallel, bypass Ron added} 1620 130 0 0 0.2 0.2 {}
N 1080 80 1080 110 {lab=ca1}
N 1260 80 1260 110 {lab=ca1}
N 1480 80 1480 110 {lab=ca1}
N 1080 170 1080 200 {lab=ca2}
N 1260 170 1260 200 {lab=ca2}
N 1480 170 1480 200 {lab=ca2}
N 1080 200 1260 200 {lab=ca2}
N 1260 200 1300 200 {lab=ca2}
N 1300 200 1480 200 {lab=ca2}
C {devices/lab_wire.sym} 1480 200 0 1 {name=l43 lab=ca2}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 260 0 0 {name=RSca20 L=1.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 260 0 0 {name=MBca2 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 260 0 0 {name=l45 lab=p2b}
C {devices/lab_pin.sym} 1300 260 0 1 {name=l46 lab=vss}
T {preset2 step, 1 in parallel, bypass Ron added} 1420 250 0 0 0.2 0.2 {}
N 1080 200 1080 230 {lab=ca2}
N 1300 200 1300 230 {lab=ca2}
N 1080 290 1080 320 {lab=cm}
N 1300 290 1300 320 {lab=cm}
N 1080 320 1260 320 {lab=cm}
N 1260 320 1300 320 {lab=cm}
N 1300 320 1440 320 {lab=cm}
N 1440 320 1620 320 {lab=cm}
N 1620 320 1800 320 {lab=cm}
N 1800 320 1980 320 {lab=cm}
N 1980 320 2160 320 {lab=cm}
N 2160 320 2340 320 {lab=cm}
N 2340 320 2700 320 {lab=cm}
C {devices/lab_wire.sym} 2700 320 0 1 {name=l47 lab=cm}
T {degeneration chain cb, cm to tn} 2460 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 380 0 0 {name=RMcb0 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 380 0 0 {name=RMcb1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 380 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 380 0 0 {name=RMcb2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1620 380 0 0 {name=RMcb3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 380 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 380 0 0 {name=RMcb4 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 380 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1980 380 0 0 {name=RMcb5 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1960 380 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2160 380 0 0 {name=RMcb6 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2140 380 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2340 380 0 0 {name=RMcb7 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2320 380 0 0 {name=l55 lab=vss}
T {125 ohm, eight in parallel, lowest preset} 2460 380 0 0 0.2 0.2 {}
N 1080 320 1080 350 {lab=cm}
N 1260 320 1260 350 {lab=cm}
N 1440 320 1440 350 {lab=cm}
N 1620 320 1620 350 {lab=cm}
N 1800 320 1800 350 {lab=cm}
N 1980 320 1980 350 {lab=cm}
N 2160 320 2160 350 {lab=cm}
N 2340 320 2340 350 {lab=cm}
N 1080 410 1080 440 {lab=cb0}
N 1260 410 1260 440 {lab=cb0}
N 1440 410 1440 440 {lab=cb0}
N 1620 410 1620 440 {lab=cb0}
N 1800 410 1800 440 {lab=cb0}
N 1980 410 1980 440 {lab=cb0}
N 2160 410 2160 440 {lab=cb0}
N 2340 410 2340 440 {lab=cb0}
N 1080 440 1260 440 {lab=cb0}
N 1260 440 1440 440 {lab=cb0}
N 1440 440 1620 440 {lab=cb0}
N 1620 440 1800 440 {lab=cb0}
N 1800 440 1840 440 {lab=cb0}
N 1840 440 1980 440 {lab=cb0}
N 1980 440 2160 440 {lab=cb0}
N 2160 440 2340 440 {lab=cb0}
C {devices/lab_wire.sym} 2340 440 0 1 {name=l56 lab=cb0}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 500 0 0 {name=RScb00 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 500 0 0 {name=RScb01 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 500 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 500 0 0 {name=RScb02 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1620 500 0 0 {name=RScb03 L=1.37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 500 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 500 0 0 {name=MBcb0 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1800 500 0 0 {name=l61 lab=p0b}
C {devices/lab_pin.sym} 1840 500 0 1 {name=l62 lab=vss}
T {preset0 step, 4 in parallel, bypass Ron added} 1980 480 0 0 0.2 0.2 {}
T {bypass, about 50 ohm on} 1980 505 0 0 0.2 0.2 {}
N 1080 440 1080 470 {lab=cb0}
N 1260 440 1260 470 {lab=cb0}
N 1440 440 1440 470 {lab=cb0}
N 1620 440 1620 470 {lab=cb0}
N 1840 440 1840 470 {lab=cb0}
N 1080 530 1080 560 {lab=cb1}
N 1260 530 1260 560 {lab=cb1}
N 1440 530 1440 560 {lab=cb1}
N 1620 530 1620 560 {lab=cb1}
N 1840 530 1840 560 {lab=cb1}
N 1080 560 1260 560 {lab=cb1}
N 1260 560 1440 560 {lab=cb1}
N 1440 560 1480 560 {lab=cb1}
N 1480 560 1620 560 {lab=cb1}
N 1620 560 1840 560 {lab=cb1}
C {devices/lab_wire.sym} 1840 560 0 1 {name=l63 lab=cb1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 620 0 0 {name=RScb10 L=1.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 620 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1260 620 0 0 {name=RScb11 L=1.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 620 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 620 0 0 {name=MBcb1 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1440 620 0 0 {name=l66 lab=p1b}
C {devices/lab_pin.sym} 1480 620 0 1 {name=l67 lab=vss}
T {preset1 step, 2 in parallel, bypass Ron added} 1620 610 0 0 0.2 0.2 {}
N 1080 560 1080 590 {lab=cb1}
N 1260 560 1260 590 {lab=cb1}
N 1480 560 1480 590 {lab=cb1}
N 1080 650 1080 680 {lab=cb2}
N 1260 650 1260 680 {lab=cb2}
N 1480 650 1480 680 {lab=cb2}
N 1080 680 1260 680 {lab=cb2}
N 1260 680 1300 680 {lab=cb2}
N 1300 680 1480 680 {lab=cb2}
C {devices/lab_wire.sym} 1480 680 0 1 {name=l68 lab=cb2}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 740 0 0 {name=RScb20 L=1.09 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 740 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 740 0 0 {name=MBcb2 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 740 0 0 {name=l70 lab=p2b}
C {devices/lab_pin.sym} 1300 740 0 1 {name=l71 lab=vss}
T {preset2 step, 1 in parallel, bypass Ron added} 1420 730 0 0 0.2 0.2 {}
N 1080 680 1080 710 {lab=cb2}
N 1300 680 1300 710 {lab=cb2}
N 1080 770 1080 800 {lab=tn}
N 1300 770 1300 800 {lab=tn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 560 0 0 {name=MH W=40 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2660 560 0 0 {name=l72 lab=hb}
C {devices/lab_pin.sym} 2700 560 0 1 {name=l73 lab=vss}
T {shorts chain B unless half=1} 2460 600 0 0 0.2 0.2 {}
N 2700 320 2700 530 {lab=cm}
N 2700 590 2700 800 {lab=tn}
N 1080 800 1160 800 {lab=tn}
N 1160 800 1300 800 {lab=tn}
N 1300 800 1440 800 {lab=tn}
N 1440 800 1720 800 {lab=tn}
N 1720 800 2000 800 {lab=tn}
N 2000 800 2280 800 {lab=tn}
N 2280 800 2560 800 {lab=tn}
N 2560 800 2700 800 {lab=tn}
N 2700 800 2840 800 {lab=tn}
T {MIM bank} 1180 825 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 900 0 0 {name=CFn model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
N 1160 800 1160 870 {lab=tn}
N 1160 930 1160 960 {lab=kfn}
N 1160 960 1160 990 {lab=kfn}
C {devices/lab_wire.sym} 1160 960 0 1 {name=l74 lab=kfn}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1020 2 1 {name=MKF W=12 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 1020 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1160 1020 0 1 {name=l76 lab=vss}
N 1160 1050 1160 1080 {lab=kfp}
N 1160 1080 1160 1110 {lab=kfp}
C {devices/lab_wire.sym} 1160 1080 0 1 {name=l77 lab=kfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1140 2 0 {name=CFp model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
N 1160 1170 1160 1220 {lab=tp}
T {16 fixed units of 3.45 um, the replica bank's rule} 1160 1240 0 0 0.2 0.2 {}
T {always on, same series switch as the groups} 1160 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 900 0 0 {name=C0n model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
N 1440 800 1440 870 {lab=tn}
N 1440 930 1440 960 {lab=k0n}
N 1440 960 1440 990 {lab=k0n}
C {devices/lab_wire.sym} 1440 960 0 1 {name=l78 lab=k0n}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1020 2 1 {name=MK0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} 1320 1020 0 0 {name=p13 lab=cap0}
N 1320 1020 1400 1020 {lab=cap0}
C {devices/lab_pin.sym} 1440 1020 0 1 {name=l79 lab=vss}
N 1440 1050 1440 1080 {lab=k0p}
N 1440 1080 1440 1110 {lab=k0p}
C {devices/lab_wire.sym} 1440 1080 0 1 {name=l80 lab=k0p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1140 2 0 {name=C0p model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
N 1440 1170 1440 1220 {lab=tp}
T {1 unit} 1440 1240 0 0 0.2 0.2 {}
T {W scaled with the group, Ron x C near 20 ps} 1440 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 900 0 0 {name=C1n model=cap_mim_m3_1 W=3.45 L=3.45 MF=2 spiceprefix=X}
N 1720 800 1720 870 {lab=tn}
N 1720 930 1720 960 {lab=k1n}
N 1720 960 1720 990 {lab=k1n}
C {devices/lab_wire.sym} 1720 960 0 1 {name=l81 lab=k1n}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1020 2 1 {name=MK1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} 1600 1020 0 0 {name=p12 lab=cap1}
N 1600 1020 1680 1020 {lab=cap1}
C {devices/lab_pin.sym} 1720 1020 0 1 {name=l82 lab=vss}
N 1720 1050 1720 1080 {lab=k1p}
N 1720 1080 1720 1110 {lab=k1p}
C {devices/lab_wire.sym} 1720 1080 0 1 {name=l83 lab=k1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 1140 2 0 {name=C1p model=cap_mim_m3_1 W=3.45 L=3.45 MF=2 spiceprefix=X}
N 1720 1170 1720 1220 {lab=tp}
T {2 units} 1720 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 900 0 0 {name=C2n model=cap_mim_m3_1 W=3.45 L=3.45 MF=4 spiceprefix=X}
N 2000 800 2000 870 {lab=tn}
N 2000 930 2000 960 {lab=k2n}
N 2000 960 2000 990 {lab=k2n}
C {devices/lab_wire.sym} 2000 960 0 1 {name=l84 lab=k2n}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1020 2 1 {name=MK2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} 1880 1020 0 0 {name=p11 lab=cap2}
N 1880 1020 1960 1020 {lab=cap2}
C {devices/lab_pin.sym} 2000 1020 0 1 {name=l85 lab=vss}
N 2000 1050 2000 1080 {lab=k2p}
N 2000 1080 2000 1110 {lab=k2p}
C {devices/lab_wire.sym} 2000 1080 0 1 {name=l86 lab=k2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1140 2 0 {name=C2p model=cap_mim_m3_1 W=3.45 L=3.45 MF=4 spiceprefix=X}
N 2000 1170 2000 1220 {lab=tp}
T {4 units} 2000 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 900 0 0 {name=C3n model=cap_mim_m3_1 W=3.45 L=3.45 MF=8 spiceprefix=X}
N 2280 800 2280 870 {lab=tn}
N 2280 930 2280 960 {lab=k3n}
N 2280 960 2280 990 {lab=k3n}
C {devices/lab_wire.sym} 2280 960 0 1 {name=l87 lab=k3n}
C {sky130_fd_pr/nfet_01v8.sym} 2260 1020 2 1 {name=MK3 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} 2160 1020 0 0 {name=p10 lab=cap3}
N 2160 1020 2240 1020 {lab=cap3}
C {devices/lab_pin.sym} 2280 1020 0 1 {name=l88 lab=vss}
N 2280 1050 2280 1080 {lab=k3p}
N 2280 1080 2280 1110 {lab=k3p}
C {devices/lab_wire.sym} 2280 1080 0 1 {name=l89 lab=k3p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1140 2 0 {name=C3p model=cap_mim_m3_1 W=3.45 L=3.45 MF=8 spiceprefix=X}
N 2280 1170 2280 1220 {lab=tp}
T {8 units} 2280 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 900 0 0 {name=C4n model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
N 2560 800 2560 870 {lab=tn}
N 2560 930 2560 960 {lab=k4n}
N 2560 960 2560 990 {lab=k4n}
C {devices/lab_wire.sym} 2560 960 0 1 {name=l90 lab=k4n}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1020 2 1 {name=MK4 W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/ipin.sym} 2440 1020 0 0 {name=p9 lab=cap4}
N 2440 1020 2520 1020 {lab=cap4}
C {devices/lab_pin.sym} 2560 1020 0 1 {name=l91 lab=vss}
N 2560 1050 2560 1080 {lab=k4p}
N 2560 1080 2560 1110 {lab=k4p}
C {devices/lab_wire.sym} 2560 1080 0 1 {name=l92 lab=k4p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 1140 2 0 {name=C4p model=cap_mim_m3_1 W=3.45 L=3.45 MF=16 spiceprefix=X}
N 2560 1170 2560 1220 {lab=tp}
T {16 units} 2560 1240 0 0 0.2 0.2 {}
N 1000 1220 1160 1220 {lab=tp}
N 1160 1220 1440 1220 {lab=tp}
N 1440 1220 1720 1220 {lab=tp}
N 1720 1220 2000 1220 {lab=tp}
N 2000 1220 2280 1220 {lab=tp}
N 2280 1220 2560 1220 {lab=tp}
C {sky130_fd_pr/pfet_01v8.sym} 3560 -800 0 0 {name=MPp W=54 L=0.25 nf=18 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 -800 0 0 {name=l93 lab=pb}
C {devices/lab_pin.sym} 3580 -800 0 1 {name=l94 lab=vdd}
T {18 x 20 uA, most of the tail current} 3600 -900 0 0 0.2 0.2 {}
N 3580 -940 3580 -830 {lab=vdd}
N 3580 -770 3580 -700 {lab=outp}
N 3580 -700 3580 -410 {lab=outp}
C {sky130_fd_pr/res_high_po_0p69.sym} 3780 -800 0 0 {name=R1p0 L=3.57 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3760 -800 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3980 -800 0 0 {name=R1p1 L=3.57 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3960 -800 0 0 {name=l96 lab=vss}
T {load 1.1k, two in parallel} 4000 -900 0 0 0.2 0.2 {}
N 3780 -940 3780 -830 {lab=vdd}
N 3980 -940 3980 -830 {lab=vdd}
N 3780 -770 3780 -700 {lab=outp}
N 3980 -770 3980 -700 {lab=outp}
N 3580 -700 3780 -700 {lab=outp}
N 3780 -700 3980 -700 {lab=outp}
N 3980 -700 4180 -700 {lab=outp}
N 4180 -700 4500 -700 {lab=outp}
C {sky130_fd_pr/res_high_po_0p69.sym} 4180 -640 0 0 {name=R2p L=3.98 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4160 -640 0 0 {name=l97 lab=vss}
T {2.4k to vss, with R1 sets the common mode near 0.69 VDD} 4300 -660 0 0 0.2 0.2 {}
N 4180 -700 4180 -670 {lab=outp}
N 4180 -610 4180 -590 {lab=cmp}
N 4180 -590 4180 -570 {lab=cmp}
C {devices/lab_wire.sym} 4180 -590 0 1 {name=l98 lab=cmp}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -540 0 0 {name=M2p W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4140 -540 0 0 {name=l99 lab=en}
C {devices/lab_pin.sym} 4180 -540 0 1 {name=l100 lab=vss}
T {cuts the divider current in idle} 4300 -540 0 0 0.2 0.2 {}
N 4180 -510 4180 -490 {lab=vss}
C {devices/lab_pin.sym} 4180 -490 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3560 -380 0 0 {name=M1n W=5 L=0.25 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3580 -380 0 1 {name=l102 lab=vss}
T {matched to M1p} 3680 -400 0 0 0.2 0.2 {}
N 3580 -350 3580 -300 {lab=sn}
N 3580 -300 3580 -230 {lab=sn}
N 3380 -300 3580 -300 {lab=sn}
N 3200 -300 3380 -300 {lab=sn}
N 3020 -300 3200 -300 {lab=sn}
N 2840 -300 3020 -300 {lab=sn}
C {devices/lab_wire.sym} 3380 -300 0 0 {name=l103 lab=sn}
T {250 ohm fixed degeneration, the input device 1/gm adds the rest} 2860 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2840 -240 0 0 {name=RFn0 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2820 -240 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3020 -240 0 0 {name=RFn1 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -240 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3200 -240 0 0 {name=RFn2 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3180 -240 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3380 -240 0 0 {name=RFn3 L=1.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3360 -240 0 0 {name=l107 lab=vss}
N 2840 -300 2840 -270 {lab=sn}
N 3020 -300 3020 -270 {lab=sn}
N 3200 -300 3200 -270 {lab=sn}
N 3380 -300 3380 -270 {lab=sn}
N 2840 -210 2840 -160 {lab=tn}
N 3020 -210 3020 -160 {lab=tn}
N 3200 -210 3200 -160 {lab=tn}
N 3380 -210 3380 -160 {lab=tn}
N 2840 -160 3020 -160 {lab=tn}
N 3020 -160 3200 -160 {lab=tn}
N 3200 -160 3380 -160 {lab=tn}
N 2840 -160 2840 800 {lab=tn}
C {devices/lab_wire.sym} 2840 -160 0 0 {name=l108 lab=tn}
C {sky130_fd_pr/nfet_01v8.sym} 3560 -200 0 0 {name=MEn W=60 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 -200 0 0 {name=l109 lab=en}
C {devices/lab_pin.sym} 3580 -200 0 1 {name=l110 lab=vss}
T {idle switch, wide, since the tail has only 50 mV to spare at slow} 3700 -215 0 0 0.2 0.2 {}
N 3580 -170 3580 -140 {lab=dtn}
N 3580 -140 3580 -110 {lab=dtn}
C {devices/lab_wire.sym} 3580 -140 0 1 {name=l111 lab=dtn}
C {sky130_fd_pr/nfet_01v8.sym} 3560 -80 0 0 {name=MTn W=84 L=1 nf=21 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 -80 0 0 {name=l112 lab=nbias}
C {devices/lab_pin.sym} 3580 -80 0 1 {name=l113 lab=vss}
T {tail, 21 fingers of the W=4 L=1 unit, 21 x 20 uA} 3700 -95 0 0 0.2 0.2 {}
N 3580 -50 3580 -30 {lab=vss}
C {devices/lab_pin.sym} 3580 -30 0 0 {name=l114 lab=vss}
T {control inverters} 300 1320 0 0 0.3 0.3 {}
T {inverter for a bypass gate} 300 1355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 1400 0 0 {name=l115 lab=vdd}
C {devices/iopin.sym} 200 1780 0 1 {name=p17 lab=vss}
N 260 1400 420 1400 {lab=vdd}
N 420 1400 820 1400 {lab=vdd}
N 820 1400 1220 1400 {lab=vdd}
N 1220 1400 1620 1400 {lab=vdd}
N 1620 1400 2220 1400 {lab=vdd}
N 200 1780 420 1780 {lab=vss}
N 420 1780 820 1780 {lab=vss}
N 820 1780 1220 1780 {lab=vss}
N 1220 1780 1620 1780 {lab=vss}
N 1620 1780 2220 1780 {lab=vss}
C {devices/ipin.sym} 300 1550 0 0 {name=p7 lab=preset0}
C {sky130_fd_pr/pfet_01v8.sym} 400 1480 0 0 {name=MIP0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1480 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1620 0 0 {name=MIN0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1620 0 1 {name=l117 lab=vss}
N 420 1400 420 1450 {lab=vdd}
N 420 1510 420 1550 {lab=p0b}
N 420 1550 420 1590 {lab=p0b}
N 420 1550 500 1550 {lab=p0b}
C {devices/lab_pin.sym} 500 1550 0 1 {name=l118 lab=p0b}
N 420 1650 420 1780 {lab=vss}
N 380 1480 380 1550 {lab=preset0}
N 380 1550 380 1620 {lab=preset0}
N 300 1550 380 1550 {lab=preset0}
C {devices/ipin.sym} 700 1550 0 0 {name=p6 lab=preset1}
C {sky130_fd_pr/pfet_01v8.sym} 800 1480 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1480 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1620 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1620 0 1 {name=l120 lab=vss}
N 820 1400 820 1450 {lab=vdd}
N 820 1510 820 1550 {lab=p1b}
N 820 1550 820 1590 {lab=p1b}
N 820 1550 900 1550 {lab=p1b}
C {devices/lab_pin.sym} 900 1550 0 1 {name=l121 lab=p1b}
N 820 1650 820 1780 {lab=vss}
N 780 1480 780 1550 {lab=preset1}
N 780 1550 780 1620 {lab=preset1}
N 700 1550 780 1550 {lab=preset1}
C {devices/ipin.sym} 1100 1550 0 0 {name=p5 lab=preset2}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1480 0 0 {name=MIP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1480 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1620 0 0 {name=MIN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1620 0 1 {name=l123 lab=vss}
N 1220 1400 1220 1450 {lab=vdd}
N 1220 1510 1220 1550 {lab=p2b}
N 1220 1550 1220 1590 {lab=p2b}
N 1220 1550 1300 1550 {lab=p2b}
C {devices/lab_pin.sym} 1300 1550 0 1 {name=l124 lab=p2b}
N 1220 1650 1220 1780 {lab=vss}
N 1180 1480 1180 1550 {lab=preset2}
N 1180 1550 1180 1620 {lab=preset2}
N 1100 1550 1180 1550 {lab=preset2}
C {devices/ipin.sym} 1500 1550 0 0 {name=p8 lab=half}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1480 0 0 {name=MIP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1480 0 1 {name=l125 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1620 0 0 {name=MIN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1620 0 1 {name=l126 lab=vss}
N 1620 1400 1620 1450 {lab=vdd}
N 1620 1510 1620 1550 {lab=hb}
N 1620 1550 1620 1590 {lab=hb}
N 1620 1550 1700 1550 {lab=hb}
C {devices/lab_pin.sym} 1700 1550 0 1 {name=l127 lab=hb}
N 1620 1650 1620 1780 {lab=vss}
N 1580 1480 1580 1550 {lab=half}
N 1580 1550 1580 1620 {lab=half}
N 1500 1550 1580 1550 {lab=half}
T {PMOS source bias} 2160 1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1480 0 0 {name=MPB W=6 L=0.25 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1480 0 1 {name=l128 lab=vdd}
T {diode, two units of the source} 2340 1460 0 0 0.2 0.2 {}
N 2220 1400 2220 1450 {lab=vdd}
N 2220 1510 2220 1535 {lab=pb}
N 2220 1535 2220 1560 {lab=pb}
N 2180 1480 2180 1535 {lab=pb}
N 2180 1535 2220 1535 {lab=pb}
C {devices/lab_wire.sym} 2220 1535 0 1 {name=l129 lab=pb}
C {devices/ipin.sym} 2000 1590 0 0 {name=p14 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1590 0 0 {name=MNB W=8 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1590 0 1 {name=l130 lab=vss}
T {two fingers of the tail unit, 40 uA} 2340 1575 0 0 0.2 0.2 {}
N 2000 1590 2180 1590 {lab=nbias}
N 2220 1620 2220 1645 {lab=nbb}
N 2220 1645 2220 1670 {lab=nbb}
C {devices/lab_wire.sym} 2220 1645 0 1 {name=l131 lab=nbb}
C {devices/ipin.sym} 2000 1700 0 0 {name=p15 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1700 0 0 {name=MEB W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1700 0 1 {name=l132 lab=vss}
T {idle switch at the current density of MEp, lets pb rise and the sources close} 2340 1690 0 0 0.2 0.2 {}
N 2000 1700 2180 1700 {lab=en}
N 2220 1730 2220 1780 {lab=vss}
