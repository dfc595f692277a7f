v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirrors from IREF, idle gate on the DAC tails} -300 -400 0 0 0.5 0.5 {}
T {en low pulls nbias_dac to vss. nbias_ctle stays charged, because the CTLE opens its own tails on en.} -300 -320 0 0 0.25 0.25 {}
T {nbias_rx is never gated.} -300 -290 0 0 0.25 0.25 {}
C {devices/ipin.sym} -200 280 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -200 590 0 0 {name=p2 lab=en}
C {devices/opin.sym} 2000 220 0 0 {name=p3 lab=nbias_ctle}
C {devices/opin.sym} 3850 220 0 0 {name=p4 lab=nbias_dac}
C {devices/opin.sym} 2700 220 0 0 {name=p5 lab=nbias_rx}
C {devices/iopin.sym} -300 -40 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 440 0 0 {name=p7 lab=vss}
N -300 -40 1020 -40 {lab=vdd}
N 1020 -40 1060 -40 {lab=vdd}
N 1060 -40 1400 -40 {lab=vdd}
N 1400 -40 1820 -40 {lab=vdd}
N 1820 -40 1860 -40 {lab=vdd}
N 1860 -40 2520 -40 {lab=vdd}
N 2520 -40 2560 -40 {lab=vdd}
N 2560 -40 3220 -40 {lab=vdd}
N 3220 -40 3260 -40 {lab=vdd}
N -300 -40 -300 760 {lab=vdd}
N -300 760 20 760 {lab=vdd}
N 20 760 60 760 {lab=vdd}
N -200 440 20 440 {lab=vss}
N 20 440 60 440 {lab=vss}
N 60 440 120 440 {lab=vss}
N 120 440 160 440 {lab=vss}
N 160 440 620 440 {lab=vss}
N 620 440 660 440 {lab=vss}
N 660 440 1820 440 {lab=vss}
N 1820 440 1860 440 {lab=vss}
N 1860 440 2520 440 {lab=vss}
N 2520 440 2560 440 {lab=vss}
N 2560 440 3220 440 {lab=vss}
N 3220 440 3260 440 {lab=vss}
N 3260 440 3640 440 {lab=vss}
N 3640 440 3680 440 {lab=vss}
T {reference} 80 200 0 0 0.3 0.3 {}
N -200 280 80 280 {lab=iref}
N 80 280 120 280 {lab=iref}
N 120 280 560 280 {lab=iref}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=MR W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 80 280 80 340 {lab=iref}
N 120 280 120 310 {lab=iref}
N 120 370 120 440 {lab=vss}
N 120 340 160 340 {lab=vss}
N 160 340 160 440 {lab=vss}
T {IREF diode, the W=4 L=1 unit} 190 310 0 0 0.2 0.2 {}
T {that every tail is a multiple of} 190 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 340 0 0 {name=MN W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 560 280 560 340 {lab=iref}
N 560 340 580 340 {lab=iref}
N 620 310 620 160 {lab=pb}
N 620 370 620 440 {lab=vss}
N 620 340 660 340 {lab=vss}
N 660 340 660 440 {lab=vss}
T {copy of IREF, 20 uA} 690 310 0 0 0.2 0.2 {}
T {into the PMOS diode} 690 330 0 0 0.2 0.2 {}
N 620 160 980 160 {lab=pb}
N 980 160 1020 160 {lab=pb}
N 1020 160 1400 160 {lab=pb}
N 1400 160 1780 160 {lab=pb}
N 1780 160 2480 160 {lab=pb}
C {devices/lab_wire.sym} 1780 160 0 0 {name=l1 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 1000 60 0 0 {name=MPD W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1020 30 1020 -40 {lab=vdd}
N 1020 90 1020 160 {lab=pb}
N 980 60 980 160 {lab=pb}
N 1020 60 1060 60 {lab=vdd}
N 1060 60 1060 -40 {lab=vdd}
T {PMOS diode, W=8 L=1,} 1090 50 0 0 0.2 0.2 {}
T {L=1 for matching} 1090 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 60 0 0 {name=CPB model=cap_mim_m3_1 W=3 L=3 MF=8 spiceprefix=X}
N 1400 30 1400 -40 {lab=vdd}
N 1400 90 1400 160 {lab=pb}
T {145 fF, holds pb against} 1430 50 0 0 0.2 0.2 {}
T {supply steps} 1430 70 0 0 0.2 0.2 {}
T {one 20 uA copy into the CTLE and receiver diodes} 1780 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 60 0 0 {name=MP0 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1780 60 1780 160 {lab=pb}
N 1820 30 1820 -40 {lab=vdd}
N 1820 60 1860 60 {lab=vdd}
N 1860 60 1860 -40 {lab=vdd}
N 1820 90 1820 220 {lab=nbias_ctle}
N 1820 220 1820 250 {lab=nbias_ctle}
N 1820 250 1820 310 {lab=nbias_ctle}
T {20 uA copy, matched to MPD} 1890 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 340 0 0 {name=MD0 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1780 340 1780 250 {lab=nbias_ctle}
N 1780 250 1820 250 {lab=nbias_ctle}
N 1820 370 1820 440 {lab=vss}
N 1820 340 1860 340 {lab=vss}
N 1860 340 1860 440 {lab=vss}
T {CTLE diode, the unit of its 21-finger} 1890 310 0 0 0.2 0.2 {}
T {tails, kept on in idle for a fast wake} 1890 330 0 0 0.2 0.2 {}
N 1820 220 2000 220 {lab=nbias_ctle}
C {sky130_fd_pr/pfet_01v8.sym} 2500 60 0 0 {name=MP2 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2480 60 2480 160 {lab=pb}
N 2520 30 2520 -40 {lab=vdd}
N 2520 60 2560 60 {lab=vdd}
N 2560 60 2560 -40 {lab=vdd}
N 2520 90 2520 220 {lab=nbias_rx}
N 2520 220 2520 250 {lab=nbias_rx}
N 2520 250 2520 310 {lab=nbias_rx}
T {20 uA copy, matched to MPD} 2590 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 340 0 0 {name=MD2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2480 340 2480 250 {lab=nbias_rx}
N 2480 250 2520 250 {lab=nbias_rx}
N 2520 370 2520 440 {lab=vss}
N 2520 340 2560 340 {lab=vss}
N 2560 340 2560 440 {lab=vss}
T {strobe receiver diode, never} 2590 310 0 0 0.2 0.2 {}
T {gated, the strobe runs in idle} 2590 330 0 0 0.2 0.2 {}
N 2520 220 2700 220 {lab=nbias_rx}
C {sky130_fd_pr/pfet_01v8.sym} 3200 60 0 0 {name=MP1 W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3180 60 3180 160 {lab=pv}
C {devices/lab_wire.sym} 3180 160 0 0 {name=l3 lab=pv}
N 3220 30 3220 -40 {lab=vdd}
N 3220 60 3260 60 {lab=vdd}
N 3260 60 3260 -40 {lab=vdd}
N 3220 90 3220 220 {lab=nbias_dac}
N 3220 220 3220 250 {lab=nbias_dac}
N 3220 250 3220 310 {lab=nbias_dac}
T {copy of MPV, left on in idle so that} 3290 50 0 0 0.2 0.2 {}
T {its drain stays in saturation} 3290 70 0 0 0.2 0.2 {}
T {and pv takes no kick at wake} 3290 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 340 0 0 {name=MD1 W=1 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
N 3180 340 3180 250 {lab=nbias_dac}
N 3180 250 3220 250 {lab=nbias_dac}
N 3220 370 3220 440 {lab=vss}
N 3220 340 3260 340 {lab=vss}
N 3260 340 3260 440 {lab=vss}
T {DAC diode, four W=1 L=1 units, the} 3290 360 0 0 0.2 0.2 {}
T {geometry of each slicer's DAC tail} 3290 380 0 0 0.2 0.2 {}
N 3220 220 3680 220 {lab=nbias_dac}
N 3680 220 3850 220 {lab=nbias_dac}
T {idle gate} 3560 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 340 0 1 {name=MG W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3680 220 3680 310 {lab=nbias_dac}
N 3680 370 3680 440 {lab=vss}
N 3680 340 3640 340 {lab=vss}
N 3640 340 3640 440 {lab=vss}
N 3720 340 3720 590 {lab=enb}
T {sinks the 20 uA of MP1 with under} 3750 360 0 0 0.2 0.2 {}
T {50 mV on nbias_dac, so the DAC} 3750 380 0 0 0.2 0.2 {}
T {tails carry no current in idle} 3750 400 0 0 0.2 0.2 {}
T {enable inverter} 90 460 0 0 0.3 0.3 {}
N -200 590 -20 590 {lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 2 1 {name=MIN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 490 20 440 {lab=vss}
N 20 520 60 520 {lab=vss}
N 60 520 60 440 {lab=vss}
N -20 520 -20 590 {lab=en}
N 20 550 20 590 {lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 2 1 {name=MIP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -20 590 -20 660 {lab=en}
N 20 590 20 630 {lab=enb}
N 20 690 20 760 {lab=vdd}
N 20 660 60 660 {lab=vdd}
N 60 660 60 760 {lab=vdd}
T {minimum inverter, about 3 fF on en;} 90 530 0 0 0.2 0.2 {}
T {MG's gate is its only load} 90 550 0 0 0.2 0.2 {}
N 20 590 3720 590 {lab=enb}
C {devices/lab_wire.sym} 3720 590 0 0 {name=l2 lab=enb}
T {DAC reference} 2600 640 0 0 0.3 0.3 {}
T {The DAC current is VDD/2 over a res_high_po, so the thresholds, I times the slicers' res_high_po legs,} 2600 560 0 0 0.2 0.2 {}
T {do not move with the sheet resistance or its temperature, and scale with VDD as the POD swing does.} 2600 580 0 0 0.2 0.2 {}
N 2600 700 3600 700 {lab=vdd}
C {devices/lab_pin.sym} 2600 700 0 0 {name=l4 lab=vdd}
N 2600 1500 3600 1500 {lab=vss}
C {devices/lab_pin.sym} 2600 1500 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2650 820 0 0 {name=RVT L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
N 2650 700 2650 790 {lab=vdd}
N 2650 850 2650 910 {lab=vx}
N 2630 820 2610 820 {lab=vss}
N 2610 820 2610 1000 {lab=vss}
N 2610 1000 2610 1500 {lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2650 1000 0 0 {name=RVB L=200 model=res_high_po_0p69 spiceprefix=X mult=1}
N 2650 910 2650 970 {lab=vx}
N 2650 1030 2650 1500 {lab=vss}
N 2630 1000 2610 1000 {lab=vss}
T {100 k each, 9 uA. With res_xhigh_po here the} 2670 1060 0 0 0.2 0.2 {}
T {simulator's source stepping met a singular matrix.} 2670 1080 0 0 0.2 0.2 {}
N 2650 910 2800 910 {lab=vx}
N 2800 910 2800 1250 {lab=vx}
N 2800 1250 2860 1250 {lab=vx}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1250 0 0 {name=MB W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1250 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1250 0 1 {name=MA W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 1250 0 0 {name=l7 lab=vss}
T {pair, L=1 for a few mV of offset} 2720 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2920 950 0 1 {name=ML2 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 950 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3080 950 0 0 {name=ML1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 950 0 1 {name=l9 lab=vdd}
N 2900 700 2900 920 {lab=vdd}
N 3100 700 3100 920 {lab=vdd}
N 2940 950 3000 950 {lab=na}
N 3000 950 3060 950 {lab=na}
N 3000 950 3000 1100 {lab=na}
N 3000 1100 3100 1100 {lab=na}
N 3100 980 3100 1100 {lab=na}
N 3100 1100 3100 1220 {lab=na}
N 2900 980 2900 1100 {lab=pv}
N 2900 1100 2900 1220 {lab=pv}
N 2900 1100 2840 1100 {lab=pv}
C {devices/lab_wire.sym} 2840 1100 0 0 {name=l10 lab=pv}
N 2900 1280 2900 1320 {lab=tail}
N 2900 1320 3000 1320 {lab=tail}
N 3000 1320 3100 1320 {lab=tail}
N 3100 1280 3100 1320 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1400 0 0 {name=MT W=1 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1400 0 1 {name=l11 lab=vss}
N 3000 1320 3000 1370 {lab=tail}
N 3000 1430 3000 1500 {lab=vss}
N 2940 1400 2960 1400 {lab=iref}
C {devices/lab_pin.sym} 2940 1400 0 0 {name=l12 lab=iref}
T {10 uA tail, half of MR} 3030 1440 0 0 0.2 0.2 {}
N 3220 820 3280 820 {lab=pv}
C {devices/lab_wire.sym} 3220 820 0 0 {name=l13 lab=pv}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3220 1000 0 0 {name=CC model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
N 3220 820 3220 970 {lab=pv}
N 3220 1030 3220 1150 {lab=x}
T {160 fF Miller cap, the loop's dominant pole.} 3060 650 0 0 0.2 0.2 {}
T {A cap from pv to vdd slewed for 300 ns at power-up.} 3060 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 820 0 0 {name=MPV W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 820 0 1 {name=l14 lab=vdd}
N 3320 700 3320 790 {lab=vdd}
N 3320 850 3320 1150 {lab=x}
N 3320 1150 3320 1220 {lab=x}
N 3200 1150 3220 1150 {lab=x}
N 3220 1150 3320 1150 {lab=x}
N 3200 1150 3200 1250 {lab=x}
N 3140 1250 3200 1250 {lab=x}
T {matched to MP1} 3350 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3320 1250 0 0 {name=RREF L=78 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 1250 0 0 {name=l15 lab=vss}
N 3320 1280 3320 1500 {lab=vss}
T {37 k: 24 uA at typical, the type of the slicers' legs} 3350 1300 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2800 910 0 0 {name=l16 lab=vx}
C {devices/lab_wire.sym} 3200 1150 0 0 {name=l17 lab=x}
C {devices/lab_wire.sym} 3000 1100 0 0 {name=l18 lab=na}
C {devices/lab_wire.sym} 3000 1320 0 0 {name=l19 lab=tail}
C {devices/code_shown.sym} 3420 950 0 0 {name=s1 only_toplevel=false value=".nodeset v(pv)=0.5"}
T {Newton from zero, with MPV full on, fails and the operating point falls back on source stepping.} 3420 900 0 0 0.2 0.2 {}
