Lock-in supply current
.include $ROOT/benches/lockin_stimulus.inc
Xdut inp inn lop lon outp outn vdd 0 lockin

* Settle from the operating point for four LO periods, then average over two. On the RC netlist at tt
* and -40 C this read within 2 ppm of ten periods after 5 us, at a third of the cost.
.tran 5n 3u

.control
run
meas tran idd_a avg i(vdd) from=2u to=3u
let idd_ua = -idd_a * 1e6
print idd_ua
.endc

.end
