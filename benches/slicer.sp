Slicer design bench: clock to q, threshold transfer, power, input capacitance
* Run: ngspice -b benches/slicer.sp HEADER build/cells/slicer.spice build/cells/bias.spice
* (HEADER is a corner model header that sets vdd). Figures print as name = number.

.param vcm=1.175 rsrc=1k

* supply and the DAC bias from the bias cell, on a supply of its own so that the power is the slicer's
vdd vdd 0 {vdd}
vdd_bias vddb 0 {vdd}
iref vddb iref 20u
rref vddb iref 1meg
cref vddb iref 1p
xbias iref vddb nbias_ctle nbias nbias_rx vddb 0 bias

* 800 MHz clock with 30 ps edges, first rise at 0.3 ns
vclk clk 0 pulse(0 {vdd} 0.3n 30p 30p 595p 1.25n) ac 0

* ctle output model: common mode, differential step, 1 k source, other slicers and wire
vcm cm 0 {vcm}
vpre_p cmp cm pwl(0 0 1n 0)
vpre_n cm cmn pwl(0 0 1n 0)
vtog_p cmt cmp pulse(0 0 0 20p 20p 1n 2n)
vtog_n cmn cmnt pulse(0 0 0 20p 20p 1n 2n)
vdp inpx cmt dc 0 ac 1
vdn cmnt innx dc 0
rsp inpx inp {rsrc}
rsn innx inn {rsrc}
vmeas inp inpd dc 0
cwp inp 0 30f
cwn inn 0 30f

* threshold code
vt7 thr7 0 dc 0
vt6 thr6 0 dc 0
vt5 thr5 0 dc 0
vt4 thr4 0 dc 0
vt3 thr3 0 dc 0
vt2 thr2 0 dc 0
vt1 thr1 0 dc 0
vt0 thr0 0 dc 0

xdut inpd inn clk q qn thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 nbias vdd 0 slicer

* the threshold network has a false dc solution far below ground; start the operating point near the input common mode
.nodeset v(xdut.cm)=1.17 v(xdut.ap)=1.17 v(xdut.an)=1.17

* dfe_sel gate loads
cq q 0 10f
cqn qn 0 10f

.control
set num_threads=1
option klu
let vsup = @vdd[dc]
let vhalf = vsup/2
let failed = 0
let worst = 0

* clock to q at +-10 mV, common mode 1.0 and 1.35 V
* the first two cycles decide the opposite sign, so q and qn toggle at the third rising edge (2.815 ns)
foreach cmv 1.0 1.35
  alter vcm dc = $cmv
  foreach sgn 1 -1
    let dpre = -0.06*$sgn
    let dtest = 0.005*$sgn
    alter vdp dc = $&dtest
    alter vdn dc = $&dtest
    alter @vpre_p[pwl] = [ 0 $&dpre 2.3n $&dpre 2.4n 0 ]
    alter @vpre_n[pwl] = [ 0 $&dpre 2.3n $&dpre 2.4n 0 ]
    tran 1p 3.6n 0
    meas tran tq trig at=2.815n targ v(q) val=$&vhalf td=2.8n cross=1
    meas tran tqn trig at=2.815n targ v(qn) val=$&vhalf td=2.8n cross=1
    if (tq > 0) & (tq < 600p) & (tqn > 0) & (tqn < 600p)
      let tqps = tq*1e12
      let tqnps = tqn*1e12
      let tboth = tqps
      if tqnps > tboth
        let tboth = tqnps
      end
      if tboth > worst
        let worst = tboth
      end
      if $sgn > 0
        echo "clk_to_q_rise_cm$cmv = $&tqps"
        echo "clk_to_qn_fall_cm$cmv = $&tqnps"
      else
        echo "clk_to_q_fall_cm$cmv = $&tqps"
        echo "clk_to_qn_rise_cm$cmv = $&tqnps"
      end
    else
      echo "clock to q missing at cm $cmv sign $sgn"
      let failed = 1
    end
    destroy all
  end
end
echo "clk_to_q_worst = $&worst"
alter @vpre_p[pwl] = [ 0 0 1n 0 ]
alter @vpre_n[pwl] = [ 0 0 1n 0 ]

* threshold per code: binary search of the input within 250 mV of code x 2.8 mV, q read after the second evaluation
* Tighten reltol to 1e-4 from here on: at the default the trip point wanders by about a millivolt.
option reltol=1e-4
* the first eleven codes run at 1.175 V common mode, the last four at 1.0 and 1.35 V
compose codes values 0 1 (-1) 2 (-2) 32 (-32) 64 (-64) 127 (-127) 127 (-127) 127 (-127)
compose cms values 1.175 1.175 1.175 1.175 1.175 1.175 1.175 1.175 1.175 1.175 1.175 1.0 1.0 1.35 1.35
let ncode = length(codes)
let thrs = vector(ncode)
let ic = 0
while ic < ncode
  let code = codes[ic]
  let cmsel = cms[ic]
  alter vcm dc = $&cmsel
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
  let lo = code*0.0028 - 0.25
  let hi = code*0.0028 + 0.25
  let lo0 = lo
  let hi0 = hi
  let k = 0
  while k < 13
    let mid = (lo + hi)/2
    let half = mid/2
    alter vdp dc = $&half
    alter vdn dc = $&half
    tran 2p 2.2n 0
    let qend = v(q)[length(v(q)) - 1]
    if qend > vhalf
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let thrs[ic] = (lo + hi)/2
  let thrmv = thrs[ic]*1000
  if (lo < lo0 + 0.001) | (hi > hi0 - 0.001)
    echo "threshold out of the search range at code $&code cm $&cmsel"
    let failed = 1
  end
  let acode = abs(code)
  if ic < 11
    if code < 0
      echo "thr_mv_m$&acode = $&thrmv"
    else
      echo "thr_mv_p$&acode = $&thrmv"
    end
  else
    let cmmv = cmsel*1000
    if code < 0
      echo "thr_mv_m127_cm$&cmmv = $&thrmv"
    else
      echo "thr_mv_p127_cm$&cmmv = $&thrmv"
    end
  end
  let ic = ic + 1
end

* step, range and order of the sampled codes
if ic < 15
  echo "threshold search did not finish"
  quit 1
end
compose order values 10 8 6 4 2 0 1 3 5 7 9
let ordered = vector(11)
let j = 0
while j < 11
  let ordered[j] = thrs[order[j]]
  let j = j + 1
end
let mono = 1
let j = 1
while j < 11
  if ordered[j] <= ordered[j - 1]
    let mono = 0
  end
  let j = j + 1
end
let step = (thrs[9] - thrs[10])/254*1000
let step_pos = (thrs[9] - thrs[0])/127*1000
let step_neg = (thrs[0] - thrs[10])/127*1000
let step_small = (thrs[3] - thrs[4])/4*1000
let offset = thrs[0]*1000
let range_min = thrs[9]*1000
if -thrs[10]*1000 < range_min
  let range_min = -thrs[10]*1000
end
let step_cm10 = (thrs[11] - thrs[12])/254*1000
let step_cm135 = (thrs[13] - thrs[14])/254*1000
echo "dac_step_mv = $&step"
echo "dac_step_pos_mv = $&step_pos"
echo "dac_step_neg_mv = $&step_neg"
echo "dac_step_small_codes_mv = $&step_small"
echo "dac_offset_mv = $&offset"
echo "dac_range_mv = $&range_min"
echo "dac_sampled_monotonic = $&mono"
echo "dac_step_mv_cm1000 = $&step_cm10"
echo "dac_step_mv_cm1350 = $&step_cm135"

* hysteresis: threshold at code 0 after two opposite decisions
alter vcm dc = 1.175
alter vt7 dc = 0
alter vt6 dc = 0
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
let hys = vector(2)
let ih = 0
foreach pre 0.1 -0.1
  alter @vpre_p[pwl] = [ 0 $pre 2.3n $pre 2.4n 0 ]
  alter @vpre_n[pwl] = [ 0 $pre 2.3n $pre 2.4n 0 ]
  let lo = -0.05
  let hi = 0.05
  let k = 0
  while k < 12
    let mid = (lo + hi)/2
    let half = mid/2
    alter vdp dc = $&half
    alter vdn dc = $&half
    tran 2p 3.4n 0
    let qend = v(q)[length(v(q)) - 1]
    if qend > vhalf
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let hys[ih] = (lo + hi)/2
  let ih = ih + 1
end
let hysmv = abs(hys[0] - hys[1])*1000
echo "hysteresis_mv = $&hysmv"
alter @vpre_p[pwl] = [ 0 0 1n 0 ]
alter @vpre_n[pwl] = [ 0 0 1n 0 ]

* supply power at 800 MHz with the decision toggling every cycle, code 0 and code +127 (the clock pin is driven by the clock buffers)
alter vdp dc = 0
alter vdn dc = 0
alter @vtog_p[pulse] = [ -0.01 0.01 0.925n 20p 20p 1.23n 2.5n ]
alter @vtog_n[pulse] = [ -0.01 0.01 0.925n 20p 20p 1.23n 2.5n ]
foreach code 0 127
  if $code = 127
    alter vt7 dc = $&vsup
    alter vt6 dc = $&vsup
    alter vt5 dc = $&vsup
    alter vt4 dc = $&vsup
    alter vt3 dc = $&vsup
    alter vt2 dc = $&vsup
    alter vt1 dc = $&vsup
    alter vt0 dc = $&vsup
    alter vdp dc = 0.08
    alter vdn dc = 0.08
  end
  tran 2p 12.3n 0
  meas tran qsup integ i(vdd) from=2.3n to=12.3n
  let pw = -qsup*vsup/10n*1e6
  echo "power_uw_code$code = $&pw"
  destroy all
end

* input capacitance at 800 MHz, in reset (clk low) and after a decision (clk high)
alter @vtog_p[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter @vtog_n[pulse] = [ 0 0 0 20p 20p 1n 2n ]
alter vdp dc = 0.005
alter vdn dc = 0.005
alter vt7 dc = 0
alter vt6 dc = 0
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
ac lin 1 800meg 800meg
let cin = imag(i(vmeas)/v(inpd))/(2*pi*800e6)*1e15
let cinr = real(cin)
echo "cin_ff_reset = $&cinr"
destroy all
alter @vclk[pulse] = [ $&vsup $&vsup 0 30p 30p 595p 1.25n ]
ac lin 1 800meg 800meg
let cin = imag(i(vmeas)/v(inpd))/(2*pi*800e6)*1e15
let cinr = real(cin)
echo "cin_ff_evaluate = $&cinr"
destroy all

* clock pin capacitance in both states, for the clock buffer load
alter vdp acmag = 0
alter vclk acmag = 1
ac lin 1 800meg 800meg
let cclk = -imag(i(vclk))/(2*pi*800e6)*1e15
let cclkr = real(cclk)
echo "cclk_ff_evaluate = $&cclkr"
destroy all
alter @vclk[pulse] = [ 0 0 0 30p 30p 595p 1.25n ]
ac lin 1 800meg 800meg
let cclk = -imag(i(vclk))/(2*pi*800e6)*1e15
let cclkr = real(cclk)
echo "cclk_ff_reset = $&cclkr"
destroy all

if failed > 0
  echo "slicer bench failed"
  quit 1
end
quit 0
.endc
