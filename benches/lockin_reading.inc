* Lock-in DC reading at four LO phases
* Each phase starts from the operating point with the LO held (LOP low), switches the LO for
* periods LO periods and averages the mixer outputs over the last average of them. The followers'
* own offsets come from that operating point, which is exact for a linear first-order follower.
.csparam periods={periods} average={average}

* Start the operating point with the outputs near the mixer's common mode and without gmin
* stepping, which can settle on a root where the xhigh_po body resistance has turned negative,
* kilovolts past the rails. reltol is tightened because the followers' offsets are read from the
* operating point, and at 1e-3 two methods differed by 0.05 mV there.
.option gminsteps=0 itl1=500 reltol=1e-4
.nodeset v(outp)=0.65 v(outn)=0.65

.control
let lo = 500e-9
let omega = 2 * pi / lo
if (periods ne floor(periods)) or (average ne floor(average)) or (average gt periods) or (average lt 1)
  echo "reading_error = the run must hold whole LO periods"
  quit 1
end
foreach phase 0 90 180 270
  let start = $phase / 360 * lo + (periods - average) * lo
  let stop = $phase / 360 * lo + periods * lo

  * Retry an operating point that leaves a follower far from its input, first by source stepping
  * alone and then by gmin stepping, because each method has settled on the false root of the
  * xhigh_po body in some sample
  let attempt = 0
  let railed = 1
  while railed gt 0
    alterparam lo_delay = {$phase / 360 * 500e-9}
    reset
    if attempt eq 1
      option noopiter
    end
    if attempt eq 2
      option noopiter gminsteps=1
    end
    tran 2n $&stop
    let railed = 0
    if abs(v(outp)[0] - v(xdut.outa)[0]) gt 0.1
      let railed = 1
    end
    if abs(v(outn)[0] - v(xdut.outb)[0]) gt 0.1
      let railed = 1
    end
    if railed gt 0
      let attempt = attempt + 1
      echo "reading_retry = $phase"
      if attempt gt 2
        echo "reading_error = no operating point at phase $phase leaves both followers at their inputs"
        quit 1
      end
    end
  end

  * Average the mixer outputs over whole periods
  let d = v(xdut.outa) - v(xdut.outb)
  meas tran mixer avg d from=$&start to=$&stop

  * Take each follower's offset from the operating point at the first time point
  let follower = (v(outp)[0] - v(xdut.outa)[0]) - (v(outn)[0] - v(xdut.outb)[0])
  let reading = mixer + follower
  echo "d$phase = $&reading"

  * Project the input on the LO frequency over the same periods
  let x = v(inp) - v(inn)
  let in_cos = x * cos(omega * time)
  let in_sin = x * sin(omega * time)
  meas tran xc avg in_cos from=$&start to=$&stop
  meas tran xs avg in_sin from=$&start to=$&stop
  let amplitude = 2 * sqrt(xc ^ 2 + xs ^ 2)
  echo "a$phase = $&amplitude"
end
.endc
