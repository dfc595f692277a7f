Threshold trim of four slicers by the training sequencer's searches

* CTLE output at each corner with the pad at VREF: common mode and output resistance from the
* CTLE operating point (schematic), keyed on the res_high_po sheet resistance as its load follows it
.param rs_ratio = {sw_sky130_fd_pr__res_high_po_rs / 325}
.param vcm = {rs_ratio > 1.07 ? 1.084 : (rs_ratio < 0.93 ? 1.319 : 1.203)}
.param rsrc = {rs_ratio > 1.07 ? 818 : (rs_ratio < 0.93 ? 589 : 698)}

* Slicer input: the post-cursor that the lane trains to, from the previous bit, plus the cursor,
* from the present bit. Each conditioned eye is 240 mV high about +-27 mV, and the eye of all bits
* 186 mV, wider than the slicers' offsets, as the delay search at zero thresholds needs.
.param middle_p = 27m
.param middle_n = -27m
.param swing = 120m

* Trip levels about the middle, in steps of 0.125 mV, and a bound on the run; the driver
* ends it when it has measured the trips
.param step = 0.125m
.param t_stop = 30u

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
+ [d_clk d_clkb d_data d_prev d_test
+ d_level_plus_7 d_level_plus_6 d_level_plus_5 d_level_plus_4 d_level_plus_3 d_level_plus_2 d_level_plus_1 d_level_plus_0
+ d_level_minus_7 d_level_minus_6 d_level_minus_5 d_level_minus_4 d_level_minus_3 d_level_minus_2 d_level_minus_1 d_level_minus_0
+ d_thr_even_plus_7 d_thr_even_plus_6 d_thr_even_plus_5 d_thr_even_plus_4 d_thr_even_plus_3 d_thr_even_plus_2 d_thr_even_plus_1 d_thr_even_plus_0
+ d_thr_even_minus_7 d_thr_even_minus_6 d_thr_even_minus_5 d_thr_even_minus_4 d_thr_even_minus_3 d_thr_even_minus_2 d_thr_even_minus_1 d_thr_even_minus_0
+ d_thr_odd_plus_7 d_thr_odd_plus_6 d_thr_odd_plus_5 d_thr_odd_plus_4 d_thr_odd_plus_3 d_thr_odd_plus_2 d_thr_odd_plus_1 d_thr_odd_plus_0
+ d_thr_odd_minus_7 d_thr_odd_minus_6 d_thr_odd_minus_5 d_thr_odd_minus_4 d_thr_odd_minus_3 d_thr_odd_minus_2 d_thr_odd_minus_1 d_thr_odd_minus_0
+ d_trip_even_plus_7 d_trip_even_plus_6 d_trip_even_plus_5 d_trip_even_plus_4 d_trip_even_plus_3 d_trip_even_plus_2 d_trip_even_plus_1 d_trip_even_plus_0
+ d_trip_even_minus_7 d_trip_even_minus_6 d_trip_even_minus_5 d_trip_even_minus_4 d_trip_even_minus_3 d_trip_even_minus_2 d_trip_even_minus_1 d_trip_even_minus_0
+ d_trip_odd_plus_7 d_trip_odd_plus_6 d_trip_odd_plus_5 d_trip_odd_plus_4 d_trip_odd_plus_3 d_trip_odd_plus_2 d_trip_odd_plus_1 d_trip_odd_plus_0
+ d_trip_odd_minus_7 d_trip_odd_minus_6 d_trip_odd_minus_5 d_trip_odd_minus_4 d_trip_odd_minus_3 d_trip_odd_minus_2 d_trip_odd_minus_1 d_trip_odd_minus_0
+ d_measure d_done d_fail d_complete] driver
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_top.vvp"] delay=1.25n

* code bits, trip levels and status at CMOS levels
abridge_code [d_test
+ d_level_plus_7 d_level_plus_6 d_level_plus_5 d_level_plus_4 d_level_plus_3 d_level_plus_2 d_level_plus_1 d_level_plus_0
+ d_level_minus_7 d_level_minus_6 d_level_minus_5 d_level_minus_4 d_level_minus_3 d_level_minus_2 d_level_minus_1 d_level_minus_0
+ d_thr_even_plus_7 d_thr_even_plus_6 d_thr_even_plus_5 d_thr_even_plus_4 d_thr_even_plus_3 d_thr_even_plus_2 d_thr_even_plus_1 d_thr_even_plus_0
+ d_thr_even_minus_7 d_thr_even_minus_6 d_thr_even_minus_5 d_thr_even_minus_4 d_thr_even_minus_3 d_thr_even_minus_2 d_thr_even_minus_1 d_thr_even_minus_0
+ d_thr_odd_plus_7 d_thr_odd_plus_6 d_thr_odd_plus_5 d_thr_odd_plus_4 d_thr_odd_plus_3 d_thr_odd_plus_2 d_thr_odd_plus_1 d_thr_odd_plus_0
+ d_thr_odd_minus_7 d_thr_odd_minus_6 d_thr_odd_minus_5 d_thr_odd_minus_4 d_thr_odd_minus_3 d_thr_odd_minus_2 d_thr_odd_minus_1 d_thr_odd_minus_0
+ d_trip_even_plus_7 d_trip_even_plus_6 d_trip_even_plus_5 d_trip_even_plus_4 d_trip_even_plus_3 d_trip_even_plus_2 d_trip_even_plus_1 d_trip_even_plus_0
+ d_trip_even_minus_7 d_trip_even_minus_6 d_trip_even_minus_5 d_trip_even_minus_4 d_trip_even_minus_3 d_trip_even_minus_2 d_trip_even_minus_1 d_trip_even_minus_0
+ d_trip_odd_plus_7 d_trip_odd_plus_6 d_trip_odd_plus_5 d_trip_odd_plus_4 d_trip_odd_plus_3 d_trip_odd_plus_2 d_trip_odd_plus_1 d_trip_odd_plus_0
+ d_trip_odd_minus_7 d_trip_odd_minus_6 d_trip_odd_minus_5 d_trip_odd_minus_4 d_trip_odd_minus_3 d_trip_odd_minus_2 d_trip_odd_minus_1 d_trip_odd_minus_0
+ d_measure d_done d_fail d_complete]
+ [test
+ level_plus_7 level_plus_6 level_plus_5 level_plus_4 level_plus_3 level_plus_2 level_plus_1 level_plus_0
+ level_minus_7 level_minus_6 level_minus_5 level_minus_4 level_minus_3 level_minus_2 level_minus_1 level_minus_0
+ thr_even_plus_7 thr_even_plus_6 thr_even_plus_5 thr_even_plus_4 thr_even_plus_3 thr_even_plus_2 thr_even_plus_1 thr_even_plus_0
+ thr_even_minus_7 thr_even_minus_6 thr_even_minus_5 thr_even_minus_4 thr_even_minus_3 thr_even_minus_2 thr_even_minus_1 thr_even_minus_0
+ thr_odd_plus_7 thr_odd_plus_6 thr_odd_plus_5 thr_odd_plus_4 thr_odd_plus_3 thr_odd_plus_2 thr_odd_plus_1 thr_odd_plus_0
+ thr_odd_minus_7 thr_odd_minus_6 thr_odd_minus_5 thr_odd_minus_4 thr_odd_minus_3 thr_odd_minus_2 thr_odd_minus_1 thr_odd_minus_0
+ trip_even_plus_7 trip_even_plus_6 trip_even_plus_5 trip_even_plus_4 trip_even_plus_3 trip_even_plus_2 trip_even_plus_1 trip_even_plus_0
+ trip_even_minus_7 trip_even_minus_6 trip_even_minus_5 trip_even_minus_4 trip_even_minus_3 trip_even_minus_2 trip_even_minus_1 trip_even_minus_0
+ trip_odd_plus_7 trip_odd_plus_6 trip_odd_plus_5 trip_odd_plus_4 trip_odd_plus_3 trip_odd_plus_2 trip_odd_plus_1 trip_odd_plus_0
+ trip_odd_minus_7 trip_odd_minus_6 trip_odd_minus_5 trip_odd_minus_4 trip_odd_minus_3 trip_odd_minus_2 trip_odd_minus_1 trip_odd_minus_0
+ measure done fail complete] bridge_code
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

* Drive each pair's inputs as the CTLE output would through its output resistance and 48 fF
* (drain, load and wire), plus 8 fF for the other pair's inputs. The input is set by the present bit
* (data) and the previous one (prev). Until the trips are measured the n pair gets it inverted: the
* driver trains the n slicers in the p search of a second DQ, on their inverted decisions at negated
* codes, which puts each at the code and the input levels of its own n search. While test is high,
* each pair's input is its middle plus the trip level, a signed byte in steps of 0.125 mV, level_plus
* for the p pair and level_minus for the n pair.
abridge_bits [d_data d_prev] [data_v prev_v] bridge_bits
.model bridge_bits dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
vcommon cm 0 {vcm}
bdiff_p diff_p 0 v = v(test) / vdd * (middle_p + step * (-128 * v(level_plus_7) + 64 * v(level_plus_6)
+ + 32 * v(level_plus_5) + 16 * v(level_plus_4) + 8 * v(level_plus_3) + 4 * v(level_plus_2) + 2 * v(level_plus_1)
+ + v(level_plus_0)) / vdd) + (1 - v(test) / vdd) * (middle_p * (2 * v(prev_v) - 1) + swing * (2 * v(data_v) - 1))
bdiff_n diff_n 0 v = v(test) / vdd * (middle_n + step * (-128 * v(level_minus_7) + 64 * v(level_minus_6)
+ + 32 * v(level_minus_5) + 16 * v(level_minus_4) + 8 * v(level_minus_3) + 4 * v(level_minus_2) + 2 * v(level_minus_1)
+ + v(level_minus_0)) / vdd) + (1 - v(test) / vdd) * (2 * v(measure) / vdd - 1)
+ * (middle_p * (2 * v(prev_v) - 1) + swing * (2 * v(data_v) - 1))
epp pp_src cm diff_p 0 0.5
epn pn_src cm diff_p 0 -0.5
enp np_src cm diff_n 0 0.5
enn nn_src cm diff_n 0 -0.5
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

.csparam t_stop = {t_stop}
.csparam step = {step}
.csparam middle_p = {middle_p}
.csparam middle_n = {middle_n}
.csparam supply = {vdd}

.control
set num_threads=1
save q_even_plus q_even_minus q_odd_plus q_odd_minus measure done fail complete
+ thr_even_plus_7 thr_even_plus_6 thr_even_plus_5 thr_even_plus_4
+ thr_even_plus_3 thr_even_plus_2 thr_even_plus_1 thr_even_plus_0
+ thr_even_minus_7 thr_even_minus_6 thr_even_minus_5 thr_even_minus_4
+ thr_even_minus_3 thr_even_minus_2 thr_even_minus_1 thr_even_minus_0
+ thr_odd_plus_7 thr_odd_plus_6 thr_odd_plus_5 thr_odd_plus_4
+ thr_odd_plus_3 thr_odd_plus_2 thr_odd_plus_1 thr_odd_plus_0
+ thr_odd_minus_7 thr_odd_minus_6 thr_odd_minus_5 thr_odd_minus_4
+ thr_odd_minus_3 thr_odd_minus_2 thr_odd_minus_1 thr_odd_minus_0
+ trip_even_plus_7 trip_even_plus_6 trip_even_plus_5 trip_even_plus_4
+ trip_even_plus_3 trip_even_plus_2 trip_even_plus_1 trip_even_plus_0
+ trip_even_minus_7 trip_even_minus_6 trip_even_minus_5 trip_even_minus_4
+ trip_even_minus_3 trip_even_minus_2 trip_even_minus_1 trip_even_minus_0
+ trip_odd_plus_7 trip_odd_plus_6 trip_odd_plus_5 trip_odd_plus_4
+ trip_odd_plus_3 trip_odd_plus_2 trip_odd_plus_1 trip_odd_plus_0
+ trip_odd_minus_7 trip_odd_minus_6 trip_odd_minus_5 trip_odd_minus_4
+ trip_odd_minus_3 trip_odd_minus_2 trip_odd_minus_1 trip_odd_minus_0
* Trip points need reltol = 1e-4 on mismatch samples: at the default the effective threshold
* wandered by several millivolts. Turning device bypass on moved trip points by up to 0.5 mV.
option klu reltol=1e-4
stop when v(complete) > 0.9
tran 1n $&t_stop
let half = supply / 2
let last = length(time) - 1
let t_read = time[last] - 0.5n

* Check that the driver finished and every search ended with a passing range
let complete_end = v(complete)[last]
let done_end = v(done)[last]
let fail_end = v(fail)[last]
if complete_end lt half
  echo "error: the driver did not finish within the run"
  quit 1
end
if fail_end gt half | done_end lt half
  echo "error: the training failed before its threshold searches ended"
  quit 1
end

* middle of each slicer's eye
let middle_even_plus = middle_p
let middle_odd_plus = middle_p
let middle_even_minus = middle_n
let middle_odd_minus = middle_n

* Read each slicer's code and its trip level, a signed byte in steps of 0.125 mV, which the
* driver set 2 ns before it ended the run
let worst = 0
foreach s even_plus even_minus odd_plus odd_minus
  let code = 0
  let level = 0
  foreach b 7 6 5 4 3 2 1 0
    let bit = -100
    meas tran bit find v(thr_{$s}_{$b}) at=$&t_read
    let trip_bit = -100
    meas tran trip_bit find v(trip_{$s}_{$b}) at=$&t_read
    if bit lt -50 | trip_bit lt -50
      echo "error: bit $b of $s not read"
      quit 1
    end
    if $b lt 7
      let code = code + (bit gt half) * 2 ^ $b
      let level = level + (trip_bit gt half) * 2 ^ $b
    else
      let sign = bit
      let level = level - (trip_bit gt half) * 128
    end
  end
  if sign lt half
    let code = -code
  end
  echo "code_{$s} = $&code"
  if abs(level) gt 126
    echo "error: the trip of $s lies more than 16 mV from the middle"
    quit 1
  end
  let trip = step * level
  let residual = abs(trip) * 1000
  let trip_mv = (trip + middle_{$s}) * 1000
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
