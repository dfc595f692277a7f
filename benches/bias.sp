Bias wake from idle with one DQ slice as load

* Run: signoff sim signoff/slice.toml bias --corner slow, which supplies the corner and the cells.

* Pick the bank code that the replica loop locks at this corner, keyed on the passives as the
* ctle bench does (5 at res/cap high, 13 at nominal, 24 at res/cap low).
.param rc_corner = {sw_sky130_fd_pr__res_high_po_rs / 325 * sw_cap_mim_ca / 2e-15}
.param cap_code = {rc_corner > 1.15 ? 5 : (rc_corner < 0.87 ? 24 : 13)}
.param c4 = {floor(cap_code / 16)}
.param c3 = {floor(cap_code / 8) - 2 * floor(cap_code / 16)}
.param c2 = {floor(cap_code / 4) - 2 * floor(cap_code / 8)}
.param c1 = {floor(cap_code / 2) - 2 * floor(cap_code / 4)}
.param c0 = {cap_code - 2 * floor(cap_code / 2)}

* idle until 100 ns, then the wake edge
.param t_wake = 100n

* supplies, one a block so that each block's current is measured
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
vctle vdd vdd_ctle 0
vdac vdd vdd_dac 0
vrx vdd vdd_rx 0

* IREF from the PHY's shared generator
iref vdd iref 20u
riref vdd iref 1meg
ciref vdd iref 1p

* enable from the logic through a small driver, 1 kOhm and 200 ps edges
ven en_src 0 pwl(0 0 {t_wake} 0 {t_wake + 200p} {vdd})
ren en_src en 1k

* one bias block for one DQ slice and the strobe receiver, as in the lane
xbias iref en nbias_ctle nbias_dac nbias_rx vdd_bias 0 bias

* CTLE on nbias_ctle, lane preset 4, the bus parked at VDDQ by the termination
vline line 0 {vddq}
rline line dq 60
vvref vref_src 0 {0.7 * vddq}
rvref vref_src vref 1k
cvref vref 0 10p
vhi hi 0 {vdd}
vk4 k4 0 {c4 * vdd}
vk3 k3 0 {c3 * vdd}
vk2 k2 0 {c2 * vdd}
vk1 k1 0 {c1 * vdd}
vk0 k0 0 {c0 * vdd}
xctle dq vref outp outn hi 0 0 0 k4 k3 k2 k1 k0 nbias_ctle en vdd_ctle 0 ctle

* four slicers on nbias_dac at the lane's thresholds (-11, +11, -11, +11), clocks stopped low
vclk clk 0 0
xsep outp outn clk sep sepn 0 0 0 0 hi 0 hi hi nbias_dac vdd_dac 0 slicer
xsen outp outn clk sen senn hi 0 0 0 hi 0 hi hi nbias_dac vdd_dac 0 slicer
xsop outp outn clk sop sopn 0 0 0 0 hi 0 hi hi nbias_dac vdd_dac 0 slicer
xson outp outn clk son sonn hi 0 0 0 hi 0 hi hi nbias_dac vdd_dac 0 slicer
* route to the four slicers, 100 um estimated
croutep outp 0 20f
crouten outn 0 20f
.nodeset v(xsep.cm)=1.17 v(xsep.ap)=1.17 v(xsep.an)=1.17
.nodeset v(xsen.cm)=1.17 v(xsen.ap)=1.17 v(xsen.an)=1.17
.nodeset v(xsop.cm)=1.17 v(xsop.ap)=1.17 v(xsop.an)=1.17
.nodeset v(xson.cm)=1.17 v(xson.ap)=1.17 v(xson.an)=1.17

* strobe receiver on nbias_rx, inputs held 300 mV apart
vdqs dqs 0 {0.7 * vddq + 0.15}
vdqs_n dqs_n 0 {0.7 * vddq - 0.15}
xrx dqs dqs_n hi strobe nbias_rx vdd_rx 0 strobe_rx

.control
set num_threads=1

* start from the idle operating point, the state after a long idle
echo "transient: idle, wake at 100 ns, 1 us after it"
tran 50p 1100n

let i_ctle = i(vctle)
let i_dac = i(vdac)
let i_bias = i(vbias)
let th_ep = v(xsep.ap) - v(xsep.an)
let th_en = v(xsen.ap) - v(xsen.an)
let th_op = v(xsop.ap) - v(xsop.an)
let th_on = v(xson.ap) - v(xson.an)

* idle currents before the wake edge, settled values over the last 20 ns
meas tran idle_ctle avg i_ctle from=80n to=100n
meas tran idle_dac avg i_dac from=80n to=100n
meas tran idle_bias avg i_bias from=80n to=100n
meas tran idle_nbias_dac avg v(nbias_dac) from=80n to=100n
meas tran on_ctle avg i_ctle from=1080n to=1100n
meas tran on_dac avg i_dac from=1080n to=1100n
meas tran on_bias avg i_bias from=1080n to=1100n
meas tran on_nbias_dac avg v(nbias_dac) from=1080n to=1100n
meas tran on_ep avg th_ep from=1080n to=1100n
meas tran on_en avg th_en from=1080n to=1100n
meas tran on_op avg th_op from=1080n to=1100n
meas tran on_on avg th_on from=1080n to=1100n
meas tran before_dac avg i_dac from=1060n to=1080n
meas tran before_ep avg th_ep from=1060n to=1080n
meas tran rx_idle avg v(nbias_rx) from=80n to=100n
meas tran rx_low min v(nbias_rx) from=100n to=1100n
meas tran rx_high max v(nbias_rx) from=100n to=1100n

* check that the loads are on and the run ends settled
if on_ctle < 500u or on_dac < 5u or abs(on_ep) < 5m or abs(on_en) < 5m
  echo "error: a load is not biased after the wake"
  quit 1
end
let drift = max(abs(before_dac / on_dac - 1), abs(before_ep / on_ep - 1))
if drift > 0.002
  echo "error: the DAC has not settled by the end of the run"
  quit 1
end

* wake: the last time each quantity leaves 1 % of its settled value, from en at half supply
let half = v(vdd)[0] / 2
meas tran t_en when v(en)=$&half rise=1
let e_ctle = abs(i_ctle / on_ctle - 1)
let e_dac = abs(i_dac / on_dac - 1)
let e_th = max(max(abs(th_ep / on_ep - 1), abs(th_en / on_en - 1)), max(abs(th_op / on_op - 1), abs(th_on / on_on - 1)))
meas tran t_ctle when e_ctle=0.01 fall=last
meas tran t_dac when e_dac=0.01 fall=last
meas tran t_th when e_th=0.01 fall=last

* the bias output alone: within 0.5 mV, about 1 % of the tail current
let e_nbias = abs(v(nbias_dac) - on_nbias_dac)
meas tran t_nbias when e_nbias=0.5m fall=last

let wake_ctle_ns = (t_ctle - t_en) * 1e9
let wake_dac_ns = (t_dac - t_en) * 1e9
let wake_threshold_ns = (t_th - t_en) * 1e9
let wake_nbias_dac_ns = (t_nbias - t_en) * 1e9
let wake_ns = max(max(wake_ctle_ns, wake_dac_ns), wake_threshold_ns)
let idle_tail_ua = (idle_ctle + idle_dac) * 1e6
let idle_bias_ua = idle_bias * 1e6
let idle_nbias_dac_mv = idle_nbias_dac * 1e3
let on_ctle_ua = on_ctle * 1e6
let on_dac_ua = on_dac * 1e6
let on_bias_ua = on_bias * 1e6
let nbias_rx_step_mv = max(abs(rx_high - rx_idle), abs(rx_low - rx_idle)) * 1e3
let threshold_mv = abs(on_ep) * 1e3

echo "wake_ns = $&wake_ns"
echo "wake_ctle_ns = $&wake_ctle_ns"
echo "wake_dac_ns = $&wake_dac_ns"
echo "wake_threshold_ns = $&wake_threshold_ns"
echo "wake_nbias_dac_ns = $&wake_nbias_dac_ns"
echo "idle_tail_ua = $&idle_tail_ua"
echo "idle_bias_ua = $&idle_bias_ua"
echo "idle_nbias_dac_mv = $&idle_nbias_dac_mv"
echo "on_ctle_ua = $&on_ctle_ua"
echo "on_dac_ua = $&on_dac_ua"
echo "on_bias_ua = $&on_bias_ua"
echo "threshold_mv = $&threshold_mv"
echo "nbias_rx_step_mv = $&nbias_rx_step_mv"
.endc
.end
