CTLE boost over the eight presets

* Pick the bank code that the replica loop locks at this corner. The loop follows the RC of the
* kit's res_high_po and MIM units, so the code is keyed on the sheet resistance and MIM density of
* the corner that is loaded (5 at res/cap high, 13 at nominal, 24 at res/cap low, as the tune bench
* locks them). A supply-derived parameter would not see the passives.
.param rc_corner = {sw_sky130_fd_pr__res_high_po_rs / 325 * sw_cap_mim_ca / 2e-15}
.param cap_code = {rc_corner > 1.15 ? 5 : (rc_corner < 0.87 ? 24 : 13)}
.param c4 = {floor(cap_code / 16)}
.param c3 = {floor(cap_code / 8) - 2 * floor(cap_code / 16)}
.param c2 = {floor(cap_code / 4) - 2 * floor(cap_code / 8)}
.param c1 = {floor(cap_code / 2) - 2 * floor(cap_code / 4)}
.param c0 = {cap_code - 2 * floor(cap_code / 2)}

* one CTLE with its own line, VREF, bias and slicer load
.subckt preset_lane outp outn k4 k3 k2 k1 k0 vdd vss p2=0 p1=0 p0=0

* pad: 40 ohm DRAM driver in parallel with the 60 ohm termination, biased at VREF
vline line vss dc {0.7 * vddq} ac 1
rline line dq 24

* VREF divider output with its source impedance
vvref vref_src vss {0.7 * vddq}
rvref vref_src vref 1k
cvref vref vss 10p

* IREF into the bias diode
ibias vdd nbias 20u
rbias vdd nbias 1meg
cbias vdd nbias 1p
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* control pins at CMOS levels
vp2 preset2 vss {p2 * vdd}
vp1 preset1 vss {p1 * vdd}
vp0 preset0 vss {p0 * vdd}
vhalf half vss 0
ven en vss {vdd}

xctle dq vref outp outn preset2 preset1 preset0 half k4 k3 k2 k1 k0 nbias en vdd vss ctle

* four slicers in evaluation, their larger input capacitance, plus the output wire
vclk clk vss {vdd}
xslice1 outp outn clk q1 qn1 vss vss vss vss vss vss vss vss nbias vdd vss slicer
xslice2 outp outn clk q2 qn2 vss vss vss vss vss vss vss vss nbias vdd vss slicer
xslice3 outp outn clk q3 qn3 vss vss vss vss vss vss vss vss nbias vdd vss slicer
xslice4 outp outn clk q4 qn4 vss vss vss vss vss vss vss vss nbias vdd vss slicer
* route to the four slicers, 100 um estimated
croutep outp vss 20f
crouten outn vss 20f
.ends

vdd vdd 0 {vdd}
vk4 k4 0 {c4 * vdd}
vk3 k3 0 {c3 * vdd}
vk2 k2 0 {c2 * vdd}
vk1 k1 0 {c1 * vdd}
vk0 k0 0 {c0 * vdd}

xlane0 outp0 outn0 k4 k3 k2 k1 k0 vdd 0 preset_lane p2=0 p1=0 p0=0
xlane1 outp1 outn1 k4 k3 k2 k1 k0 vdd 0 preset_lane p2=0 p1=0 p0=1
xlane2 outp2 outn2 k4 k3 k2 k1 k0 vdd 0 preset_lane p2=0 p1=1 p0=0
xlane3 outp3 outn3 k4 k3 k2 k1 k0 vdd 0 preset_lane p2=0 p1=1 p0=1
xlane4 outp4 outn4 k4 k3 k2 k1 k0 vdd 0 preset_lane p2=1 p1=0 p0=0
xlane5 outp5 outn5 k4 k3 k2 k1 k0 vdd 0 preset_lane p2=1 p1=0 p0=1
xlane6 outp6 outn6 k4 k3 k2 k1 k0 vdd 0 preset_lane p2=1 p1=1 p0=0
xlane7 outp7 outn7 k4 k3 k2 k1 k0 vdd 0 preset_lane p2=1 p1=1 p0=1

* The same CTLE with its pad held at one level, for the saturation margin in the first operating
* point. These copies leave the slicers out. The slicers' input networks draw little DC current from
* outp and outn, and without them the margin comes out a few millivolts lower.
.subckt held_lane outp outn k4 k3 k2 k1 k0 vdd vss p2=0 p1=0 p0=0 pad=0
vline line vss {pad}
rline line dq 24
vvref vref_src vss {0.7 * vddq}
rvref vref_src vref 1k
cvref vref vss 10p
ibias vdd nbias 20u
rbias vdd nbias 1meg
cbias vdd nbias 1p
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
vp2 preset2 vss {p2 * vdd}
vp1 preset1 vss {p1 * vdd}
vp0 preset0 vss {p0 * vdd}
vhalf half vss 0
ven en vss {vdd}
xctle dq vref outp outn preset2 preset1 preset0 half k4 k3 k2 k1 k0 nbias en vdd vss ctle
.ends

* own supply, so that the power figure stays that of the eight lanes above
vddh vddh 0 {vdd}
xtop0 topp0 topn0 k4 k3 k2 k1 k0 vddh 0 held_lane p2=0 p1=0 p0=0 pad={vddq}
xtop1 topp1 topn1 k4 k3 k2 k1 k0 vddh 0 held_lane p2=0 p1=0 p0=1 pad={vddq}
xtop2 topp2 topn2 k4 k3 k2 k1 k0 vddh 0 held_lane p2=0 p1=1 p0=0 pad={vddq}
xtop3 topp3 topn3 k4 k3 k2 k1 k0 vddh 0 held_lane p2=0 p1=1 p0=1 pad={vddq}
xtop4 topp4 topn4 k4 k3 k2 k1 k0 vddh 0 held_lane p2=1 p1=0 p0=0 pad={vddq}
xtop5 topp5 topn5 k4 k3 k2 k1 k0 vddh 0 held_lane p2=1 p1=0 p0=1 pad={vddq}
xtop6 topp6 topn6 k4 k3 k2 k1 k0 vddh 0 held_lane p2=1 p1=1 p0=0 pad={vddq}
xtop7 topp7 topn7 k4 k3 k2 k1 k0 vddh 0 held_lane p2=1 p1=1 p0=1 pad={vddq}
xbot0 bottomp0 bottomn0 k4 k3 k2 k1 k0 vddh 0 held_lane p2=0 p1=0 p0=0 pad=0.72
xbot1 bottomp1 bottomn1 k4 k3 k2 k1 k0 vddh 0 held_lane p2=0 p1=0 p0=1 pad=0.72
xbot2 bottomp2 bottomn2 k4 k3 k2 k1 k0 vddh 0 held_lane p2=0 p1=1 p0=0 pad=0.72
xbot3 bottomp3 bottomn3 k4 k3 k2 k1 k0 vddh 0 held_lane p2=0 p1=1 p0=1 pad=0.72
xbot4 bottomp4 bottomn4 k4 k3 k2 k1 k0 vddh 0 held_lane p2=1 p1=0 p0=0 pad=0.72
xbot5 bottomp5 bottomn5 k4 k3 k2 k1 k0 vddh 0 held_lane p2=1 p1=0 p0=1 pad=0.72
xbot6 bottomp6 bottomn6 k4 k3 k2 k1 k0 vddh 0 held_lane p2=1 p1=1 p0=0 pad=0.72
xbot7 bottomp7 bottomn7 k4 k3 k2 k1 k0 vddh 0 held_lane p2=1 p1=1 p0=1 pad=0.72

* One input unit that copies the terminal voltages of a held CTLE's input device through
* followers, for its saturation voltage. The copies read the CTLE's nodes by name, which an
* extracted netlist keeps, while it numbers the devices themselves.
.subckt input_unit drain gate source
edrain d 0 drain 0 1
egate g 0 gate 0 1
esource s 0 source 0 1
xm d g s 0 sky130_fd_pr__nfet_01v8_lvt L=0.25 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
.ends

xutop0p topn0 xtop0.dq xtop0.xctle.sp input_unit
xutop0n topp0 xtop0.vref xtop0.xctle.sn input_unit
xutop1p topn1 xtop1.dq xtop1.xctle.sp input_unit
xutop1n topp1 xtop1.vref xtop1.xctle.sn input_unit
xutop2p topn2 xtop2.dq xtop2.xctle.sp input_unit
xutop2n topp2 xtop2.vref xtop2.xctle.sn input_unit
xutop3p topn3 xtop3.dq xtop3.xctle.sp input_unit
xutop3n topp3 xtop3.vref xtop3.xctle.sn input_unit
xutop4p topn4 xtop4.dq xtop4.xctle.sp input_unit
xutop4n topp4 xtop4.vref xtop4.xctle.sn input_unit
xutop5p topn5 xtop5.dq xtop5.xctle.sp input_unit
xutop5n topp5 xtop5.vref xtop5.xctle.sn input_unit
xutop6p topn6 xtop6.dq xtop6.xctle.sp input_unit
xutop6n topp6 xtop6.vref xtop6.xctle.sn input_unit
xutop7p topn7 xtop7.dq xtop7.xctle.sp input_unit
xutop7n topp7 xtop7.vref xtop7.xctle.sn input_unit
xubot0p bottomn0 xbot0.dq xbot0.xctle.sp input_unit
xubot0n bottomp0 xbot0.vref xbot0.xctle.sn input_unit
xubot1p bottomn1 xbot1.dq xbot1.xctle.sp input_unit
xubot1n bottomp1 xbot1.vref xbot1.xctle.sn input_unit
xubot2p bottomn2 xbot2.dq xbot2.xctle.sp input_unit
xubot2n bottomp2 xbot2.vref xbot2.xctle.sn input_unit
xubot3p bottomn3 xbot3.dq xbot3.xctle.sp input_unit
xubot3n bottomp3 xbot3.vref xbot3.xctle.sn input_unit
xubot4p bottomn4 xbot4.dq xbot4.xctle.sp input_unit
xubot4n bottomp4 xbot4.vref xbot4.xctle.sn input_unit
xubot5p bottomn5 xbot5.dq xbot5.xctle.sp input_unit
xubot5n bottomp5 xbot5.vref xbot5.xctle.sn input_unit
xubot6p bottomn6 xbot6.dq xbot6.xctle.sp input_unit
xubot6n bottomp6 xbot6.vref xbot6.xctle.sn input_unit
xubot7p bottomn7 xbot7.dq xbot7.xctle.sp input_unit
xubot7n bottomp7 xbot7.vref xbot7.xctle.sn input_unit


* Skip gmin stepping and go straight to source stepping. At ff and -20 C the bias node of the
* PMOS source mirror, the source nodes of the copies held at 0.72 V and the 32 slicers, whose
* latches sit balanced in evaluation, keep gmin stepping from converging, and it retries for
* many minutes before ngspice falls back to source stepping.
.option gminsteps=0

* keep the slicer DAC nodes off a false operating point
.nodeset v(xlane0.xslice1.cm)=1.17 v(xlane0.xslice1.ap)=1.17 v(xlane0.xslice1.an)=1.17
.nodeset v(xlane0.xslice2.cm)=1.17 v(xlane0.xslice2.ap)=1.17 v(xlane0.xslice2.an)=1.17
.nodeset v(xlane0.xslice3.cm)=1.17 v(xlane0.xslice3.ap)=1.17 v(xlane0.xslice3.an)=1.17
.nodeset v(xlane0.xslice4.cm)=1.17 v(xlane0.xslice4.ap)=1.17 v(xlane0.xslice4.an)=1.17
.nodeset v(xlane1.xslice1.cm)=1.17 v(xlane1.xslice1.ap)=1.17 v(xlane1.xslice1.an)=1.17
.nodeset v(xlane1.xslice2.cm)=1.17 v(xlane1.xslice2.ap)=1.17 v(xlane1.xslice2.an)=1.17
.nodeset v(xlane1.xslice3.cm)=1.17 v(xlane1.xslice3.ap)=1.17 v(xlane1.xslice3.an)=1.17
.nodeset v(xlane1.xslice4.cm)=1.17 v(xlane1.xslice4.ap)=1.17 v(xlane1.xslice4.an)=1.17
.nodeset v(xlane2.xslice1.cm)=1.17 v(xlane2.xslice1.ap)=1.17 v(xlane2.xslice1.an)=1.17
.nodeset v(xlane2.xslice2.cm)=1.17 v(xlane2.xslice2.ap)=1.17 v(xlane2.xslice2.an)=1.17
.nodeset v(xlane2.xslice3.cm)=1.17 v(xlane2.xslice3.ap)=1.17 v(xlane2.xslice3.an)=1.17
.nodeset v(xlane2.xslice4.cm)=1.17 v(xlane2.xslice4.ap)=1.17 v(xlane2.xslice4.an)=1.17
.nodeset v(xlane3.xslice1.cm)=1.17 v(xlane3.xslice1.ap)=1.17 v(xlane3.xslice1.an)=1.17
.nodeset v(xlane3.xslice2.cm)=1.17 v(xlane3.xslice2.ap)=1.17 v(xlane3.xslice2.an)=1.17
.nodeset v(xlane3.xslice3.cm)=1.17 v(xlane3.xslice3.ap)=1.17 v(xlane3.xslice3.an)=1.17
.nodeset v(xlane3.xslice4.cm)=1.17 v(xlane3.xslice4.ap)=1.17 v(xlane3.xslice4.an)=1.17
.nodeset v(xlane4.xslice1.cm)=1.17 v(xlane4.xslice1.ap)=1.17 v(xlane4.xslice1.an)=1.17
.nodeset v(xlane4.xslice2.cm)=1.17 v(xlane4.xslice2.ap)=1.17 v(xlane4.xslice2.an)=1.17
.nodeset v(xlane4.xslice3.cm)=1.17 v(xlane4.xslice3.ap)=1.17 v(xlane4.xslice3.an)=1.17
.nodeset v(xlane4.xslice4.cm)=1.17 v(xlane4.xslice4.ap)=1.17 v(xlane4.xslice4.an)=1.17
.nodeset v(xlane5.xslice1.cm)=1.17 v(xlane5.xslice1.ap)=1.17 v(xlane5.xslice1.an)=1.17
.nodeset v(xlane5.xslice2.cm)=1.17 v(xlane5.xslice2.ap)=1.17 v(xlane5.xslice2.an)=1.17
.nodeset v(xlane5.xslice3.cm)=1.17 v(xlane5.xslice3.ap)=1.17 v(xlane5.xslice3.an)=1.17
.nodeset v(xlane5.xslice4.cm)=1.17 v(xlane5.xslice4.ap)=1.17 v(xlane5.xslice4.an)=1.17
.nodeset v(xlane6.xslice1.cm)=1.17 v(xlane6.xslice1.ap)=1.17 v(xlane6.xslice1.an)=1.17
.nodeset v(xlane6.xslice2.cm)=1.17 v(xlane6.xslice2.ap)=1.17 v(xlane6.xslice2.an)=1.17
.nodeset v(xlane6.xslice3.cm)=1.17 v(xlane6.xslice3.ap)=1.17 v(xlane6.xslice3.an)=1.17
.nodeset v(xlane6.xslice4.cm)=1.17 v(xlane6.xslice4.ap)=1.17 v(xlane6.xslice4.an)=1.17
.nodeset v(xlane7.xslice1.cm)=1.17 v(xlane7.xslice1.ap)=1.17 v(xlane7.xslice1.an)=1.17
.nodeset v(xlane7.xslice2.cm)=1.17 v(xlane7.xslice2.ap)=1.17 v(xlane7.xslice2.an)=1.17
.nodeset v(xlane7.xslice3.cm)=1.17 v(xlane7.xslice3.ap)=1.17 v(xlane7.xslice3.an)=1.17
.nodeset v(xlane7.xslice4.cm)=1.17 v(xlane7.xslice4.ap)=1.17 v(xlane7.xslice4.an)=1.17

.control
op

* report the operating point of one lane
let code = @vk4[dc] / v(vdd) * 16 + @vk3[dc] / v(vdd) * 8 + @vk2[dc] / v(vdd) * 4 + @vk1[dc] / v(vdd) * 2 + @vk0[dc] / v(vdd)
let cm = (v(outp0) + v(outn0)) / 2
let power = v(vdd) * (-i(vdd) - 8 * 20e-6) / 8 * 1e3
echo "bank code $&code"
if cm < 0.5 or cm > 1.8 or power < 0.1 or power > 20
  echo "operating point out of range: common mode $&cm V, power $&power mW"
  quit 1
end
echo "out_cm_v = $&cm"
echo "power_mw = $&power"

* least saturation margin of both input devices, every pad at VDDQ, then at 0.72 V
let top = vector(16)
let top[0] = v(topn0) - v(xtop0.xctle.sp) - @m.xutop0p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[1] = v(topp0) - v(xtop0.xctle.sn) - @m.xutop0n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[2] = v(topn1) - v(xtop1.xctle.sp) - @m.xutop1p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[3] = v(topp1) - v(xtop1.xctle.sn) - @m.xutop1n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[4] = v(topn2) - v(xtop2.xctle.sp) - @m.xutop2p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[5] = v(topp2) - v(xtop2.xctle.sn) - @m.xutop2n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[6] = v(topn3) - v(xtop3.xctle.sp) - @m.xutop3p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[7] = v(topp3) - v(xtop3.xctle.sn) - @m.xutop3n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[8] = v(topn4) - v(xtop4.xctle.sp) - @m.xutop4p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[9] = v(topp4) - v(xtop4.xctle.sn) - @m.xutop4n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[10] = v(topn5) - v(xtop5.xctle.sp) - @m.xutop5p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[11] = v(topp5) - v(xtop5.xctle.sn) - @m.xutop5n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[12] = v(topn6) - v(xtop6.xctle.sp) - @m.xutop6p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[13] = v(topp6) - v(xtop6.xctle.sn) - @m.xutop6n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[14] = v(topn7) - v(xtop7.xctle.sp) - @m.xutop7p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let top[15] = v(topp7) - v(xtop7.xctle.sn) - @m.xutop7n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom = vector(16)
let bottom[0] = v(bottomn0) - v(xbot0.xctle.sp) - @m.xubot0p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[1] = v(bottomp0) - v(xbot0.xctle.sn) - @m.xubot0n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[2] = v(bottomn1) - v(xbot1.xctle.sp) - @m.xubot1p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[3] = v(bottomp1) - v(xbot1.xctle.sn) - @m.xubot1n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[4] = v(bottomn2) - v(xbot2.xctle.sp) - @m.xubot2p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[5] = v(bottomp2) - v(xbot2.xctle.sn) - @m.xubot2n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[6] = v(bottomn3) - v(xbot3.xctle.sp) - @m.xubot3p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[7] = v(bottomp3) - v(xbot3.xctle.sn) - @m.xubot3n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[8] = v(bottomn4) - v(xbot4.xctle.sp) - @m.xubot4p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[9] = v(bottomp4) - v(xbot4.xctle.sn) - @m.xubot4n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[10] = v(bottomn5) - v(xbot5.xctle.sp) - @m.xubot5p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[11] = v(bottomp5) - v(xbot5.xctle.sn) - @m.xubot5n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[12] = v(bottomn6) - v(xbot6.xctle.sp) - @m.xubot6p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[13] = v(bottomp6) - v(xbot6.xctle.sn) - @m.xubot6n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[14] = v(bottomn7) - v(xbot7.xctle.sp) - @m.xubot7p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let bottom[15] = v(bottomp7) - v(xbot7.xctle.sn) - @m.xubot7n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_top_mv = vecmin(top) * 1000
let sat_bottom_mv = vecmin(bottom) * 1000
if sat_top_mv < -1800 or sat_top_mv > 1800 or sat_bottom_mv < -1800 or sat_bottom_mv > 1800
  echo "saturation margins out of range"
  quit 1
end
let sat_mv = sat_top_mv
if sat_bottom_mv < sat_top_mv
  let sat_mv = sat_bottom_mv
end
echo "sat_margin_mv = $&sat_mv"
echo "sat_margin_top_mv = $&sat_top_mv"
echo "sat_margin_bottom_mv = $&sat_bottom_mv"

ac dec 100 1e6 2e9
let boost = vector(8)
let dcgain = vector(8)

* gain at 1 MHz and 800 MHz, first 1 dB rise and peak of each preset
let f = real(frequency)
let h = v(outp0) - v(outn0)
meas ac lo find vdb(h) at=1e6
meas ac hi find vdb(h) at=800e6
let b = hi - lo
let g = 10 ^ (lo / 20)
let boost[0] = b
let dcgain[0] = g
let hdb = vdb(h)
let risen = hdb gt (lo + 1)
let rise_mhz = vecmin(f * risen + 1e12 * (1 - risen)) / 1e6
let top = vecmax(hdb)
let peaking = top - lo
let at_top = hdb ge (top - 0.001)
let peak_mhz = vecmin(f * at_top + 1e12 * (1 - at_top)) / 1e6
echo "preset 0: boost $&b dB, dc gain $&g"
echo "boost_p0_db = $&b"
echo "peaking_p0_db = $&peaking"
echo "peak_p0_mhz = $&peak_mhz"
if rise_mhz < 1e5
  echo "rise1db_p0_mhz = $&rise_mhz"
else
  echo "preset 0: the gain never rises 1 dB above its DC value"
end
let h = v(outp1) - v(outn1)
meas ac lo find vdb(h) at=1e6
meas ac hi find vdb(h) at=800e6
let b = hi - lo
let g = 10 ^ (lo / 20)
let boost[1] = b
let dcgain[1] = g
let hdb = vdb(h)
let risen = hdb gt (lo + 1)
let rise_mhz = vecmin(f * risen + 1e12 * (1 - risen)) / 1e6
let top = vecmax(hdb)
let peaking = top - lo
let at_top = hdb ge (top - 0.001)
let peak_mhz = vecmin(f * at_top + 1e12 * (1 - at_top)) / 1e6
echo "preset 1: boost $&b dB, dc gain $&g"
echo "boost_p1_db = $&b"
echo "peaking_p1_db = $&peaking"
echo "peak_p1_mhz = $&peak_mhz"
if rise_mhz < 1e5
  echo "rise1db_p1_mhz = $&rise_mhz"
else
  echo "preset 1: the gain never rises 1 dB above its DC value"
end
let h = v(outp2) - v(outn2)
meas ac lo find vdb(h) at=1e6
meas ac hi find vdb(h) at=800e6
let b = hi - lo
let g = 10 ^ (lo / 20)
let boost[2] = b
let dcgain[2] = g
let hdb = vdb(h)
let risen = hdb gt (lo + 1)
let rise_mhz = vecmin(f * risen + 1e12 * (1 - risen)) / 1e6
let top = vecmax(hdb)
let peaking = top - lo
let at_top = hdb ge (top - 0.001)
let peak_mhz = vecmin(f * at_top + 1e12 * (1 - at_top)) / 1e6
echo "preset 2: boost $&b dB, dc gain $&g"
echo "boost_p2_db = $&b"
echo "peaking_p2_db = $&peaking"
echo "peak_p2_mhz = $&peak_mhz"
if rise_mhz < 1e5
  echo "rise1db_p2_mhz = $&rise_mhz"
else
  echo "preset 2: the gain never rises 1 dB above its DC value"
end
let h = v(outp3) - v(outn3)
meas ac lo find vdb(h) at=1e6
meas ac hi find vdb(h) at=800e6
let b = hi - lo
let g = 10 ^ (lo / 20)
let boost[3] = b
let dcgain[3] = g
let hdb = vdb(h)
let risen = hdb gt (lo + 1)
let rise_mhz = vecmin(f * risen + 1e12 * (1 - risen)) / 1e6
let top = vecmax(hdb)
let peaking = top - lo
let at_top = hdb ge (top - 0.001)
let peak_mhz = vecmin(f * at_top + 1e12 * (1 - at_top)) / 1e6
echo "preset 3: boost $&b dB, dc gain $&g"
echo "boost_p3_db = $&b"
echo "peaking_p3_db = $&peaking"
echo "peak_p3_mhz = $&peak_mhz"
if rise_mhz < 1e5
  echo "rise1db_p3_mhz = $&rise_mhz"
else
  echo "preset 3: the gain never rises 1 dB above its DC value"
end
let h = v(outp4) - v(outn4)
meas ac lo find vdb(h) at=1e6
meas ac hi find vdb(h) at=800e6
let b = hi - lo
let g = 10 ^ (lo / 20)
let boost[4] = b
let dcgain[4] = g
let hdb = vdb(h)
let risen = hdb gt (lo + 1)
let rise_mhz = vecmin(f * risen + 1e12 * (1 - risen)) / 1e6
let top = vecmax(hdb)
let peaking = top - lo
let at_top = hdb ge (top - 0.001)
let peak_mhz = vecmin(f * at_top + 1e12 * (1 - at_top)) / 1e6
echo "preset 4: boost $&b dB, dc gain $&g"
echo "boost_p4_db = $&b"
echo "peaking_p4_db = $&peaking"
echo "peak_p4_mhz = $&peak_mhz"
if rise_mhz < 1e5
  echo "rise1db_p4_mhz = $&rise_mhz"
else
  echo "preset 4: the gain never rises 1 dB above its DC value"
end
let h = v(outp5) - v(outn5)
meas ac lo find vdb(h) at=1e6
meas ac hi find vdb(h) at=800e6
let b = hi - lo
let g = 10 ^ (lo / 20)
let boost[5] = b
let dcgain[5] = g
let hdb = vdb(h)
let risen = hdb gt (lo + 1)
let rise_mhz = vecmin(f * risen + 1e12 * (1 - risen)) / 1e6
let top = vecmax(hdb)
let peaking = top - lo
let at_top = hdb ge (top - 0.001)
let peak_mhz = vecmin(f * at_top + 1e12 * (1 - at_top)) / 1e6
echo "preset 5: boost $&b dB, dc gain $&g"
echo "boost_p5_db = $&b"
echo "peaking_p5_db = $&peaking"
echo "peak_p5_mhz = $&peak_mhz"
if rise_mhz < 1e5
  echo "rise1db_p5_mhz = $&rise_mhz"
else
  echo "preset 5: the gain never rises 1 dB above its DC value"
end
let h = v(outp6) - v(outn6)
meas ac lo find vdb(h) at=1e6
meas ac hi find vdb(h) at=800e6
let b = hi - lo
let g = 10 ^ (lo / 20)
let boost[6] = b
let dcgain[6] = g
let hdb = vdb(h)
let risen = hdb gt (lo + 1)
let rise_mhz = vecmin(f * risen + 1e12 * (1 - risen)) / 1e6
let top = vecmax(hdb)
let peaking = top - lo
let at_top = hdb ge (top - 0.001)
let peak_mhz = vecmin(f * at_top + 1e12 * (1 - at_top)) / 1e6
echo "preset 6: boost $&b dB, dc gain $&g"
echo "boost_p6_db = $&b"
echo "peaking_p6_db = $&peaking"
echo "peak_p6_mhz = $&peak_mhz"
if rise_mhz < 1e5
  echo "rise1db_p6_mhz = $&rise_mhz"
else
  echo "preset 6: the gain never rises 1 dB above its DC value"
end
let h = v(outp7) - v(outn7)
meas ac lo find vdb(h) at=1e6
meas ac hi find vdb(h) at=800e6
let b = hi - lo
let g = 10 ^ (lo / 20)
let boost[7] = b
let dcgain[7] = g
let hdb = vdb(h)
let risen = hdb gt (lo + 1)
let rise_mhz = vecmin(f * risen + 1e12 * (1 - risen)) / 1e6
let top = vecmax(hdb)
let peaking = top - lo
let at_top = hdb ge (top - 0.001)
let peak_mhz = vecmin(f * at_top + 1e12 * (1 - at_top)) / 1e6
echo "preset 7: boost $&b dB, dc gain $&g"
echo "boost_p7_db = $&b"
echo "peaking_p7_db = $&peaking"
echo "peak_p7_mhz = $&peak_mhz"
if rise_mhz < 1e5
  echo "rise1db_p7_mhz = $&rise_mhz"
else
  echo "preset 7: the gain never rises 1 dB above its DC value"
end

* refuse a sweep that did not fill every preset
if vecmin(dcgain) < 0.01 or vecmax(dcgain) > 10 or vecmin(boost) < -20 or vecmax(boost) > 30
  echo "preset sweep incomplete or out of range"
  quit 1
end

let bmin = vecmin(boost)
let bmax = vecmax(boost)
let gmin = vecmin(dcgain)
let gmax = vecmax(dcgain)
echo "boost_min_db = $&bmin"
echo "boost_max_db = $&bmax"
echo "dc_gain_min = $&gmin"
echo "dc_gain_max = $&gmax"

.endc
.end
