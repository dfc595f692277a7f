Threshold trim of four slicers by the logic's search

* CTLE output at each corner with the pad at VREF: common mode and output resistance from the
* CTLE operating point (schematic), keyed on the res_high_po sheet resistance as its load follows it
.param rs_ratio = {sw_sky130_fd_pr__res_high_po_rs / 325}
.param vcm = {rs_ratio > 1.07 ? 1.084 : (rs_ratio < 0.93 ? 1.319 : 1.203)}
.param rsrc = {rs_ratio > 1.07 ? 818 : (rs_ratio < 0.93 ? 589 : 698)}

* conditioned eye: middle of the p and n slicers (the trained post-cursor) and half the opening
.param middle_p = 27m
.param middle_n = -27m
.param swing = 40m

* Ramp the input from the middle - 16 mV to the middle + 16 mV with the codes held, 2.5 mV a
* cycle outside +-6 mV and 0.5 mV a cycle inside. The times follow the driver's MEASURE_NS
* (2200 ns), its two warm-up cycles and the d_cosim delay of one period.
.param period = 1.25n
.param t_measure = {2200n + period}
.param t_ramp = {t_measure + 2 * period}
.param t_fine = {t_ramp + 4 * period}
.param t_coarse = {t_fine + 24 * period}
.param t_ramp_end = {t_coarse + 4 * period}

* supplies
vdd vdd 0 {vdd}

* IREF into the bias block with its source resistance
iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p
ven en 0 {vdd}
xbias iref en nbias_ctle nbias_dac nbias_rx vdd 0 bias

* inverter with a kit nfet and pfet
.subckt inverter a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* decision load: the dfe_sel input gates that a slicer output drives, and its wire
.subckt decision_load q vdd vss
xn vss q vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xp vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
cw q vss 5f
.ends

* Run the search driver in d_cosim, its outputs one clock period late. The delay must not be
* shorter than the longest time step (1 ns), or d_cosim cuts a step back behind Icarus's time.
vrst rst 0 pwl(0 0 5n 0 5.1n {vdd})
abridge_in [rst q_even_plus q_even_minus q_odd_plus q_odd_minus] [d_rst d_q_even_plus d_q_even_minus d_q_odd_plus d_q_odd_minus] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
adriver [d_rst d_q_even_plus d_q_even_minus d_q_odd_plus d_q_odd_minus]
+ [d_clk d_clkb d_data
+ d_thr_even_plus_7 d_thr_even_plus_6 d_thr_even_plus_5 d_thr_even_plus_4 d_thr_even_plus_3 d_thr_even_plus_2 d_thr_even_plus_1 d_thr_even_plus_0
+ d_thr_even_minus_7 d_thr_even_minus_6 d_thr_even_minus_5 d_thr_even_minus_4 d_thr_even_minus_3 d_thr_even_minus_2 d_thr_even_minus_1 d_thr_even_minus_0
+ d_thr_odd_plus_7 d_thr_odd_plus_6 d_thr_odd_plus_5 d_thr_odd_plus_4 d_thr_odd_plus_3 d_thr_odd_plus_2 d_thr_odd_plus_1 d_thr_odd_plus_0
+ d_thr_odd_minus_7 d_thr_odd_minus_6 d_thr_odd_minus_5 d_thr_odd_minus_4 d_thr_odd_minus_3 d_thr_odd_minus_2 d_thr_odd_minus_1 d_thr_odd_minus_0
+ d_measure d_done d_fail] driver
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_top.vvp"] delay=1.25n

* code bits and status at CMOS levels
abridge_code [d_thr_even_plus_7 d_thr_even_plus_6 d_thr_even_plus_5 d_thr_even_plus_4 d_thr_even_plus_3 d_thr_even_plus_2 d_thr_even_plus_1 d_thr_even_plus_0
+ d_thr_even_minus_7 d_thr_even_minus_6 d_thr_even_minus_5 d_thr_even_minus_4 d_thr_even_minus_3 d_thr_even_minus_2 d_thr_even_minus_1 d_thr_even_minus_0
+ d_thr_odd_plus_7 d_thr_odd_plus_6 d_thr_odd_plus_5 d_thr_odd_plus_4 d_thr_odd_plus_3 d_thr_odd_plus_2 d_thr_odd_plus_1 d_thr_odd_plus_0
+ d_thr_odd_minus_7 d_thr_odd_minus_6 d_thr_odd_minus_5 d_thr_odd_minus_4 d_thr_odd_minus_3 d_thr_odd_minus_2 d_thr_odd_minus_1 d_thr_odd_minus_0
+ d_measure d_done d_fail]
+ [thr_even_plus_7 thr_even_plus_6 thr_even_plus_5 thr_even_plus_4 thr_even_plus_3 thr_even_plus_2 thr_even_plus_1 thr_even_plus_0
+ thr_even_minus_7 thr_even_minus_6 thr_even_minus_5 thr_even_minus_4 thr_even_minus_3 thr_even_minus_2 thr_even_minus_1 thr_even_minus_0
+ thr_odd_plus_7 thr_odd_plus_6 thr_odd_plus_5 thr_odd_plus_4 thr_odd_plus_3 thr_odd_plus_2 thr_odd_plus_1 thr_odd_plus_0
+ thr_odd_minus_7 thr_odd_minus_6 thr_odd_minus_5 thr_odd_minus_4 thr_odd_minus_3 thr_odd_minus_2 thr_odd_minus_1 thr_odd_minus_0
+ measure done fail] bridge_code
.model bridge_code dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Give the half-rate clocks real edges through two inverters each, even slicers on clk and odd
* slicers on clkb, with the wire
abridge_clock [d_clk d_clkb] [clk_in clkb_in] bridge_clock
.model bridge_clock dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
xclk1 clk_in clk_mid vdd 0 inverter wn=1 wp=2
xclk2 clk_mid clk vdd 0 inverter wn=4 wp=8
xclkb1 clkb_in clkb_mid vdd 0 inverter wn=1 wp=2
xclkb2 clkb_mid clkb vdd 0 inverter wn=4 wp=8
cw_clk clk 0 20f
cw_clkb clkb 0 20f

* Drive each pair's inputs with its own eye, as the CTLE output would through its output
* resistance and 48 fF (drain, load and wire), plus 8 fF for the other pair's inputs. The p
* slicers and the n slicers get separate sources so that both searches run at once. The
* series sources add the ramp.
abridge_pp [d_data] [pp_level] level_pp
abridge_pn [d_data] [pn_level] level_pn
abridge_np [d_data] [np_level] level_np
abridge_nn [d_data] [nn_level] level_nn
.model level_pp dac_bridge out_low={vcm + (middle_p - swing) / 2} out_high={vcm + (middle_p + swing) / 2} out_undef={vcm} t_rise=100p t_fall=100p
.model level_pn dac_bridge out_low={vcm - (middle_p - swing) / 2} out_high={vcm - (middle_p + swing) / 2} out_undef={vcm} t_rise=100p t_fall=100p
.model level_np dac_bridge out_low={vcm + (middle_n - swing) / 2} out_high={vcm + (middle_n + swing) / 2} out_undef={vcm} t_rise=100p t_fall=100p
.model level_nn dac_bridge out_low={vcm - (middle_n - swing) / 2} out_high={vcm - (middle_n + swing) / 2} out_undef={vcm} t_rise=100p t_fall=100p
vramp_pp pp_src pp_level pwl(0 0 {t_measure - 10n} 0 {t_measure - 9n} {(swing - 16m) / 2} {t_ramp} {(swing - 16m) / 2}
+ {t_fine} {(swing - 6m) / 2} {t_coarse} {(swing + 6m) / 2} {t_ramp_end} {(swing + 16m) / 2})
vramp_pn pn_level pn_src pwl(0 0 {t_measure - 10n} 0 {t_measure - 9n} {(swing - 16m) / 2} {t_ramp} {(swing - 16m) / 2}
+ {t_fine} {(swing - 6m) / 2} {t_coarse} {(swing + 6m) / 2} {t_ramp_end} {(swing + 16m) / 2})
vramp_np np_src np_level pwl(0 0 {t_measure - 10n} 0 {t_measure - 9n} {(swing - 16m) / 2} {t_ramp} {(swing - 16m) / 2}
+ {t_fine} {(swing - 6m) / 2} {t_coarse} {(swing + 6m) / 2} {t_ramp_end} {(swing + 16m) / 2})
vramp_nn nn_level nn_src pwl(0 0 {t_measure - 10n} 0 {t_measure - 9n} {(swing - 16m) / 2} {t_ramp} {(swing - 16m) / 2}
+ {t_fine} {(swing - 6m) / 2} {t_coarse} {(swing + 6m) / 2} {t_ramp_end} {(swing + 16m) / 2})
rpp pp_src inp_p {rsrc}
rpn pn_src inn_p {rsrc}
rnp np_src inp_n {rsrc}
rnn nn_src inn_n {rsrc}
cpp inp_p 0 56f
cpn inn_p 0 56f
cnp inp_n 0 56f
cnn inn_n 0 56f

* four slicers, named as in the DQ slice, each output loaded like dfe_sel's input
xsep inp_p inn_p clk q_even_plus qb_even_plus
+ thr_even_plus_7 thr_even_plus_6 thr_even_plus_5 thr_even_plus_4 thr_even_plus_3 thr_even_plus_2 thr_even_plus_1 thr_even_plus_0 nbias_dac vdd 0 slicer
xsen inp_n inn_n clk q_even_minus qb_even_minus
+ thr_even_minus_7 thr_even_minus_6 thr_even_minus_5 thr_even_minus_4 thr_even_minus_3 thr_even_minus_2 thr_even_minus_1 thr_even_minus_0 nbias_dac vdd 0 slicer
xsop inp_p inn_p clkb q_odd_plus qb_odd_plus
+ thr_odd_plus_7 thr_odd_plus_6 thr_odd_plus_5 thr_odd_plus_4 thr_odd_plus_3 thr_odd_plus_2 thr_odd_plus_1 thr_odd_plus_0 nbias_dac vdd 0 slicer
xson inp_n inn_n clkb q_odd_minus qb_odd_minus
+ thr_odd_minus_7 thr_odd_minus_6 thr_odd_minus_5 thr_odd_minus_4 thr_odd_minus_3 thr_odd_minus_2 thr_odd_minus_1 thr_odd_minus_0 nbias_dac vdd 0 slicer
xlep q_even_plus vdd 0 decision_load
xlen q_even_minus vdd 0 decision_load
xlop q_odd_plus vdd 0 decision_load
xlon q_odd_minus vdd 0 decision_load

* keep the threshold networks off their false operating point
.nodeset v(xsep.cm)=1.17 v(xsep.ap)=1.17 v(xsep.an)=1.17
.nodeset v(xsen.cm)=1.17 v(xsen.ap)=1.17 v(xsen.an)=1.17
.nodeset v(xsop.cm)=1.17 v(xsop.ap)=1.17 v(xsop.an)=1.17
.nodeset v(xson.cm)=1.17 v(xson.ap)=1.17 v(xson.an)=1.17

.csparam t_ramp = {t_ramp}
.csparam t_ramp_end = {t_ramp_end}
.csparam middle_p = {middle_p}
.csparam middle_n = {middle_n}
.csparam supply = {vdd}

.control
set num_threads=1
save q_even_plus q_even_minus q_odd_plus q_odd_minus pp_src pn_src np_src nn_src measure done fail
+ thr_even_plus_7 thr_even_plus_6 thr_even_plus_5 thr_even_plus_4
+ thr_even_plus_3 thr_even_plus_2 thr_even_plus_1 thr_even_plus_0
+ thr_even_minus_7 thr_even_minus_6 thr_even_minus_5 thr_even_minus_4
+ thr_even_minus_3 thr_even_minus_2 thr_even_minus_1 thr_even_minus_0
+ thr_odd_plus_7 thr_odd_plus_6 thr_odd_plus_5 thr_odd_plus_4
+ thr_odd_plus_3 thr_odd_plus_2 thr_odd_plus_1 thr_odd_plus_0
+ thr_odd_minus_7 thr_odd_minus_6 thr_odd_minus_5 thr_odd_minus_4
+ thr_odd_minus_3 thr_odd_minus_2 thr_odd_minus_1 thr_odd_minus_0
* Keep the default tolerances. With mismatch, reltol = 3e-3 and device bypass together moved
* trip points by up to 11 mV, and bypass alone by up to 0.5 mV.
option klu
let t_stop = t_ramp_end + 4n
tran 1n $&t_stop
let half = supply / 2

* Check that every search ended with a passing range before the ramp and held its code
let at_start = -100
let at_end = -100
let done_start = -100
let fail_start = -100
meas tran at_start find v(measure) at=$&t_ramp
meas tran at_end find v(measure) at=$&t_ramp_end
meas tran done_start find v(done) at=$&t_ramp
meas tran fail_start find v(fail) at=$&t_ramp
if fail_start lt -50 | fail_start gt half
  echo "error: a search found no passing code or ended after the ramp start"
  quit 1
end
if done_start lt half | at_start lt half | at_end lt half
  echo "error: the searches did not hold their codes through the ramp"
  quit 1
end

* source level of each slicer's pair and the middle it is trimmed to
let level_even_plus = v(pp_src) - v(pn_src)
let level_odd_plus = v(pp_src) - v(pn_src)
let level_even_minus = v(np_src) - v(nn_src)
let level_odd_minus = v(np_src) - v(nn_src)
let middle_even_plus = middle_p
let middle_odd_plus = middle_p
let middle_even_minus = middle_n
let middle_odd_minus = middle_n

* Read each slicer's code, then its trip point: the first decision 1 on the ramp, taken midway
* between the source level at that decision's clock edge and one cycle before
let worst = 0
foreach s even_plus even_minus odd_plus odd_minus
  let code = 0
  foreach b 6 5 4 3 2 1 0
    let bit = -100
    meas tran bit find v(thr_{$s}_{$b}) at=$&t_ramp
    if bit lt -50
      echo "error: code bit $b of $s not read"
      quit 1
    end
    let code = code + (bit gt half) * 2 ^ $b
  end
  let sign = -100
  meas tran sign find v(thr_{$s}_7) at=$&t_ramp
  if sign lt -50
    echo "error: code sign of $s not read"
    quit 1
  end
  if sign lt half
    let code = -code
  end
  echo "code_{$s} = $&code"

  let q_start = -100
  meas tran q_start find v(q_{$s}) at=$&t_ramp
  if q_start lt -50 | q_start gt half
    echo "error: $s decides 1 at the ramp start, so its trip lies more than 16 mV below the middle"
    quit 1
  end
  let t_rise = -1
  meas tran t_rise when v(q_{$s})=$&half rise=1 from=$&t_ramp to=$&t_ramp_end
  if t_rise lt t_ramp
    echo "error: $s never decides 1 on the ramp, so its trip lies more than 16 mV above the middle"
    quit 1
  end

  * the clock edge lies 0.2 to 0.45 ns before q rises
  let t_edge = t_rise - 350p
  let t_before = t_edge - 1.25n
  let level = -100
  let before = -100
  meas tran level find level_{$s} at=$&t_edge
  meas tran before find level_{$s} at=$&t_before
  if level lt -50 | before lt -50
    echo "error: source level of $s not read"
    quit 1
  end
  let trip = (level + before) / 2
  let trip_mv = trip * 1000
  let residual = abs(trip - middle_{$s}) * 1000
  echo "trip_{$s}_mv = $&trip_mv"
  echo "residual_{$s}_mv = $&residual"
  if residual gt worst
    let worst = residual
  end
end
echo "residual_mv = $&worst"
quit 0
.endc
.end
