Lock-in output after five filter time constants, against the fast reading
.include $ROOT/benches/lockin_stimulus.inc
Xdut inp inn lop lon outp outn vdd 0 lockin
.param periods=10 average=1
.include $ROOT/benches/lockin_reading.inc

.param settle=2000
.csparam settle={settle}

.control
* Run the LO at phase 0 from the held-LO operating point for settle periods, 1 ms at 2 MHz, and
* average the output over the last eight periods and over eight periods 40 us earlier. The times
* are kept as shell variables, because a vector made after an analysis is lost at the next one.
let lo = 500e-9
let duration = settle * lo
let late_start = duration - 8 * lo
let early_stop = duration - 40e-6
let early_start = early_stop - 8 * lo
set duration = "$&duration"
set late_start = "$&late_start"
set early_stop = "$&early_stop"
set early_start = "$&early_start"
alterparam lo_delay = 0
alterparam lo_count = 0
alterparam lo_delay_2 = 1
alterparam lo_delay_3 = 1
reset
option reltol=1e-4
optran $methods 0 0 0
save v(outp) v(outn)
tran 2n $duration

* Refuse a run that does not start from the held operating point
if (abs(v(outp)[0] - $held_p) gt 1m) or (abs(v(outn)[0] - $held_n) gt 1m)
  echo "reading_error = the settled transient does not start from the held operating point"
  quit 1
end

let output = v(outp) - v(outn)
meas tran late_avg avg output from=$late_start to=$duration
meas tran early_avg avg output from=$early_start to=$early_stop
echo "settled = $&late_avg"
echo "early = $&early_avg"
.endc

.end
