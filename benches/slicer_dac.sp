Slicer threshold DAC, static sweep of all codes
* Run: ngspice -b benches/slicer_dac.sp HEADER build/cells/slicer.spice build/cells/bias.spice
* Operating point of the threshold voltage ap - an at every code from -127 to +127, clock held low.
* The threshold follows ap - an through the matched threshold pair, so this sweep checks the order of
* all 255 codes; benches/slicer.sp measures the thresholds themselves.

vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1meg
cref vdd iref 1p
xbias iref vdd nbias_ctle nbias nbias_rx vdd 0 bias
vclk clk 0 dc 0
vcm cm 0 1.175
rsp cm inp 1k
rsn cm inn 1k
vt7 thr7 0 dc 0
vt6 thr6 0 dc 0
vt5 thr5 0 dc 0
vt4 thr4 0 dc 0
vt3 thr3 0 dc 0
vt2 thr2 0 dc 0
vt1 thr1 0 dc 0
vt0 thr0 0 dc 0
xdut inp inn clk q qn thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 nbias vdd 0 slicer
.nodeset v(xdut.cm)=1.17 v(xdut.ap)=1.17 v(xdut.an)=1.17

.control
set num_threads=1
let vsup = @vdd[dc]
let vdac = vector(255)
let failed = 0
let ic = 0
while ic < 255
  let code = ic - 127
  let mag = abs(code)
  if code > 0
    alter vt7 dc = $&vsup
  else
    alter vt7 dc = 0
  end
  let bit = floor(mag/64) - 2*floor(mag/128)
  let bv = bit*vsup
  alter vt6 dc = $&bv
  let bit = floor(mag/32) - 2*floor(mag/64)
  let bv = bit*vsup
  alter vt5 dc = $&bv
  let bit = floor(mag/16) - 2*floor(mag/32)
  let bv = bit*vsup
  alter vt4 dc = $&bv
  let bit = floor(mag/8) - 2*floor(mag/16)
  let bv = bit*vsup
  alter vt3 dc = $&bv
  let bit = floor(mag/4) - 2*floor(mag/8)
  let bv = bit*vsup
  alter vt2 dc = $&bv
  let bit = floor(mag/2) - 2*floor(mag/4)
  let bv = bit*vsup
  alter vt1 dc = $&bv
  let bit = mag - 2*floor(mag/2)
  let bv = bit*vsup
  alter vt0 dc = $&bv
  op
  let vdac[ic] = v(xdut.ap) - v(xdut.an)
  let cmerr = v(xdut.cm) - 1.175
  if abs(cmerr) > 0.2
    echo "operating point off at code $&code"
    let failed = 1
  end
  destroy all
  let ic = ic + 1
end

* order and steps
let dmin = 1
let dmax = 0
let ic = 1
while ic < 255
  let d = vdac[ic] - vdac[ic - 1]
  if d < dmin
    let dmin = d
  end
  if d > dmax
    let dmax = d
  end
  let ic = ic + 1
end
let mono = 0
if dmin > 0
  let mono = 1
end
let dminmv = dmin*1000
let dmaxmv = dmax*1000
let avg = (vdac[254] - vdac[0])/254*1000
let top = vdac[254]*1000
let bottom = vdac[0]*1000
echo "vdac_monotonic = $&mono"
echo "vdac_step_min_mv = $&dminmv"
echo "vdac_step_max_mv = $&dmaxmv"
echo "vdac_step_avg_mv = $&avg"
echo "vdac_p127_mv = $&top"
echo "vdac_m127_mv = $&bottom"
if failed > 0
  quit 1
end
quit 0
.endc
