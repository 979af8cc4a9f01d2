Lock-in filter cutoff
.include $ROOT/benches/lockin_stimulus.inc
Xdut inp inn lop lon outp outn vdd 0 lockin
.param ac_in=1n lo_delay=1

* Start the operating point as the reading does, with the outputs near the mixer's common mode and
* up to 2000 steps of direct iteration
.option itl1=2000
.nodeset v(outp)=0.65 v(outn)=0.65

.control
save v(outp) v(outn) v(xdut.outa) v(xdut.outb)

* Retry an operating point that leaves a follower far from its input, by the reading's methods in
* turn, because a follower on the false root of the filter's resistor gives no cutoff or a wrong one.
* The counters are shell variables, because a vector made by let belongs to the plot that is current
* and is lost when an analysis makes a new one.
set attempt = 0
set railed = 1
while $railed gt 0
  if $attempt gt 0
    reset
  end

  * Set the methods after each reset, which restores the deck's options, and keep ngspice's
  * transient fallback off, because it keeps a state that has not settled
  if $attempt eq 0
    set methods = ( 1 1 1 )
  end
  if $attempt eq 1
    set methods = ( 1 0 1 )
  end
  if $attempt eq 2
    set methods = ( 0 0 1 )
  end
  optran $methods 0 0 0

  * Solve at reltol 1e-5, because at 1e-3 direct iteration from the nodeset stopped with the
  * division mirrors' gates, at a few nA, up to 0.3 mV short, which raised the cutoff by up to 0.16%
  option reltol=1e-5 keepopinfo

  * Sweep, then check the operating point that the sweep solved
  set before = $curplot
  ac dec 40 10 100k
  strcmp missed $curplot $before
  set railed = 1
  if $missed ne 0
    set sweep = $curplot
    setplot previous
    strcmp missed $curplot $before
    if $missed eq 0
      echo "ac_error = the AC analysis left no operating point plot"
      quit 1
    end
    set railed = 0
    if abs(v(outp) - v(xdut.outa)) gt 0.1
      set railed = 1
    end
    if abs(v(outn) - v(xdut.outb)) gt 0.1
      set railed = 1
    end
    setplot $sweep
  end

  if $railed gt 0
    let attempt = $attempt + 1
    set attempt = "$&attempt"
    echo "ac_retry = $attempt"
    if $attempt gt 2
      echo "ac_error = no operating point leaves both followers at their inputs"
      quit 1
    end
  end
end

* Find where the differential output falls 3 dB below its low-frequency value
let gain = mag(v(outp) - v(outn))
let flat = gain[0]
let edge = flat / sqrt(2)
meas ac f3db_hz when gain = edge fall=1
print flat
.endc

.end
