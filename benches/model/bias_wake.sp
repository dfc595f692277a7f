* Bias wake from idle with one slice's tails as load

.include {{HEADER}}
.include {{NETLIST}}

* the CTLE on a supply of its own, so that its current is measured alone
vdd vdd 0 {vdd}
vctle vdd vdd_ctle 0
vhi hi 0 {vdd}

* reference current, and the enable from the logic through 1 kohm with a 200 ps edge at {{WAKE}}
iref_src vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p
ven en_src 0 pwl(0 0 {{WAKE}} 0 {{WAKE_END}} {vdd})
ren en_src en 1k
xbias iref en nbias_ctle nbias_dac nbias_rx vdd 0 bias

* CTLE at the tuned code with the bus parked at VDDQ by the termination
vline line 0 {vddq}
rline line dq 60
vref_src vref_top 0 {vddq}
rref_top vref_top vref 1428.6
rref_bottom vref 0 3333.3
cref vref 0 10p
xctle dq vref outp outn 0 0 0 0 {{CAP}} nbias_ctle en vdd_ctle 0 ctle

* four slicers on nbias_dac at thresholds -11, +11, -64, +64 with their clocks stopped low
xsep outp outn 0 sep sepn 0 0 0 0 hi 0 hi hi nbias_dac vdd 0 slicer
xsen outp outn 0 sen senn hi 0 0 0 hi 0 hi hi nbias_dac vdd 0 slicer
xsop outp outn 0 sop sopn 0 hi 0 0 0 0 0 0 nbias_dac vdd 0 slicer
xson outp outn 0 son sonn hi hi 0 0 0 0 0 0 nbias_dac vdd 0 slicer
* route to the four slicers, 100 um estimated
croutep outp 0 20f
crouten outn 0 20f

* the threshold network has a false operating point far below ground
.nodeset v(xsep.cm)={{CM}} v(xsep.ap)={{CM}} v(xsep.an)={{CM}}
.nodeset v(xsen.cm)={{CM}} v(xsen.ap)={{CM}} v(xsen.an)={{CM}}
.nodeset v(xsop.cm)={{CM}} v(xsop.ap)={{CM}} v(xsop.an)={{CM}}
.nodeset v(xson.cm)={{CM}} v(xson.ap)={{CM}} v(xson.an)={{CM}}

* strobe receiver on nbias_rx, which stays biased through idle
vdqs dqs 0 {0.7*vddq + 0.15}
vdqs_n dqs_n 0 {0.7*vddq - 0.15}
xrx dqs dqs_n hi strobe nbias_rx vdd 0 strobe_rx

.options klu

.control
set filetype=binary
save i(vctle) v(en) v(nbias_ctle) v(nbias_dac) v(xsen.ap) v(xsen.an) v(xson.ap) v(xson.an)
tran 100p {{STOP}} 0 500p
write bias.raw
quit 0
.endc
.end
