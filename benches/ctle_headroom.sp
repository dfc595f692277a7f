CTLE input pair headroom over the eight presets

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

* One CTLE with its pad held at one level. The slicers are left out: their input networks draw
* little DC current from outp and outn, and without them the margin comes out a few millivolts lower.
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

vdd vdd 0 {vdd}
xtop0 topp0 topn0 k4 k3 k2 k1 k0 vdd 0 held_lane p2=0 p1=0 p0=0 pad={vddq}
xtop1 topp1 topn1 k4 k3 k2 k1 k0 vdd 0 held_lane p2=0 p1=0 p0=1 pad={vddq}
xtop2 topp2 topn2 k4 k3 k2 k1 k0 vdd 0 held_lane p2=0 p1=1 p0=0 pad={vddq}
xtop3 topp3 topn3 k4 k3 k2 k1 k0 vdd 0 held_lane p2=0 p1=1 p0=1 pad={vddq}
xtop4 topp4 topn4 k4 k3 k2 k1 k0 vdd 0 held_lane p2=1 p1=0 p0=0 pad={vddq}
xtop5 topp5 topn5 k4 k3 k2 k1 k0 vdd 0 held_lane p2=1 p1=0 p0=1 pad={vddq}
xtop6 topp6 topn6 k4 k3 k2 k1 k0 vdd 0 held_lane p2=1 p1=1 p0=0 pad={vddq}
xtop7 topp7 topn7 k4 k3 k2 k1 k0 vdd 0 held_lane p2=1 p1=1 p0=1 pad={vddq}
xbot0 bottomp0 bottomn0 k4 k3 k2 k1 k0 vdd 0 held_lane p2=0 p1=0 p0=0 pad=0.72
xbot1 bottomp1 bottomn1 k4 k3 k2 k1 k0 vdd 0 held_lane p2=0 p1=0 p0=1 pad=0.72
xbot2 bottomp2 bottomn2 k4 k3 k2 k1 k0 vdd 0 held_lane p2=0 p1=1 p0=0 pad=0.72
xbot3 bottomp3 bottomn3 k4 k3 k2 k1 k0 vdd 0 held_lane p2=0 p1=1 p0=1 pad=0.72
xbot4 bottomp4 bottomn4 k4 k3 k2 k1 k0 vdd 0 held_lane p2=1 p1=0 p0=0 pad=0.72
xbot5 bottomp5 bottomn5 k4 k3 k2 k1 k0 vdd 0 held_lane p2=1 p1=0 p0=1 pad=0.72
xbot6 bottomp6 bottomn6 k4 k3 k2 k1 k0 vdd 0 held_lane p2=1 p1=1 p0=0 pad=0.72
xbot7 bottomp7 bottomn7 k4 k3 k2 k1 k0 vdd 0 held_lane p2=1 p1=1 p0=1 pad=0.72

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

vk4 k4 0 {c4 * vdd}
vk3 k3 0 {c3 * vdd}
vk2 k2 0 {c2 * vdd}
vk1 k1 0 {c1 * vdd}
vk0 k0 0 {c0 * vdd}

* Skip gmin stepping and go straight to source stepping, which the copies held at 0.72 V need at ff
* and -20 C.
.option gminsteps=0

.control
op

* least saturation margin of both input devices, every pad at VDDQ, then at 0.72 V
let top_p = vector(8)
let top_n = vector(8)
let bottom_p = vector(8)
let bottom_n = vector(8)
foreach p 0 1 2 3 4 5 6 7
  let top_p[$p] = v(topn{$p}) - v(xtop{$p}.xctle.sp) - @m.xutop{$p}p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let top_n[$p] = v(topp{$p}) - v(xtop{$p}.xctle.sn) - @m.xutop{$p}n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let bottom_p[$p] = v(bottomn{$p}) - v(xbot{$p}.xctle.sp) - @m.xubot{$p}p.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let bottom_n[$p] = v(bottomp{$p}) - v(xbot{$p}.xctle.sn) - @m.xubot{$p}n.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
let sat_top_mv = vecmin(top_p) * 1000
if vecmin(top_n) < vecmin(top_p)
  let sat_top_mv = vecmin(top_n) * 1000
end
let sat_bottom_mv = vecmin(bottom_p) * 1000
if vecmin(bottom_n) < vecmin(bottom_p)
  let sat_bottom_mv = vecmin(bottom_n) * 1000
end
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
.endc
.end
