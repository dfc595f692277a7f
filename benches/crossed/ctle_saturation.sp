CTLE input pair saturation over the pad swing

.csparam vddqv = {vddq}
.csparam vddv = {vdd}

* supply, and the pad through a 40 ohm DRAM driver in parallel with the 60 ohm termination
vdd vdd 0 {vdd}
vpad pad 0 {0.7 * vddq}
rline pad dq 24

* VREF divider output with its source impedance
vvref vref_src 0 {0.7 * vddq}
rvref vref_src vref 1k
cvref vref 0 10p

* IREF into the bias diode
ibias vdd nbias 20u
rbias vdd nbias 1meg
cbias vdd nbias 1p
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* preset and mode, changed between the sweeps; bank code 12
vp2 preset2 0 0
vp1 preset1 0 0
vp0 preset0 0 0
vhalf half 0 0
ven en 0 {vdd}
vk4 k4 0 0
vk3 k3 0 {vdd}
vk2 k2 0 {vdd}
vk1 k1 0 0
vk0 k0 0 0

xctle dq vref outp outn preset2 preset1 preset0 half k4 k3 k2 k1 k0 nbias en vdd 0 ctle

* The four slicers on outp and outn draw no DC current, so this sweep leaves them out.

.control
set num_threads=1
save pad outp outn xctle.sp xctle.sn
save @m.xctle.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xctle.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let worst_pad = 10
let worst_ref = 10
let pad_edge = 0
let nrun = 0

* sweep the pad from 0.72 V to VDDQ at each preset, full rate, then the end presets at half rate
foreach setting 0 1 2 3 4 5 6 7 8 15
  let code = $setting
  let hm = floor(code / 8)
  let pr = code - 8 * hm
  let b2 = floor(pr / 4) * vddv
  let b1 = (floor(pr / 2) - 2 * floor(pr / 4)) * vddv
  let b0 = (pr - 2 * floor(pr / 2)) * vddv
  let bh = hm * vddv
  alter vp2 dc = $&b2
  alter vp1 dc = $&b1
  alter vp0 dc = $&b0
  alter vhalf dc = $&bh
  dc vpad 0.72 $&vddqv 0.01
  if length(v(pad)) < 10
    echo "ctle_saturation: sweep did not run at setting $setting"
    quit 1
  end
  let nrun = nrun + 1

  * least margin of each input device over the sweep
  let mpad = v(outn) - v(xctle.sp) - @m.xctle.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mref = v(outp) - v(xctle.sn) - @m.xctle.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let lpad = vecmin(mpad)
  let lref = vecmin(mref)
  let lpadmv = lpad * 1000
  let lrefmv = lref * 1000
  let last = length(mpad) - 1
  let vds_top = v(outn)[last] - v(xctle.sp)[last]
  let vdsat_top = @m.xctle.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat][last]
  echo "preset $&pr half $&hm: least margin $&lpadmv mV on the pad side, $&lrefmv mV on the VREF side; at VDDQ vds $&vds_top V, vdsat $&vdsat_top V"
  if lpad < worst_pad
    let worst_pad = lpad
  end
  if lref < worst_ref
    let worst_ref = lref
  end

  * lowest pad level at which the pad-side device leaves saturation
  let k = 0
  while k < length(mpad)
    if mpad[k] < 0
      let edge = v(pad)[k]
      if (pad_edge = 0) | (edge < pad_edge)
        let pad_edge = edge
      end
      break
    end
    let k = k + 1
  end
  destroy all
end

if nrun < 10
  echo "ctle_saturation: not every setting ran"
  quit 1
end
let worst = worst_pad
if worst_ref < worst
  let worst = worst_ref
end
let worst_mv = worst * 1000
let worst_pad_mv = worst_pad * 1000
let worst_ref_mv = worst_ref * 1000
echo "margin_mv = $&worst_mv"
echo "margin_pad_side_mv = $&worst_pad_mv"
echo "margin_vref_side_mv = $&worst_ref_mv"
echo "triode_from_pad_v = $&pad_edge"
.endc
.end
