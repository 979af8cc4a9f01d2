* Lock-in DC reading at three LO phases
* One run starts from the operating point with the LO held (LOP low) and then switches the LO in
* three trains of periods LO periods, at 0, 120 and 240 degrees against the input, with the LO held
* for a third of a period between trains. Each phase averages the mixer outputs over the last
* average periods of its train. Each follower's output is carried from the held operating point
* to each phase through its own DC gain, which a small-signal probe at its input reads. That is
* exact for a linear first-order follower and needs no wait for its time constant.
.csparam periods={periods} average={average}
.param lo_count={periods} lo_delay=0
.param lo_delay_2={periods * lo_period + lo_period / 3} lo_delay_3={2 * periods * lo_period + 2 * lo_period / 3}

* Small-signal probe currents into the mixer outputs
Iprobea 0 xdut.outa dc 0 ac 1n
Iprobeb 0 xdut.outb dc 0 ac 1n

* Start the operating point with the followers' inputs and outputs near the mixer's common mode, and
* allow direct Newton iteration 2000 steps, because the division stacks at a few nA can need over 500
* at reltol 1e-4. With the outputs alone set, three of 240 samples of the extracted block found the
* false root by every method that the retries below try.
.option itl1=2000
.nodeset v(outp)=0.65 v(outn)=0.65 v(xdut.outa)=0.65 v(xdut.outb)=0.65

.control
let lo = 500e-9
let omega = 2 * pi / lo
if (periods ne floor(periods)) or (average ne floor(average)) or (average gt periods) or (average lt 1)
  echo "reading_error = the run must hold whole LO periods"
  quit 1
end
let train = periods * lo
let finish = 3 * train + 2 * lo / 3
save v(outp) v(outn) v(xdut.outa) v(xdut.outb) v(inp) v(inn)

* Retry an operating point that leaves a follower far from its input, first without gmin stepping
* and then by source stepping alone, because each method has settled on the false root of the
* xhigh_po body in some sample. The counters are shell variables, because a vector made by let
* belongs to the plot that is current and is lost when an analysis makes a new one.
set attempt = 0
set railed = 1
while $railed gt 0
  if $attempt gt 0
    reset
  end

  * Turn off ngspice's transient fallback, because it stops long before the division stacks
  * settle and keeps that state as the solution. The first three flags set direct iteration, gmin
  * stepping and source stepping, and gmin stepping solved each sample looked at where the other two
  * failed.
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

  * Read each follower's DC gain at 1 mHz, far below its open-loop pole, because a follower gain
  * of 0.98 moves a reading by 2% of the mixer output's own step from the held state. A second
  * operating point with a DC probe current jumped to the false root in some samples, where this
  * one solves the same circuit as the held operating point below.
  option reltol=1e-4 keepopinfo
  set before = $curplot
  ac lin 1 1m 1m
  strcmp missed $curplot $before
  set railed = 1
  if $missed ne 0
    if (abs(v(xdut.outa)) lt 1u) or (abs(v(xdut.outb)) lt 1u)
      echo "reading_error = the probe moved a mixer output by under 1 uV"
      quit 1
    end
    let gain_a = real(v(outp) / v(xdut.outa))
    let gain_b = real(v(outn) / v(xdut.outb))
    set gain_a = "$&gain_a"
    set gain_b = "$&gain_b"

    * Take the held operating point from the AC analysis, solved at reltol 1e-4, because at 1e-3
    * two converged solutions of one sample differed by 0.05 mV in the followers' offsets. A
    * second op failed in some samples where the first had converged.
    setplot previous
    strcmp missed $curplot $before
    if $missed eq 0
      echo "reading_error = the AC analysis left no operating point plot"
      quit 1
    end
    set railed = 0
    if abs(v(outp) - v(xdut.outa)) gt 0.1
      set railed = 1
    end
    if abs(v(outn) - v(xdut.outb)) gt 0.1
      set railed = 1
    end

    * Refuse gains far from 1 as well, because a follower on the false root has a gain near 0
    if (abs($gain_a - 1) gt 0.2) or (abs($gain_b - 1) gt 0.2)
      set railed = 1
    end
  end

  if $railed gt 0
    let attempt = $attempt + 1
    set attempt = "$&attempt"
    echo "reading_retry = $attempt"
    if $attempt gt 2
      echo "reading_error = no operating point leaves both followers at their inputs"
      quit 1
    end
  end
end

* Keep the gains as printed and the rest as one small constant, so that the reading loses no
* digits to the printed text, and keep the held outputs, which the transient's start is compared with
let constant = v(outp) - v(outn) - $gain_a * v(xdut.outa) + $gain_b * v(xdut.outb)
set constant = "$&constant"
let held = v(outp)
set held_p = "$&held"
let held = v(outn)
set held_n = "$&held"
let held = v(xdut.outa)
set held_a = "$&held"
let held = v(xdut.outb)
set held_b = "$&held"

* Cap the step at 10 ns, and print at 1 ns for the uniform grid below. The transient solves its
* own operating point, which at reltol 1e-3 has taken the false root in some sample where the held
* one did not, so a start more than 1 mV from the held point is run again at reltol 1e-4 with the
* methods that solved it, which repeat the same solution.
set tolerance = 1e-3
set started = 0
while $started eq 0
  option reltol=$tolerance
  set before = $curplot
  tran 1n $&finish 0 10n
  strcmp missed $curplot $before
  if $missed ne 0
    set started = 1
    if abs(v(outp)[0] - $held_p) gt 1m
      set started = 0
    end
    if abs(v(outn)[0] - $held_n) gt 1m
      set started = 0
    end
    if abs(v(xdut.outa)[0] - $held_a) gt 1m
      set started = 0
    end
    if abs(v(xdut.outb)[0] - $held_b) gt 1m
      set started = 0
    end
  end
  if $started eq 0
    strcmp missed $tolerance 1e-4
    if $missed eq 0
      echo "reading_error = the transient does not start from the held operating point"
      quit 1
    end
    echo "reading_retry = transient"
    set tolerance = 1e-4
    reset
    optran $methods 0 0 0
  end
end
echo "follower_gain_a = $gain_a"
echo "follower_gain_b = $gain_b"

* Average on a uniform 1 ns grid, because a trapezoidal sum over the solver's uneven steps,
* crowded at the LO's edges, moved the input amplitude of a phase by up to 2%
linearize v(xdut.outa) v(xdut.outb) v(inp) v(inn)

* Project the input on the LO frequency
let x = v(inp) - v(inn)
let in_cos = x * cos(omega * time)
let in_sin = x * sin(omega * time)
let amplitude = 0

foreach phase 0 120 240
  let onset = $phase / 120 * train + $phase / 360 * lo
  let start = onset + (periods - average) * lo
  let stop = onset + periods * lo

  * Average each mixer output over whole periods and carry the followers to it
  meas tran mixer_a avg v(xdut.outa) from=$&start to=$&stop
  meas tran mixer_b avg v(xdut.outb) from=$&start to=$&stop
  let reading = $constant + $gain_a * mixer_a - $gain_b * mixer_b
  echo "d$phase = $&reading"

  * Take the input amplitude over the same periods
  meas tran xc avg in_cos from=$&start to=$&stop
  meas tran xs avg in_sin from=$&start to=$&stop
  let amplitude = amplitude + 2 * sqrt(xc ^ 2 + xs ^ 2) / 3
end
echo "amplitude = $&amplitude"
.endc
