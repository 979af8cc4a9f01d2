Lock-in filter cutoff
.include $ROOT/benches/lockin_stimulus.inc
.param ac_in=1n lo_delay=1

.control
ac dec 40 10 100k

* Find where the differential output falls 3 dB below its low-frequency value
let gain = mag(v(outp) - v(outn))
let flat = gain[0]
let edge = flat / sqrt(2)
meas ac f3db_hz when gain = edge fall=1
print flat
.endc

.end
