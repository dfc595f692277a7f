* Replica time constant over the bank codes

.include {{HEADER}}
.include {{NETLIST}}

* supplies and code levels
vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* Step the word clock up and later down through 50 ohm with 100 ps edges. Each replica is timed while
* it charges from the rail, because an off bank unit below a falling node clamps on its switch junction.
vws ws 0 pwl(0 0 1n 0 1.1n {vdd} {{FALL}} {vdd} {{FALL_END}} 0)
rws ws wclk 50

* replicas at full speed
xf0 wclk 0 0 0 0 0 0 rise_f0 fall_f0 vdd 0 replica
xf10 wclk 0 hi 0 hi 0 0 rise_f10 fall_f10 vdd 0 replica
xf21 wclk hi 0 hi 0 hi 0 rise_f21 fall_f21 vdd 0 replica
xf31 wclk hi hi hi hi hi 0 rise_f31 fall_f31 vdd 0 replica

* replicas with the legs doubled
xh0 wclk 0 0 0 0 0 hi rise_h0 fall_h0 vdd 0 replica
xh10 wclk 0 hi 0 hi 0 hi rise_h10 fall_h10 vdd 0 replica
xh21 wclk hi 0 hi 0 hi hi rise_h21 fall_h21 vdd 0 replica
xh31 wclk hi hi hi hi hi hi rise_h31 fall_h31 vdd 0 replica

.options klu

.control
set filetype=binary
save v(xf0.d1) v(xf0.d2) v(xf0.v1) v(xf0.v2) v(xf10.d1) v(xf10.d2) v(xf10.v1) v(xf10.v2) v(xf21.d1) v(xf21.d2) v(xf21.v1) v(xf21.v2) v(xf31.d1) v(xf31.d2) v(xf31.v1) v(xf31.v2) v(xh0.d1) v(xh0.d2) v(xh0.v1) v(xh0.v2) v(xh10.d1) v(xh10.d2) v(xh10.v1) v(xh10.v2) v(xh21.d1) v(xh21.d2) v(xh21.v1) v(xh21.v2) v(xh31.d1) v(xh31.d2) v(xh31.v1) v(xh31.v2)
tran 20p {{STOP}} 0 100p
write replica.raw
quit 0
.endc
.end
