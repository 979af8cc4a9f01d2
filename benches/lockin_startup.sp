Lock-in bias start-up
.include $ROOT/benches/lockin_stimulus.inc
Xdut inp inn lop lon outp outn vdd 0 lockin
.param lo_delay=1 vdd_start=0 ramp=1u

.control
* Ramp the supply from a dead circuit in 1 us, then read the current 40 to 50 us later. The LO is
* held, so a 50 ns step limit is enough; on the RC netlist at ss and -40 C it read within 2 ppm of
* 5 ns at a sixth of the cost.
tran 50n 51u uic
meas tran fast_a avg i(vdd) from=41u to=51u
let idd_fast_ua = -fast_a * 1e6
print idd_fast_ua

* Repeat with a 1 ms ramp
alterparam ramp = 1m
reset
tran 5u 1.05m uic
meas tran slow_a avg i(vdd) from=1.04m to=1.05m
let idd_slow_ua = -slow_a * 1e6
print idd_slow_ua
.endc

.end
