Synthetic lock-in with a known gain, offset and input lag
* A behavioural mixer and ideal followers stand in for the block, so the reading can be checked
* against exact figures. The mixer multiplies the input by the LO as a signed square wave.
.param gain=2.5 offset=2m lag=0 amp=1m follower=0.3m
.param lo_delay=0 lo_period=500n periods=16 average=8

Vinp inp 0 sin(0.5 {amp} 2meg 0 0 {-lag})
Vinn inn 0 0.5
VLOP lop 0 pulse(0 1.8 {lo_delay} 1n 1n {lo_period / 2 - 1n} {lo_period})
VLON lon 0 pulse(1.8 0 {lo_delay} 1n 1n {lo_period / 2 - 1n} {lo_period})
Vdd vdd 0 1.8
Xdut inp inn lop lon outp outn vdd 0 lockin

.subckt lockin inp inn lop lon outp outn vdd vss
Bmix mix 0 v = 0.5 * {gain} * 1.5708 * (v(inp) - v(inn)) * (v(lon) - v(lop)) / 1.8
Ba outa 0 v = 0.5 + v(mix) + 0.5 * {gain} * ({offset} - {follower} / {gain})
Bb outb 0 v = 0.5 - v(mix) - 0.5 * {gain} * ({offset} - {follower} / {gain})
Bp outp 0 v = v(outa) + 0.5 * {follower}
Bn outn 0 v = v(outb) - 0.5 * {follower}
.ends lockin

.include ../../../benches/lockin_reading.inc
.end
