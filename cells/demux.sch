v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {demux: even and odd 1:8 shift registers, a word register and a divide-by-8 of clkf} -900 -1240 0 0 0.5 0.5 {}
T {Chains a and b shift on clk rising. The word latches open while clkf is high in one cycle of eight. clk must stop low and clkb high in idle.} -900 -1160 0 0 0.25 0.25 {}
T {word(2k) = a(8-k), word(2k+1) = b(8-k). The word changes about 4 ns after wclk_rx rises, so capture it on the rising edge.} -900 -1120 0 0 0.25 0.25 {}
T {slip drops one divider clock, swap feeds o(n-1) to chain a and e(n) to chain b. The chains carry inverted bits.} -900 -1080 0 0 0.25 0.25 {}
T {wclk_q is the divider two strobe cycles after wclk_rx, buffered alike, so that the logic can place the load in one quarter of the word period.} -900 -1040 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -960 0 1 {name=p27 lab=vdd}
C {devices/iopin.sym} -900 -920 0 1 {name=p28 lab=vss}
T {local strobe clocks, ck follows clk and ck_b follows clkb} -800 -920 0 0 0.3 0.3 {}
C {devices/ipin.sym} -800 -800 0 0 {name=p3 lab=clk}
N -800 -800 -560 -800 {}
C {cells/demux/demux_inv.sym} -500 -800 0 0 {name=xclk1 wn=0.42 wp=0.84}
C {devices/lab_pin.sym} -520 -860 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -480 -860 0 1 {name=l2 lab=vss}
T {small load on the shared clock} -560 -716 0 0 0.2 0.2 {}
N -440 -800 -300 -800 {}
N -300 -800 -160 -800 {}
C {devices/lab_pin.sym} -300 -800 0 1 {name=l3 lab=clk_i}
C {cells/demux/demux_inv.sym} -100 -800 0 0 {name=xclk2 wn=1.26 wp=2.52}
C {devices/lab_pin.sym} -120 -860 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -80 -860 0 1 {name=l5 lab=vss}
T {drives the clocks of 18 flops} -160 -716 0 0 0.2 0.2 {}
N -40 -800 60 -800 {}
C {devices/lab_pin.sym} 60 -800 0 1 {name=l6 lab=ck}
C {devices/ipin.sym} -800 -600 0 0 {name=p4 lab=clkb}
N -800 -600 -560 -600 {}
C {cells/demux/demux_inv.sym} -500 -600 0 0 {name=xclkb1 wn=0.42 wp=0.84}
C {devices/lab_pin.sym} -520 -660 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -480 -660 0 1 {name=l8 lab=vss}
T {small load on the shared clock} -560 -516 0 0 0.2 0.2 {}
N -440 -600 -300 -600 {}
N -300 -600 -160 -600 {}
C {devices/lab_pin.sym} -300 -600 0 1 {name=l9 lab=clkb_i}
C {cells/demux/demux_inv.sym} -100 -600 0 0 {name=xclkb2 wn=1.26 wp=2.52}
C {devices/lab_pin.sym} -120 -660 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -80 -660 0 1 {name=l11 lab=vss}
T {drives the clocks of 18 flops} -160 -516 0 0 0.2 0.2 {}
N -40 -600 60 -600 {}
C {devices/lab_pin.sym} 60 -600 0 1 {name=l12 lab=ck_b}
C {devices/ipin.sym} -800 -400 0 0 {name=p7 lab=swap}
N -800 -400 -560 -400 {}
C {cells/demux/demux_inv.sym} -500 -400 0 0 {name=xswap wn=0.42 wp=0.84}
C {devices/lab_pin.sym} -520 -460 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -480 -460 0 1 {name=l14 lab=vss}
T {minimum, static control} -560 -316 0 0 0.2 0.2 {}
N -440 -400 -300 -400 {}
C {devices/lab_pin.sym} -300 -400 0 1 {name=l15 lab=swap_b}
T {even retiming on clkb, odd delay on clk, swap muxes} -800 -280 0 0 0.3 0.3 {}
T {xeven: output 2x, drives two swap muxes over a half-cycle path} -800 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -800 -120 0 0 {name=p1 lab=de}
N -800 -120 -380 -120 {}
C {cells/demux/demux_flop_static.sym} -300 -120 0 0 {name=xeven wn=0.84 wp=1.68}
C {devices/lab_pin.sym} -320 -180 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -280 -180 0 1 {name=l17 lab=vss}
N -320 -40 -320 0 {}
C {devices/lab_pin.sym} -320 0 0 0 {name=l18 lab=ck_b}
N -280 -40 -280 0 {}
C {devices/lab_pin.sym} -280 0 0 1 {name=l19 lab=ck}
N -220 -120 0 -120 {}
N 0 -120 140 -120 {}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l20 lab=even_in}
N 0 -120 0 820 {}
N 0 820 140 820 {}
C {devices/ipin.sym} -800 120 0 0 {name=p2 lab=do}
N -800 120 -560 120 {}
N -560 120 -380 120 {}
N -560 120 -560 580 {}
N -560 580 140 580 {}
C {cells/demux/demux_flop_static.sym} -300 120 0 0 {name=xodd wn=0.42 wp=0.84}
C {devices/lab_pin.sym} -320 60 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -280 60 0 1 {name=l22 lab=vss}
N -320 200 -320 240 {}
C {devices/lab_pin.sym} -320 240 0 0 {name=l23 lab=ck}
N -280 200 -280 240 {}
C {devices/lab_pin.sym} -280 240 0 1 {name=l24 lab=ck_b}
T {xodd: minimum} -460 290 0 0 0.2 0.2 {}
N -220 120 -120 120 {}
N -120 120 140 120 {}
C {devices/lab_pin.sym} -120 120 0 1 {name=l25 lab=odd_late}
C {cells/demux/demux_tinv.sym} 200 -120 0 0 {name=xa_even wn=0.84 wp=1.68}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l28 lab=swap_b}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l29 lab=swap}
T {half-cycle path from clkb, 2x} 100 -250 0 0 0.2 0.2 {}
C {cells/demux/demux_tinv.sym} 200 120 0 0 {name=xa_odd wn=0.42 wp=0.42}
C {devices/lab_pin.sym} 180 60 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 220 60 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 180 180 0 0 {name=l32 lab=swap}
C {devices/lab_pin.sym} 220 180 0 1 {name=l33 lab=swap_b}
T {minimum} 100 250 0 0 0.2 0.2 {}
N 260 -120 300 -120 {}
N 300 -120 300 0 {}
N 260 120 300 120 {}
N 300 120 300 0 {}
N 300 0 400 0 {}
C {devices/lab_pin.sym} 300 0 0 1 {name=l34 lab=a_in}
C {cells/demux/demux_tinv.sym} 200 580 0 0 {name=xb_odd wn=0.84 wp=1.68}
C {devices/lab_pin.sym} 180 520 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 220 520 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 180 640 0 0 {name=l37 lab=swap_b}
C {devices/lab_pin.sym} 220 640 0 1 {name=l38 lab=swap}
T {do arrives last, 2x} 100 470 0 0 0.2 0.2 {}
C {cells/demux/demux_tinv.sym} 200 820 0 0 {name=xb_even wn=0.84 wp=1.68}
C {devices/lab_pin.sym} 180 760 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 220 760 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 180 880 0 0 {name=l41 lab=swap}
C {devices/lab_pin.sym} 220 880 0 1 {name=l42 lab=swap_b}
T {half-cycle path from clkb, 2x} 100 950 0 0 0.2 0.2 {}
N 260 580 300 580 {}
N 300 580 300 700 {}
N 260 820 300 820 {}
N 300 820 300 700 {}
N 300 700 400 700 {}
C {devices/lab_pin.sym} 300 700 0 1 {name=l43 lab=b_in}
T {chain a, shifts on clk rising, and the even word bits} 400 -240 0 0 0.3 0.3 {}
T {xa1 and xb1 hold in the master, so a late chain input regenerates before the slave opens.} 400 -200 0 0 0.2 0.2 {}
C {cells/demux/demux_flop_static.sym} 480 0 0 0 {name=xa1 wn=0.42 wp=0.84}
C {cells/demux/demux_flop.sym} 760 0 0 0 {name=xa2}
C {cells/demux/demux_flop.sym} 1040 0 0 0 {name=xa3}
C {cells/demux/demux_flop.sym} 1320 0 0 0 {name=xa4}
C {cells/demux/demux_flop.sym} 1600 0 0 0 {name=xa5}
C {cells/demux/demux_flop.sym} 1880 0 0 0 {name=xa6}
C {cells/demux/demux_flop.sym} 2160 0 0 0 {name=xa7}
C {cells/demux/demux_flop.sym} 2440 0 0 0 {name=xa8}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 740 -60 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1060 -60 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1340 -60 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1860 -60 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1900 -60 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2140 -60 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2180 -60 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2420 -60 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2460 -60 0 1 {name=l59 lab=vss}
N 560 0 600 0 {}
N 600 0 680 0 {}
N 840 0 880 0 {}
N 880 0 960 0 {}
N 1120 0 1160 0 {}
N 1160 0 1240 0 {}
N 1400 0 1440 0 {}
N 1440 0 1520 0 {}
N 1680 0 1720 0 {}
N 1720 0 1800 0 {}
N 1960 0 2000 0 {}
N 2000 0 2080 0 {}
N 2240 0 2280 0 {}
N 2280 0 2360 0 {}
N 2520 0 2560 0 {}
C {devices/lab_pin.sym} 600 0 0 1 {name=l60 lab=a1}
C {devices/lab_pin.sym} 880 0 0 1 {name=l61 lab=a2}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l62 lab=a3}
C {devices/lab_pin.sym} 1440 0 0 1 {name=l63 lab=a4}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l64 lab=a5}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l65 lab=a6}
C {devices/lab_pin.sym} 2280 0 0 1 {name=l66 lab=a7}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l67 lab=a8}
N 460 80 460 120 {}
N 740 80 740 120 {}
N 1020 80 1020 120 {}
N 1300 80 1300 120 {}
N 1580 80 1580 120 {}
N 1860 80 1860 120 {}
N 2140 80 2140 120 {}
N 2420 80 2420 120 {}
N 400 120 460 120 {}
N 460 120 740 120 {}
N 740 120 1020 120 {}
N 1020 120 1300 120 {}
N 1300 120 1580 120 {}
N 1580 120 1860 120 {}
N 1860 120 2140 120 {}
N 2140 120 2420 120 {}
C {devices/lab_pin.sym} 400 120 0 0 {name=l68 lab=ck}
N 500 80 500 160 {}
N 780 80 780 160 {}
N 1060 80 1060 160 {}
N 1340 80 1340 160 {}
N 1620 80 1620 160 {}
N 1900 80 1900 160 {}
N 2180 80 2180 160 {}
N 2460 80 2460 160 {}
N 400 160 500 160 {}
N 500 160 780 160 {}
N 780 160 1060 160 {}
N 1060 160 1340 160 {}
N 1340 160 1620 160 {}
N 1620 160 1900 160 {}
N 1900 160 2180 160 {}
N 2180 160 2460 160 {}
C {devices/lab_pin.sym} 400 160 0 0 {name=l69 lab=ck_b}
N 600 0 600 300 {}
N 880 0 880 300 {}
N 1160 0 1160 300 {}
N 1440 0 1440 300 {}
N 1720 0 1720 300 {}
N 2000 0 2000 300 {}
N 2280 0 2280 300 {}
N 2560 0 2560 300 {}
C {cells/demux/demux_latch.sym} 660 300 0 0 {name=xla1}
C {cells/demux/demux_latch.sym} 940 300 0 0 {name=xla2}
C {cells/demux/demux_latch.sym} 1220 300 0 0 {name=xla3}
C {cells/demux/demux_latch.sym} 1500 300 0 0 {name=xla4}
C {cells/demux/demux_latch.sym} 1780 300 0 0 {name=xla5}
C {cells/demux/demux_latch.sym} 2060 300 0 0 {name=xla6}
C {cells/demux/demux_latch.sym} 2340 300 0 0 {name=xla7}
C {cells/demux/demux_latch.sym} 2620 300 0 0 {name=xla8}
C {devices/lab_pin.sym} 640 240 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 680 240 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 920 240 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 960 240 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1200 240 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1240 240 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1480 240 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1520 240 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1760 240 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1800 240 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2040 240 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 2080 240 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 2320 240 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 2360 240 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2600 240 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 2640 240 0 1 {name=l85 lab=vss}
N 720 300 760 300 {}
N 1000 300 1040 300 {}
N 1280 300 1320 300 {}
N 1560 300 1600 300 {}
N 1840 300 1880 300 {}
N 2120 300 2160 300 {}
N 2400 300 2440 300 {}
N 2680 300 2720 300 {}
C {devices/opin.sym} 760 300 0 0 {name=p10 lab=word14}
C {devices/opin.sym} 1040 300 0 0 {name=p12 lab=word12}
C {devices/opin.sym} 1320 300 0 0 {name=p14 lab=word10}
C {devices/opin.sym} 1600 300 0 0 {name=p16 lab=word8}
C {devices/opin.sym} 1880 300 0 0 {name=p18 lab=word6}
C {devices/opin.sym} 2160 300 0 0 {name=p20 lab=word4}
C {devices/opin.sym} 2440 300 0 0 {name=p22 lab=word2}
C {devices/opin.sym} 2720 300 0 0 {name=p24 lab=word0}
N 640 360 640 400 {}
N 920 360 920 400 {}
N 1200 360 1200 400 {}
N 1480 360 1480 400 {}
N 1760 360 1760 400 {}
N 2040 360 2040 400 {}
N 2320 360 2320 400 {}
N 2600 360 2600 400 {}
N 400 400 640 400 {}
N 640 400 920 400 {}
N 920 400 1200 400 {}
N 1200 400 1480 400 {}
N 1480 400 1760 400 {}
N 1760 400 2040 400 {}
N 2040 400 2320 400 {}
N 2320 400 2600 400 {}
C {devices/lab_pin.sym} 400 400 0 0 {name=l86 lab=ld}
N 680 360 680 440 {}
N 960 360 960 440 {}
N 1240 360 1240 440 {}
N 1520 360 1520 440 {}
N 1800 360 1800 440 {}
N 2080 360 2080 440 {}
N 2360 360 2360 440 {}
N 2640 360 2640 440 {}
N 400 440 680 440 {}
N 680 440 960 440 {}
N 960 440 1240 440 {}
N 1240 440 1520 440 {}
N 1520 440 1800 440 {}
N 1800 440 2080 440 {}
N 2080 440 2360 440 {}
N 2360 440 2640 440 {}
C {devices/lab_pin.sym} 400 440 0 0 {name=l87 lab=ld_b}
T {chain b, shifts on clk rising, and the odd word bits} 400 540 0 0 0.3 0.3 {}
C {cells/demux/demux_flop_static.sym} 480 700 0 0 {name=xb1 wn=0.42 wp=0.84}
C {cells/demux/demux_flop.sym} 760 700 0 0 {name=xb2}
C {cells/demux/demux_flop.sym} 1040 700 0 0 {name=xb3}
C {cells/demux/demux_flop.sym} 1320 700 0 0 {name=xb4}
C {cells/demux/demux_flop.sym} 1600 700 0 0 {name=xb5}
C {cells/demux/demux_flop.sym} 1880 700 0 0 {name=xb6}
C {cells/demux/demux_flop.sym} 2160 700 0 0 {name=xb7}
C {cells/demux/demux_flop.sym} 2440 700 0 0 {name=xb8}
C {devices/lab_pin.sym} 460 640 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 500 640 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 740 640 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 780 640 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1300 640 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1340 640 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 1620 640 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1860 640 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1900 640 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2140 640 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 2180 640 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2420 640 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 2460 640 0 1 {name=l103 lab=vss}
N 560 700 600 700 {}
N 600 700 680 700 {}
N 840 700 880 700 {}
N 880 700 960 700 {}
N 1120 700 1160 700 {}
N 1160 700 1240 700 {}
N 1400 700 1440 700 {}
N 1440 700 1520 700 {}
N 1680 700 1720 700 {}
N 1720 700 1800 700 {}
N 1960 700 2000 700 {}
N 2000 700 2080 700 {}
N 2240 700 2280 700 {}
N 2280 700 2360 700 {}
N 2520 700 2560 700 {}
C {devices/lab_pin.sym} 600 700 0 1 {name=l104 lab=b1}
C {devices/lab_pin.sym} 880 700 0 1 {name=l105 lab=b2}
C {devices/lab_pin.sym} 1160 700 0 1 {name=l106 lab=b3}
C {devices/lab_pin.sym} 1440 700 0 1 {name=l107 lab=b4}
C {devices/lab_pin.sym} 1720 700 0 1 {name=l108 lab=b5}
C {devices/lab_pin.sym} 2000 700 0 1 {name=l109 lab=b6}
C {devices/lab_pin.sym} 2280 700 0 1 {name=l110 lab=b7}
C {devices/lab_pin.sym} 2560 700 0 1 {name=l111 lab=b8}
N 460 780 460 820 {}
N 740 780 740 820 {}
N 1020 780 1020 820 {}
N 1300 780 1300 820 {}
N 1580 780 1580 820 {}
N 1860 780 1860 820 {}
N 2140 780 2140 820 {}
N 2420 780 2420 820 {}
N 400 820 460 820 {}
N 460 820 740 820 {}
N 740 820 1020 820 {}
N 1020 820 1300 820 {}
N 1300 820 1580 820 {}
N 1580 820 1860 820 {}
N 1860 820 2140 820 {}
N 2140 820 2420 820 {}
C {devices/lab_pin.sym} 400 820 0 0 {name=l112 lab=ck}
N 500 780 500 860 {}
N 780 780 780 860 {}
N 1060 780 1060 860 {}
N 1340 780 1340 860 {}
N 1620 780 1620 860 {}
N 1900 780 1900 860 {}
N 2180 780 2180 860 {}
N 2460 780 2460 860 {}
N 400 860 500 860 {}
N 500 860 780 860 {}
N 780 860 1060 860 {}
N 1060 860 1340 860 {}
N 1340 860 1620 860 {}
N 1620 860 1900 860 {}
N 1900 860 2180 860 {}
N 2180 860 2460 860 {}
C {devices/lab_pin.sym} 400 860 0 0 {name=l113 lab=ck_b}
N 600 700 600 1000 {}
N 880 700 880 1000 {}
N 1160 700 1160 1000 {}
N 1440 700 1440 1000 {}
N 1720 700 1720 1000 {}
N 2000 700 2000 1000 {}
N 2280 700 2280 1000 {}
N 2560 700 2560 1000 {}
C {cells/demux/demux_latch.sym} 660 1000 0 0 {name=xlb1}
C {cells/demux/demux_latch.sym} 940 1000 0 0 {name=xlb2}
C {cells/demux/demux_latch.sym} 1220 1000 0 0 {name=xlb3}
C {cells/demux/demux_latch.sym} 1500 1000 0 0 {name=xlb4}
C {cells/demux/demux_latch.sym} 1780 1000 0 0 {name=xlb5}
C {cells/demux/demux_latch.sym} 2060 1000 0 0 {name=xlb6}
C {cells/demux/demux_latch.sym} 2340 1000 0 0 {name=xlb7}
C {cells/demux/demux_latch.sym} 2620 1000 0 0 {name=xlb8}
C {devices/lab_pin.sym} 640 940 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 680 940 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 920 940 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 960 940 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1200 940 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1240 940 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1480 940 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1520 940 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1760 940 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1800 940 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2040 940 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 2080 940 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 2320 940 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2360 940 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2600 940 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 2640 940 0 1 {name=l129 lab=vss}
N 720 1000 760 1000 {}
N 1000 1000 1040 1000 {}
N 1280 1000 1320 1000 {}
N 1560 1000 1600 1000 {}
N 1840 1000 1880 1000 {}
N 2120 1000 2160 1000 {}
N 2400 1000 2440 1000 {}
N 2680 1000 2720 1000 {}
C {devices/opin.sym} 760 1000 0 0 {name=p9 lab=word15}
C {devices/opin.sym} 1040 1000 0 0 {name=p11 lab=word13}
C {devices/opin.sym} 1320 1000 0 0 {name=p13 lab=word11}
C {devices/opin.sym} 1600 1000 0 0 {name=p15 lab=word9}
C {devices/opin.sym} 1880 1000 0 0 {name=p17 lab=word7}
C {devices/opin.sym} 2160 1000 0 0 {name=p19 lab=word5}
C {devices/opin.sym} 2440 1000 0 0 {name=p21 lab=word3}
C {devices/opin.sym} 2720 1000 0 0 {name=p23 lab=word1}
N 640 1060 640 1100 {}
N 920 1060 920 1100 {}
N 1200 1060 1200 1100 {}
N 1480 1060 1480 1100 {}
N 1760 1060 1760 1100 {}
N 2040 1060 2040 1100 {}
N 2320 1060 2320 1100 {}
N 2600 1060 2600 1100 {}
N 400 1100 640 1100 {}
N 640 1100 920 1100 {}
N 920 1100 1200 1100 {}
N 1200 1100 1480 1100 {}
N 1480 1100 1760 1100 {}
N 1760 1100 2040 1100 {}
N 2040 1100 2320 1100 {}
N 2320 1100 2600 1100 {}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l130 lab=ld}
N 680 1060 680 1140 {}
N 960 1060 960 1140 {}
N 1240 1060 1240 1140 {}
N 1520 1060 1520 1140 {}
N 1800 1060 1800 1140 {}
N 2080 1060 2080 1140 {}
N 2360 1060 2360 1140 {}
N 2640 1060 2640 1140 {}
N 400 1140 680 1140 {}
N 680 1140 960 1140 {}
N 960 1140 1240 1140 {}
N 1240 1140 1520 1140 {}
N 1520 1140 1800 1140 {}
N 1800 1140 2080 1140 {}
N 2080 1140 2360 1140 {}
N 2360 1140 2640 1140 {}
C {devices/lab_pin.sym} 400 1140 0 0 {name=l131 lab=ld_b}
T {divider clock and slip edge detect, clkf never stops} -300 1300 0 0 0.3 0.3 {}
T {div_ck rises on clkf falling, and one edge is dropped one clkf cycle after slip rises.} -300 1340 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 1500 0 0 {name=p6 lab=slip}
N -300 1500 -80 1500 {}
C {cells/demux/demux_tspc.sym} 0 1500 0 0 {name=xslip1}
C {cells/demux/demux_tspc.sym} 280 1500 0 0 {name=xslip2}
C {cells/demux/demux_tspc.sym} 560 1500 0 0 {name=xslip3}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 260 1440 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 300 1440 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 540 1440 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 580 1440 0 1 {name=l137 lab=vss}
N 80 1500 200 1500 {}
N 360 1500 420 1500 {}
N 420 1500 480 1500 {}
N 420 1500 420 1400 {}
N 420 1400 720 1400 {}
N 720 1400 720 1480 {}
N 720 1480 760 1480 {}
N 640 1500 760 1500 {}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l138 lab=slip2_q}
C {cells/demux/demux_aoi21.sym} 820 1500 0 0 {name=xgate}
C {devices/lab_pin.sym} 800 1440 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 840 1440 0 1 {name=l140 lab=vss}
N 880 1500 960 1500 {}
C {devices/lab_pin.sym} 960 1500 0 1 {name=l141 lab=div_ck}
N 0 1580 0 1620 {}
N 280 1580 280 1620 {}
N 560 1580 560 1620 {}
N -100 1620 0 1620 {}
N 0 1620 280 1620 {}
N 280 1620 560 1620 {}
N 560 1620 700 1620 {}
N 700 1620 700 1520 {}
N 700 1520 760 1520 {}
C {devices/lab_pin.sym} -100 1620 0 0 {name=l142 lab=cf}
C {devices/ipin.sym} -900 1740 0 0 {name=p5 lab=clkf}
N -900 1740 -660 1740 {}
C {cells/demux/demux_inv.sym} -600 1740 0 0 {name=xcf1 wn=0.42 wp=0.84}
C {devices/lab_pin.sym} -620 1680 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} -580 1680 0 1 {name=l144 lab=vss}
T {small load on clkf} -660 1834 0 0 0.2 0.2 {}
N -540 1740 -450 1740 {}
N -450 1740 -360 1740 {}
C {devices/lab_pin.sym} -450 1740 0 1 {name=l145 lab=clkf_i}
C {cells/demux/demux_inv.sym} -300 1740 0 0 {name=xcf2 wn=0.84 wp=1.68}
C {devices/lab_pin.sym} -320 1680 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} -280 1680 0 1 {name=l147 lab=vss}
T {drives 3 flops, the gate and the load decode} -360 1824 0 0 0.2 0.2 {}
N -240 1740 -100 1740 {}
N -100 1740 -100 1620 {}
T {divide-by-8 twisted ring on clkf falling} 1260 1880 0 0 0.3 0.3 {}
T {Each stage is the one before it inverted and one divider clock later, so j4_q is j2_q two strobe cycles later.} 1260 1920 0 0 0.2 0.2 {}
T {rst_n low forces the ring closure high and sets the divider phase.} 1260 1950 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 1980 0 0 {name=p8 lab=rst_n}
N -300 1980 -60 1980 {}
C {cells/demux/demux_nand2.sym} 0 1960 0 0 {name=xring}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l149 lab=vss}
N 60 1960 120 1960 {}
C {cells/demux/demux_tspc.sym} 200 1960 0 0 {name=xj1}
C {cells/demux/demux_tspc.sym} 480 1960 0 0 {name=xj2}
C {cells/demux/demux_tspc.sym} 760 1960 0 0 {name=xj3}
C {cells/demux/demux_tspc.sym} 1040 1960 0 0 {name=xj4}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 220 1900 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 460 1900 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 500 1900 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 740 1900 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 780 1900 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 1060 1900 0 1 {name=l157 lab=vss}
N 280 1960 320 1960 {}
N 320 1960 400 1960 {}
N 560 1960 600 1960 {}
N 600 1960 680 1960 {}
N 840 1960 960 1960 {}
N 1120 1960 1180 1960 {}
C {devices/lab_pin.sym} 320 1960 0 1 {name=l158 lab=j1_q}
C {devices/lab_pin.sym} 600 1960 0 1 {name=l159 lab=j2_q}
C {devices/lab_pin.sym} 1180 1960 0 1 {name=l160 lab=j4_q}
N 1180 1960 1180 1860 {}
N 1180 1860 -120 1860 {}
N -120 1860 -120 1960 {}
N -120 1960 -60 1960 {}
N 200 2040 200 2080 {}
N 480 2040 480 2080 {}
N 760 2040 760 2080 {}
N 1040 2040 1040 2080 {}
N 120 2080 200 2080 {}
N 200 2080 480 2080 {}
N 480 2080 760 2080 {}
N 760 2080 1040 2080 {}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l161 lab=div_ck}
T {load window and word clocks} 400 2140 0 0 0.3 0.3 {}
N 320 1960 320 2200 {}
N 320 2200 700 2200 {}
N 600 1960 600 2220 {}
N 600 2220 700 2220 {}
N 660 2240 700 2240 {}
C {devices/lab_pin.sym} 660 2240 0 0 {name=l162 lab=cf}
C {cells/demux/demux_nand3.sym} 760 2220 0 0 {name=xload}
C {devices/lab_pin.sym} 740 2160 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 780 2160 0 1 {name=l164 lab=vss}
N 820 2220 880 2220 {}
N 880 2220 940 2220 {}
C {devices/lab_pin.sym} 880 2220 0 1 {name=l165 lab=ld_b}
C {cells/demux/demux_inv.sym} 1000 2220 0 0 {name=xld wn=0.84 wp=1.68}
C {devices/lab_pin.sym} 980 2160 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 1020 2160 0 1 {name=l167 lab=vss}
T {drives 16 latch nfets} 940 2304 0 0 0.2 0.2 {}
N 1060 2220 1120 2220 {}
C {devices/lab_pin.sym} 1120 2220 0 1 {name=l168 lab=ld}
N 1180 1960 1180 2360 {}
N 1180 2360 1240 2360 {}
C {cells/demux/demux_inv.sym} 1300 2360 0 0 {name=xwq1 wn=0.42 wp=0.84}
C {devices/lab_pin.sym} 1280 2300 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1320 2300 0 1 {name=l170 lab=vss}
T {minimum} 1240 2444 0 0 0.2 0.2 {}
N 1360 2360 1440 2360 {}
C {cells/demux/demux_inv.sym} 1500 2360 0 0 {name=xwq2 wn=1.0 wp=2.0}
C {devices/lab_pin.sym} 1480 2300 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1520 2300 0 1 {name=l172 lab=vss}
T {the drive of wclk_rx, for the logic clock input and wire} 1440 2444 0 0 0.2 0.2 {}
N 1560 2360 1800 2360 {}
C {devices/opin.sym} 1800 2360 0 0 {name=p26 lab=wclk_q}
N 600 2220 600 2560 {}
N 600 2560 1240 2560 {}
C {cells/demux/demux_inv.sym} 1300 2560 0 0 {name=xwclk1 wn=0.42 wp=0.84}
C {devices/lab_pin.sym} 1280 2500 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1320 2500 0 1 {name=l174 lab=vss}
T {minimum} 1240 2644 0 0 0.2 0.2 {}
N 1360 2560 1440 2560 {}
C {cells/demux/demux_inv.sym} 1500 2560 0 0 {name=xwclk2 wn=1.0 wp=2.0}
C {devices/lab_pin.sym} 1480 2500 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1520 2500 0 1 {name=l176 lab=vss}
T {drives the logic clock input and wire} 1440 2644 0 0 0.2 0.2 {}
N 1560 2560 1800 2560 {}
C {devices/opin.sym} 1800 2560 0 0 {name=p25 lab=wclk_rx}
