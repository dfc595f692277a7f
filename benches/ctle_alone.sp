CTLE boost over the eight presets, four slicer inputs as load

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

* The input side of one slicer, as the slicer sheet draws it: the input pair on its tail, in
* evaluation once both drains have fallen to the tail (the largest gate capacitance), and the
* common-mode resistors to their hold capacitor. The latch and threshold pair stay out, so that
* this configuration loads the CTLE with kit devices only.
.subckt slicer_input inp inn vdd vss
xtail tail vdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xpairp tail inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xpairn tail inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrp cm inp vss sky130_fd_pr__res_xhigh_po_0p69 L=32 mult=1 m=1
xrn cm inn vss sky130_fd_pr__res_xhigh_po_0p69 L=32 mult=1 m=1
xhold cm vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends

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

* four slicer inputs in evaluation
xinput1 outp outn vdd vss slicer_input
xinput2 outp outn vdd vss slicer_input
xinput3 outp outn vdd vss slicer_input
xinput4 outp outn vdd vss slicer_input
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



* Skip gmin stepping and go straight to source stepping, which the bias node of the PMOS source
* mirror needs at ff and -20 C.
.option gminsteps=0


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


ac dec 100 1e6 2e9
let boost = vector(8)
let dcgain = vector(8)

* gain at 1 MHz and 800 MHz, first 1 dB rise and peak of each preset
let f = real(frequency)
foreach p 0 1 2 3 4 5 6 7
  let h = v(outp{$p}) - v(outn{$p})
  meas ac lo find vdb(h) at=1e6
  meas ac hi find vdb(h) at=800e6
  let b = hi - lo
  let g = 10 ^ (lo / 20)
  let boost[$p] = b
  let dcgain[$p] = g
  let hdb = vdb(h)
  let risen = hdb gt (lo + 1)
  let rise_mhz = vecmin(f * risen + 1e12 * (1 - risen)) / 1e6
  let top = vecmax(hdb)
  let peaking = top - lo
  let at_top = hdb ge (top - 0.001)
  let peak_mhz = vecmin(f * at_top + 1e12 * (1 - at_top)) / 1e6
  echo "preset $p: boost $&b dB, dc gain $&g"
  echo "boost_p{$p}_db = $&b"
  echo "peaking_p{$p}_db = $&peaking"
  echo "peak_p{$p}_mhz = $&peak_mhz"
  if rise_mhz < 1e5
    echo "rise1db_p{$p}_mhz = $&rise_mhz"
  else
    echo "preset $p: the gain never rises 1 dB above its DC value"
  end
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
