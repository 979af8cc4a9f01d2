Lock-in rejection of a 2.2 MHz tone
.include $ROOT/benches/lockin_stimulus.inc
.param periods=10 average=1
.include $ROOT/benches/lockin_reading.inc

.control
* Move the modulation to 2.2 MHz, run the LO freely and keep two whole 200 kHz beat periods after
* 4 us
alterparam mod_freq = 2.2meg
alterparam lo_delay = 0
alterparam lo_count = 0
alterparam lo_delay_2 = 1
alterparam lo_delay_3 = 1
reset
tran 1n 14u 0 10n
linearize v(outp) v(outn)
let output = v(outp) - v(outn)
wrdata beat.txt output
.endc

.end
