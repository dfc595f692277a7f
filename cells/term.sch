v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {60 ohm to VDDQ in four 240 ohm legs, on while odt_n is low} -400 -380 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=odt_n}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vddq}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=160 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddq}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=leg1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=odt_n}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddq}
T {24 ohm, 10% of the leg} 60 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 20 150 0 0 {name=R1 W=5 L=19.8 model=res_generic_po spiceprefix=X mult=1 r="'23.1*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=leg1}
C {devices/lab_pin.sym} 20 180 0 0 {name=l6 lab=pad}
T {193 ohm body, 4.0 squares} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2 W=160 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l7 lab=vddq}
C {devices/lab_pin.sym} 440 30 0 0 {name=l8 lab=leg2}
C {devices/lab_pin.sym} 400 0 0 0 {name=l9 lab=odt_n}
C {devices/lab_pin.sym} 440 0 0 0 {name=l10 lab=vddq}
C {sky130_fd_pr/res_generic_po.sym} 440 150 0 0 {name=R2 W=5 L=19.8 model=res_generic_po spiceprefix=X mult=1 r="'23.1*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
C {devices/lab_pin.sym} 440 120 0 0 {name=l11 lab=leg2}
C {devices/lab_pin.sym} 440 180 0 0 {name=l12 lab=pad}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3 W=160 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l13 lab=vddq}
C {devices/lab_pin.sym} 860 30 0 0 {name=l14 lab=leg3}
C {devices/lab_pin.sym} 820 0 0 0 {name=l15 lab=odt_n}
C {devices/lab_pin.sym} 860 0 0 0 {name=l16 lab=vddq}
C {sky130_fd_pr/res_generic_po.sym} 860 150 0 0 {name=R3 W=5 L=19.8 model=res_generic_po spiceprefix=X mult=1 r="'23.1*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
C {devices/lab_pin.sym} 860 120 0 0 {name=l17 lab=leg3}
C {devices/lab_pin.sym} 860 180 0 0 {name=l18 lab=pad}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=M4 W=160 L=0.15 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l19 lab=vddq}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l20 lab=leg4}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l21 lab=odt_n}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=vddq}
C {sky130_fd_pr/res_generic_po.sym} 1280 150 0 0 {name=R4 W=5 L=19.8 model=res_generic_po spiceprefix=X mult=1 r="'23.1*sw_poly_head_res'" format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"}
C {devices/lab_pin.sym} 1280 120 0 0 {name=l23 lab=leg4}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l24 lab=pad}
T {r: two heads of 14 licon at 152 ohm and 13 mcon at 9.3 ohm} 80 220 0 0 0.2 0.2 {}
T {heads follow the kit's head corner factor} 80 245 0 0 0.2 0.2 {}
