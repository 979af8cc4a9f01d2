Synthetic lock-in with a known gain, offset and input lag
* A behavioural mixer and behavioural followers stand in for the block, so the reading can be checked
* against exact figures. The mixer multiplies the input by the LO as a signed square wave, and its
* outputs have 100 kohm of source resistance. Each follower has a DC gain of fgain about the
* mixer's common mode of 0.5 V. The input may carry a third harmonic of relative size third, in the
* phase that gives the most DC at LO phase 0.
.param gain=2.5 offset=2m lag=0 amp=1m follower=0.3m third=0 fgain=1
.param lo_period=500n periods=10 average=1
.param lo_delay=0 lo_delay_2=1 lo_delay_3=1 lo_count=0

Vinp inp inp_3 sin(0.5 {amp} 2meg 0 0 {-lag})
Vinp3 inp_3 0 sin(0 {third * amp} 6meg 0 0 0)
Vinn inn 0 0.5
VLOP lop lop_2 pulse(0 1.8 {lo_delay} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
VLOP2 lop_2 lop_3 pulse(0 1.8 {lo_delay_2} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
VLOP3 lop_3 0 pulse(0 1.8 {lo_delay_3} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
VLON lon lon_2 pulse(1.8 0 {lo_delay} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
VLON2 lon_2 lon_3 pulse(0 -1.8 {lo_delay_2} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
VLON3 lon_3 0 pulse(0 -1.8 {lo_delay_3} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
Vdd vdd 0 1.8
Xdut inp inn lop lon outp outn vdd 0 lockin

.subckt lockin inp inn lop lon outp outn vdd vss
Bmix mix 0 v = 0.5 * {gain} * 1.5708 * (v(inp) - v(inn)) * (v(lon) - v(lop)) / 1.8
Ba source_a 0 v = 0.5 + v(mix) + 0.5 * {gain} * ({offset} - {follower} / {gain})
Bb source_b 0 v = 0.5 - v(mix) - 0.5 * {gain} * ({offset} - {follower} / {gain})
Ra source_a outa 100k
Rb source_b outb 100k
Bp outp 0 v = 0.5 + {fgain} * (v(outa) - 0.5) + 0.5 * {follower}
Bn outn 0 v = 0.5 + {fgain} * (v(outb) - 0.5) - 0.5 * {follower}
.ends lockin

.include ../../../benches/lockin_reading.inc
.end
