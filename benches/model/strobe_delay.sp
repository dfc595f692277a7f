* Strobe delay line over its codes, full and half mode

.include {{HEADER}}
.include {{NETLIST}}

.param per=1.25n halfv=0

vdd_dly vdd_dly 0 {vdd}
vdd_aux vdd_aux 0 {vdd}
vhalf half 0 {halfv}

* strobe with real edges, buffered like the receiver output stage
vsrc src 0 pulse(0 {vdd} 0.2n 100p 100p {per/2-100p} {per})
rsrc src src_r 200
xdrv1p a src_r vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv1n a src_r 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2p in a vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrv2n in a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code bits, set before each run
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* delay line loaded by the two input inverters of clk_buf and their wire
xdly in out b6 b5 b4 b3 b2 b1 b0 half vdd_dly 0 strobe_dly
xl1p l1 out vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xl1n l1 out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl2p l2 out vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xl2n l2 out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cl1 l1 0 20f
cl2 l2 0 20f

.options klu

.control
let vh = {{VDD}}/2
{{RUNS}}
quit 0
.endc
.end
