Lock-in follower offset and cutoff
* Hold IN at 0.70 V, within 17 mV of where the mixer outputs sit in the block's schematic (0.684 V
* at ff and -40 C to 0.710 V at ss and 85 C). signoff gives a deck no process, so one level serves
* every corner. Over that span the cutoff moves by under 0.4%, and the offset by about 1% of the
* level's change (the follower's own loss of gain), the same in both followers of the block.
.param in_level=0.70

* Supply, bias and the follower
Vdd vdd 0 {vdd}
Xbias pg vdd 0 lockin_bias
Vin in 0 dc {in_level} ac 1m
Xdut in out pg vdd 0 lockin_filter

* Start with the output at its input and allow 2000 steps of direct iteration, as the block's
* cutoff bench does, because the degeneration resistor gives the follower a false root at VDD
.option itl1=2000
.nodeset v(out)=0.70

.control
save v(in) v(out)

* Retry an operating point that leaves the output far from its input, by direct iteration, gmin
* stepping and source stepping, then without gmin stepping, then by source stepping alone. The
* counters are shell variables, because a vector made by let is lost with its plot.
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

  * Solve at reltol 1e-5, as the block's cutoff bench does. At 1e-4 the offset read 0.8 uV lower
  * and the cutoff 0.008% higher at 85 C, and 1e-6 gives the same figures as 1e-5.
  option reltol=1e-5 keepopinfo

  * Sweep, then read the offset from the operating point that the sweep solved
  set before = $curplot
  ac dec 40 10 100k
  strcmp missed $curplot $before
  set railed = 1
  if $missed ne 0
    set sweep = $curplot
    setplot previous
    strcmp missed $curplot $before
    if $missed eq 0
      echo "follower_error = the AC analysis left no operating point plot"
      quit 1
    end
    let offset = (v(out) - v(in)) * 1e3
    set offset = "$&offset"
    set railed = 0
    if abs(v(out) - v(in)) gt 0.1
      set railed = 1
    end
    setplot $sweep
  end

  if $railed gt 0
    let attempt = $attempt + 1
    set attempt = "$&attempt"
    echo "follower_retry = $attempt"
    if $attempt gt 2
      echo "follower_error = no operating point leaves the output at its input"
      quit 1
    end
  end
end
echo "offset_mv = $offset"

* Find where the output falls 3 dB below its low-frequency value
let gain = mag(v(out) / v(in))
let flat = gain[0]
let edge = flat / sqrt(2)
meas ac cutoff_hz when gain = edge fall=1
print flat
.endc

.end
