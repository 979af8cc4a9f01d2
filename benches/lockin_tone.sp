Lock-in rejection of a 2.2 MHz tone
.include $ROOT/benches/lockin_stimulus.inc
.param periods=16 average=8
.include $ROOT/benches/lockin_reading.inc

.control
* Move the modulation to 2.2 MHz and keep two whole 200 kHz beat periods after 4 us
alterparam mod_freq = 2.2meg
alterparam lo_delay = 0
reset
tran 2n 14u
let output = v(outp) - v(outn)
wrdata beat.txt output
.endc

.end
