* Slicer threshold DAC voltage over the codes

.include {{HEADER}}
.include {{NETLIST}}

* supplies, the DAC bias from the bias cell and the clock held low
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
iref_src vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p
xbias iref hi nbias_ctle nbias_dac nbias_rx vdd 0 bias

* inputs at the CTLE output common mode through about the CTLE's output resistance
vcm cm 0 {{CM}}
rp cm inp 400
rn cm inn 400

* code sources, sign bit first
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdac inp inn 0 q qn t7 t6 t5 t4 t3 t2 t1 t0 nbias_dac vdd 0 slicer

* the threshold network has a false operating point far below ground
.nodeset v(xdac.cm)={{CM}} v(xdac.ap)={{CM}} v(xdac.an)={{CM}}

.control
{{SWEEP}}
quit 0
.endc
.end
