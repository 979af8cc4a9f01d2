Lock-in rejection of a 2.2 MHz tone
.include $ROOT/benches/lockin_stimulus.inc
Xdut inp inn lop lon outp outn vdd 0 lockin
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

* Start from the held operating point as the reading does, and run again at reltol 1e-4 with the
* methods that solved it when the start is more than 1 mV away, because a follower on the false
* root carries no beat and would read as a high rejection
set tolerance = 1e-3
set started = 0
while $started eq 0
  option reltol=$tolerance
  optran $methods 0 0 0
  set before = $curplot
  tran 1n 14u 0 10n
  strcmp missed $curplot $before
  if $missed ne 0
    set started = 1
    if (abs(v(outp)[0] - $held_p) gt 1m) or (abs(v(outn)[0] - $held_n) gt 1m)
      set started = 0
    end
  end
  if $started eq 0
    strcmp missed $tolerance 1e-4
    if $missed eq 0
      echo "reading_error = the tone's transient does not start from the held operating point"
      quit 1
    end
    echo "reading_retry = tone transient"
    set tolerance = 1e-4
    reset
  end
end
linearize v(outp) v(outn)
let output = v(outp) - v(outn)
wrdata beat.txt output
.endc

.end
