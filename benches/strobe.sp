* Strobe path testbench

* pad drive and mode
.param vcm='0.7*vddq' vdif=0.3 rsrc=50 rterm=60 tedge=300p
.param per=1.25n npulse=10000 half=0
.param vsrc_cm='(vcm*(rsrc+rterm)-vddq*rsrc)/rterm' vsrc_sw='vdif/2*(rsrc+rterm)/rterm'
.param vlo='vsrc_cm-vsrc_sw/2' vhi='vsrc_cm+vsrc_sw/2'
.param tpark=1 parksel=1
.param vpark_p='parksel*(vddq-vlo)+(1-parksel)*vsrc_sw/2' vpark_n='parksel*(vddq-vhi)-(1-parksel)*vsrc_sw/2'
.param b6=1 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param en0=1 ten0=0.5n ten1=1 ten2=2 ten3=3 ten4=4
.csparam vddv={vdd}
.csparam perv={per}

* supplies, one source per cell for the power figures
vdd_rx vdd_rx 0 {vdd}
vdd_dly vdd_dly 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vddq vddq 0 {vddq}
vss vss 0 0

* bias as delivered by the bias block
iref vdd_rx nbias 20u
rref vdd_rx nbias 1meg
cref nbias vss 1p
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* channel-filtered DQS and DQS# through the line impedance, then the parking step
vsp sp 0 pulse({vlo} {vhi} 1n {tedge} {tedge} {per/2-tedge} {per} {npulse})
vsn sn 0 pulse({vhi} {vlo} 1n {tedge} {tedge} {per/2-tedge} {per} {npulse})
vkp sp2 sp pwl(0 0 {tpark} 0 {tpark+2n} {vpark_p})
vkn sn2 sn pwl(0 0 {tpark} 0 {tpark+2n} {vpark_n})
rsp sp2 dqs {rsrc}
rsn sn2 dqs_n {rsrc}

* pads with clamps, termination on
xpadp dqs vddq vss pad_esd
xpadn dqs_n vddq vss pad_esd
xtermp dqs vss vddq term
xtermn dqs_n vss vddq term

* controls
ven_rx en_rx 0 {vdd}
vb6 dly6 0 {b6*vdd}
vb5 dly5 0 {b5*vdd}
vb4 dly4 0 {b4*vdd}
vb3 dly3 0 {b3*vdd}
vb2 dly2 0 {b2*vdd}
vb1 dly1 0 {b1*vdd}
vb0 dly0 0 {b0*vdd}
vhalf half 0 {half*vdd}
ven en 0 pwl(0 {en0*vdd} {ten0} {en0*vdd} {ten0+30p} {vdd} {ten1} {vdd} {ten1+30p} 0 {ten2} 0 {ten2+30p} {vdd} {ten3} {vdd} {ten3+30p} 0 {ten4} 0 {ten4+30p} {vdd})

* strobe path
xrx dqs dqs_n en_rx rxo nbias vdd_rx vss strobe_rx
xdly rxo dlo dly6 dly5 dly4 dly3 dly2 dly1 dly0 half vdd_dly vss strobe_dly
xbuf dlo en clk clkb clkf vdd_buf vss clk_buf

* byte load, eight slices of four slicer clocks at 8 fF plus 20 fF of dfe_sel and demux pins
cslice_clk clk vss 416f
cslice_clkb clkb vss 416f
* eight demux dividers at 5 fF
cdiv_clkf clkf vss 40f

.control
set num_threads=1

* vectors made after a transient belong to its plot, so everything kept across runs is made here
let nfail = 0
let d0 = 0
let tstopv = 8n
let tend = 0
let e1 = 0
let e2 = 0
let e3 = 0
let e4 = 0
let vh = 0.5*vddv
let lo10 = 0.1*vddv
let hi90 = 0.9*vddv

* delay table, full rate then half rate
foreach mode 0 1
  if $mode = 0
    alterparam per=1.25n
    alterparam half=0
    set tstop = 8n
    let tstopv = 8n
    set nedge = 3
  else
    alterparam per=2.5n
    alterparam half=1
    set tstop = 12.5n
    let tstopv = 12.5n
    set nedge = 3
  end
  let d0 = 0
  foreach code 0 1 2 4 8 16 32 64 127
    let cc = $code
    let bit6 = floor(cc/64)
    let rr = cc - 64*bit6
    let bit5 = floor(rr/32)
    let rr = rr - 32*bit5
    let bit4 = floor(rr/16)
    let rr = rr - 16*bit4
    let bit3 = floor(rr/8)
    let rr = rr - 8*bit3
    let bit2 = floor(rr/4)
    let rr = rr - 4*bit2
    let bit1 = floor(rr/2)
    let bit0 = rr - 2*bit1
    alterparam b6=$&bit6
    alterparam b5=$&bit5
    alterparam b4=$&bit4
    alterparam b3=$&bit3
    alterparam b2=$&bit2
    alterparam b1=$&bit1
    alterparam b0=$&bit0
    reset
    tran 5p $tstop 0 10p
    let vd = v(dqs) - v(dqs_n)
    let tend = time[length(time)-1]
    let tpad = -1
    let tf = -1
    let tc = -1
    meas tran tpad when vd=0 rise=$nedge
    meas tran tf when v(clkf)=$&vh rise=$nedge
    let tdc = tf - 0.4n
    meas tran tc when v(clk)=$&vh rise=1 td=$&tdc
    if tpad < 0 or tf < 0 or tc < 0 or abs(tc - tf) > 0.4n or tend < 0.99*tstopv
      let nfail = nfail + 1
      echo "missing: delay at code $code, mode $mode"
    else
      let dd = (tc - tpad)*1e12
      if $mode = 0
        echo "delay_full_c$code = $&dd"
      else
        echo "delay_half_c$code = $&dd"
      end
      if cc = 0
        let d0 = dd
      end
      if cc = 1
        let st = dd - d0
        if $mode = 0
          echo "step_full_c0_c1 = $&st"
        else
          echo "step_half_c0_c1 = $&st"
        end
      end
      if cc = 127
        let rg = dd - d0
        if $mode = 0
          echo "range_full = $&rg"
        else
          echo "range_half = $&rg"
        end
      end
    end
  end
end

* duty, skew and power at code 64, full rate
alterparam per=1.25n
alterparam half=0
alterparam b6=1
alterparam b5=0
alterparam b4=0
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
tran 5p 18n 0 10p
let vd = v(dqs) - v(dqs_n)
let tend = time[length(time)-1]
let t0 = 18n - 3*perv
let trr = -1
let trf = -1
let trr2 = -1
meas tran trr when v(rxo)=$&vh rise=1 td=$&t0
meas tran trf when v(rxo)=$&vh fall=1 td=$&trr
meas tran trr2 when v(rxo)=$&vh rise=1 td=$&trf
let tcr = -1
let tcf = -1
let tcr2 = -1
let tbf = -1
let tbr = -1
meas tran tcr when v(clk)=$&vh rise=1 td=$&t0
meas tran tcf when v(clk)=$&vh fall=1 td=$&tcr
meas tran tcr2 when v(clk)=$&vh rise=1 td=$&tcf
let tq1 = tcr - perv/4
let tq2 = tcf - perv/4
meas tran tbf when v(clkb)=$&vh fall=1 td=$&tq1
meas tran tbr when v(clkb)=$&vh rise=1 td=$&tq2
let tpr = -1
let tpf = -1
meas tran tpr when vd=0 rise=1 td=$&t0
meas tran tpf when vd=0 fall=1 td=$&tpr
if tend < 17.9n or trr < 0 or trf < 0 or trr2 < 0 or tcr < 0 or tcf < 0 or tcr2 < 0 or tbf < 0 or tbr < 0 or tpr < 0 or tpf < 0
  let nfail = nfail + 1
  echo "missing: duty or skew edges"
else
  let duty_pad = ((tpf - tpr) - perv/2)*1e12
  let duty_rx = ((trf - trr) - (trr2 - trr)/2)*1e12
  let duty_clk = ((tcf - tcr) - (tcr2 - tcr)/2)*1e12
  let skew_rise = (tcr - tbf)*1e12
  let skew_fall = (tcf - tbr)*1e12
  let skew = max(abs(skew_rise), abs(skew_fall))
  let spacing = ((tbr - tcr) - perv/2)*1e12
  echo "duty_pad = $&duty_pad"
  echo "duty_rx = $&duty_rx"
  echo "duty_clk = $&duty_clk"
  echo "skew_clk_rise = $&skew_rise"
  echo "skew_clk_fall = $&skew_fall"
  echo "skew = $&skew"
  echo "clkb_rise_spacing_error = $&spacing"
end
let tw = 18n - 8*perv
meas tran irx avg i(vdd_rx) from=$&tw to=18n
meas tran idly avg i(vdd_dly) from=$&tw to=18n
meas tran ibuf avg i(vdd_buf) from=$&tw to=18n
meas tran vdmax max vd from=$&tw to=18n
meas tran vdmin min vd from=$&tw to=18n
meas tran vpcm avg v(dqs) from=$&tw to=18n
let p_rx = -irx*vddv*1e3
let p_dly = -idly*vddv*1e3
let p_buf = -ibuf*vddv*1e3
let p_all = p_rx + p_dly + p_buf
let vpp = (vdmax - vdmin)*1e3
echo "pad_vdiff_pp_mv = $&vpp"
echo "pad_vcm = $&vpcm"
echo "power_rx_mw = $&p_rx"
echo "power_dly_mw = $&p_dly"
echo "power_buf_mw = $&p_buf"
echo "power_mw = $&p_all"

* gating with en toggled at the clk_buf input edges
let trise6 = -1
let trise10 = -1
let tfall11 = -1
meas tran trise6 when v(dlo)=$&vh rise=6
meas tran trise10 when v(dlo)=$&vh rise=10
meas tran tfall11 when v(dlo)=$&vh fall=11
if trise6 < 0 or trise10 < 0 or tfall11 < 0
  let nfail = nfail + 1
  echo "missing: strobe edges for the gating run"
end
let e1 = trise6 - 10p
let e2 = trise10 + 5p
let e3 = tfall11
let e4 = tfall11 + 4*perv - 5p
* open the gate once at 2 ns as well, so that no clock runs from the operating point
alterparam en0=0
alterparam ten0=2n
alterparam ten1=$&e1
alterparam ten2=$&e2
alterparam ten3=$&e3
alterparam ten4=$&e4
reset
tran 5p 30n 0 10p
let tend = time[length(time)-1]
if tend < 29.9n
  let nfail = nfail + 1
  echo "missing: gating transient stopped early"
end
foreach sig clk clkb
  let nr10 = 0
  let nr90 = 0
  let wmin = 1
  let lmin = 1
  let closed = 0
  let tlast = 0
  let k = 1
  while k < 40
    let ta = -1
    let tb = -1
    let tn = -1
    meas tran ta when v($sig)=$&vh rise=$&k
    if ta < 0
      break
    end
    meas tran tb when v($sig)=$&vh fall=1 td=$&ta
    meas tran tn when v($sig)=$&vh rise=1 td=$&tb
    if tb > 0
      let ww = tb - ta
      if ww < wmin
        let wmin = ww
      end
    end
    if tn > 0
      let ll = tn - tb
      if ll < lmin
        let lmin = ll
      end
    end
    if (ta > e1 + 3*perv and ta < e2) or (ta > e3 + 3*perv and ta < e4)
      let closed = closed + 1
    end
    let tlast = ta
    let k = k + 1
  end
  let k = 1
  while k < 40
    let ta = -1
    meas tran ta when v($sig)=$&lo10 rise=$&k
    if ta < 0
      break
    end
    let nr10 = nr10 + 1
    let k = k + 1
  end
  let k = 1
  while k < 40
    let ta = -1
    meas tran ta when v($sig)=$&hi90 rise=$&k
    if ta < 0
      break
    end
    let nr90 = nr90 + 1
    let k = k + 1
  end
  let runts = nr10 - nr90
  let wps = wmin*1e12
  let lps = lmin*1e12
  let reopened = tlast gt (e4 + 3*perv)
  echo "gate_pulses_$sig = $&nr90"
  echo "gate_runts_$sig = $&runts"
  echo "gate_min_high_$sig = $&wps"
  echo "gate_min_low_$sig = $&lps"
  echo "gate_closed_pulses_$sig = $&closed"
  echo "gate_reopened_$sig = $&reopened"
  if tend < 29.9n or runts > 0 or wmin < 0.9*perv/2 or lmin < 0.9*perv/2 or closed > 0 or tlast < e4 + 3*perv
    let nfail = nfail + 1
    echo "gating fault on $sig"
  end
end
alterparam en0=1
alterparam ten1=1
alterparam ten2=2
alterparam ten3=3
alterparam ten4=4

* parked input, six pulses then the pads released to vddq, then both held at the common mode
alterparam npulse=6
alterparam tpark=9n
foreach park 1 0
  alterparam parksel=$park
  reset
  tran 5p 20n 0 10p
  let tend = time[length(time)-1]
  let ta = -1
  meas tran ta when v(rxo)=$&vh cross=1 td=9.5n
  let nedges = ta gt 0
  meas tran vend find v(rxo) at=20n
  let railed = (vend lt lo10) or (vend gt hi90)
  if $park = 1
    echo "park_vddq_edges = $&nedges"
    echo "park_vddq_railed = $&railed"
  else
    echo "park_cm_edges = $&nedges"
    echo "park_cm_railed = $&railed"
  end
  if tend < 19.9n or nedges > 0 or railed = 0
    let nfail = nfail + 1
  end
end

echo "failures = $&nfail"
if nfail > 0
  quit 1
end
.endc
.end
