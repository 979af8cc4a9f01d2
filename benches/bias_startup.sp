Lock-in bias start-up
.param unit_drain=1.2 ramp=1u

* Ramp the supply and the load's drain together from zero
* A drain held at 1.2 V over a dead well would forward-bias its junction, so it follows the supply.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Xdut pg vdd 0 lockin_bias

* Load with one unit as in the unit bench
XU drain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=5 mult=2 m=2
Vsense drain hold 0
Vhold hold 0 pwl(0 0 {ramp} {unit_drain})

.control
* Ramp in 1 us from a dead circuit, then read the unit 40 to 50 us later
tran 5n 51u uic
let unit_ua = i(vsense) * 1e6
meas tran unit_fast_ua avg unit_ua from=41u to=51u

* Repeat with a 1 ms ramp
alterparam ramp = 1m
reset
tran 5u 1.05m uic
let unit_ua = i(vsense) * 1e6
meas tran unit_slow_ua avg unit_ua from=1.04m to=1.05m
.endc

.end
