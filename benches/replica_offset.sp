Replica comparator offset, input ramped up and down across the threshold

* Run: signoff sim signoff/slice.toml replica_offset --corner typical --samples 16

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* The replica is instantiated idle so that its netlist, which holds the comparator, is loaded.
xidle vss vss vss vss vss vss vss idle_rise idle_fall vdd vss replica

* Clock at the word clock rate with 100 ps edges, sampling on the rising edge.
vck ck 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

* Threshold side: vhi through the divider's Thevenin resistance and the tap capacitor.
vth thr 0 {0.75 * vdd}
rth thr inn 15k
cth inn 0 659f

* Replica side: the ramp through the replica's resistance and node capacitance near the lock,
* 0.33 mV a decision, up over 1.5 us and down again.
vin src 0 pwl(0 {0.75 * vdd - 0.05} 1.5u {0.75 * vdd + 0.05} 3u {0.75 * vdd - 0.05})
rin src inp 6.3k
cin inp 0 715f

xcmp inp inn ck up vdd vss replica_comparator

.control
save vdd inp inn up ck
tran 50p 3u
let half_vdd = v(vdd)[0] / 2
let ok = 1

* find the first decision of each direction
meas tran t_up when v(up)=$&half_vdd rise=1 from=20n
meas tran t_down when v(up)=$&half_vdd fall=1 from=1.5u
if t_up < 20n | t_down < 1.5u
  echo "error: the comparator never changed its decision"
  let ok = 0
end

* Read the input 6 ns before each change, near the sampling edge that made it. The ramp
* moves 0.2 mV in that time.
let sample_up = t_up - 6n
let sample_down = t_down - 6n
meas tran v_up find v(inp) at=$&sample_up
meas tran v_down find v(inp) at=$&sample_down
meas tran ref_up find v(inn) at=$&sample_up
meas tran ref_down find v(inn) at=$&sample_down

if ok eq 1
  let offset = ((v_up - ref_up) + (v_down - ref_down)) / 2 * 1e3
  let hysteresis = ((v_up - ref_up) - (v_down - ref_down)) * 1e3
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
end
.endc
.end
