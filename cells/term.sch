v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {60 ohm to VDDQ in four 240 ohm legs, on while odt_n is low} -400 -380 0 0 0.5 0.5 {}
C {devices/iopin.sym} 1140 240 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=odt_n}
C {devices/iopin.sym} -200 -120 0 1 {name=p3 lab=vddq}
N -200 -120 20 -120 {lab=vddq}
N 20 -120 60 -120 {lab=vddq}
N 60 -120 320 -120 {lab=vddq}
N 320 -120 360 -120 {lab=vddq}
N 360 -120 620 -120 {lab=vddq}
N 620 -120 660 -120 {lab=vddq}
N 660 -120 920 -120 {lab=vddq}
N 920 -120 960 -120 {lab=vddq}
N -200 60 -40 60 {lab=odt_n}
N -40 60 260 60 {lab=odt_n}
N 260 60 560 60 {lab=odt_n}
N 560 60 860 60 {lab=odt_n}
N 20 240 320 240 {lab=pad}
N 320 240 620 240 {lab=pad}
N 620 240 920 240 {lab=pad}
N 920 240 1140 240 {lab=pad}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=160 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -120 20 -30 {lab=vddq}
N 20 0 60 0 {lab=vddq}
N 60 0 60 -120 {lab=vddq}
N -20 0 -40 0 {lab=odt_n}
N -40 0 -40 60 {lab=odt_n}
N 20 30 20 90 {lab=leg1}
N 20 90 20 120 {lab=leg1}
C {devices/lab_wire.sym} 20 90 0 1 {name=l1 lab=leg1}
T {24 ohm, 10% of the leg} 100 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 20 150 0 0 {name=R1 W=5 L=19.8 model=res_generic_po spiceprefix=X mult=1 r="'23.1*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
N 20 180 20 240 {lab=pad}
T {193 ohm body, 4.0 squares} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 W=160 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
N 320 -120 320 -30 {lab=vddq}
N 320 0 360 0 {lab=vddq}
N 360 0 360 -120 {lab=vddq}
N 280 0 260 0 {lab=odt_n}
N 260 0 260 60 {lab=odt_n}
N 320 30 320 90 {lab=leg2}
N 320 90 320 120 {lab=leg2}
C {devices/lab_wire.sym} 320 90 0 1 {name=l2 lab=leg2}
C {sky130_fd_pr/res_generic_po.sym} 320 150 0 0 {name=R2 W=5 L=19.8 model=res_generic_po spiceprefix=X mult=1 r="'23.1*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
N 320 180 320 240 {lab=pad}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=160 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 -120 620 -30 {lab=vddq}
N 620 0 660 0 {lab=vddq}
N 660 0 660 -120 {lab=vddq}
N 580 0 560 0 {lab=odt_n}
N 560 0 560 60 {lab=odt_n}
N 620 30 620 90 {lab=leg3}
N 620 90 620 120 {lab=leg3}
C {devices/lab_wire.sym} 620 90 0 1 {name=l3 lab=leg3}
C {sky130_fd_pr/res_generic_po.sym} 620 150 0 0 {name=R3 W=5 L=19.8 model=res_generic_po spiceprefix=X mult=1 r="'23.1*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
N 620 180 620 240 {lab=pad}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=160 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
N 920 -120 920 -30 {lab=vddq}
N 920 0 960 0 {lab=vddq}
N 960 0 960 -120 {lab=vddq}
N 880 0 860 0 {lab=odt_n}
N 860 0 860 60 {lab=odt_n}
N 920 30 920 90 {lab=leg4}
N 920 90 920 120 {lab=leg4}
C {devices/lab_wire.sym} 920 90 0 1 {name=l4 lab=leg4}
C {sky130_fd_pr/res_generic_po.sym} 920 150 0 0 {name=R4 W=5 L=19.8 model=res_generic_po spiceprefix=X mult=1 r="'23.1*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
N 920 180 920 240 {lab=pad}
T {r: two heads of 14 licon at 152 ohm and 13 mcon at 9.3 ohm} 100 280 0 0 0.2 0.2 {}
T {heads follow the kit's head corner factor} 100 305 0 0 0.2 0.2 {}
