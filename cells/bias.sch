v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirrors from IREF} -400 -380 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=nbias_ctle}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=nbias_dac}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=nbias_rx}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {input diode and PMOS mirror} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MR W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 170 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 140 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 140 0 0 {name=l4 lab=vss}
T {IREF diode, the W=4 L=1 unit} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 316 140 0 0 {name=MN W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 336 110 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 336 170 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 296 140 0 0 {name=l7 lab=iref}
C {devices/lab_pin.sym} 336 140 0 0 {name=l8 lab=vss}
T {20 uA into the PMOS diode} 376 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 611 140 0 0 {name=MPD W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 631 110 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 631 170 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 591 140 0 0 {name=l11 lab=pb}
C {devices/lab_pin.sym} 631 140 0 0 {name=l12 lab=vdd}
T {PMOS diode, L=1 for matching} 671 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 927 140 0 0 {name=CPB model=cap_mim_m3_1 W=3 L=3 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 927 110 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 927 170 0 0 {name=l14 lab=pb}
T {holds pb against supply steps} 967 120 0 0 0.2 0.2 {}
T {one 20 uA branch into each output diode} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MP0 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 570 0 0 {name=l16 lab=nbias_ctle}
C {devices/lab_pin.sym} -20 540 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} 20 540 0 0 {name=l18 lab=vdd}
T {20 uA copy} 60 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 190 540 0 0 {name=MD0 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 210 510 0 0 {name=l19 lab=nbias_ctle}
C {devices/lab_pin.sym} 210 570 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 170 540 0 0 {name=l21 lab=nbias_ctle}
C {devices/lab_pin.sym} 210 540 0 0 {name=l22 lab=vss}
T {output diode by the bias convention} 250 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 555 540 0 0 {name=MP1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 575 510 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 575 570 0 0 {name=l24 lab=nbias_dac}
C {devices/lab_pin.sym} 535 540 0 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} 575 540 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 715 540 0 0 {name=MD1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 735 510 0 0 {name=l27 lab=nbias_dac}
C {devices/lab_pin.sym} 735 570 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 695 540 0 0 {name=l29 lab=nbias_dac}
C {devices/lab_pin.sym} 735 540 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 875 540 0 0 {name=MP2 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 895 510 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 895 570 0 0 {name=l32 lab=nbias_rx}
C {devices/lab_pin.sym} 855 540 0 0 {name=l33 lab=pb}
C {devices/lab_pin.sym} 895 540 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1035 540 0 0 {name=MD2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1055 510 0 0 {name=l35 lab=nbias_rx}
C {devices/lab_pin.sym} 1055 570 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1015 540 0 0 {name=l37 lab=nbias_rx}
C {devices/lab_pin.sym} 1055 540 0 0 {name=l38 lab=vss}
