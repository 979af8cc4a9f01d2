Lock-in supply current
.include $ROOT/benches/lockin_stimulus.inc

* Settle from the operating point, then average over ten LO periods
.tran 5n 10u

.control
run
meas tran idd_a avg i(vdd) from=5u to=10u
let idd_ua = -idd_a * 1e6
print idd_ua
.endc

.end
