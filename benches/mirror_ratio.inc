* Mirror ratio bench
* The deck that includes it places the mirror as Xmirror, from in to out on vdd.
.param iref=0.5u units=16
.csparam iref={iref} units={units}

Vdd vdd 0 {vdd}

* Draw the reference current
Iref in 0 {iref}

* Load the output with the mixer's input pair, whose gates sit on a front-end diode at 99 nA
* The load sets the output voltage exactly as in the block, so it follows the corner and temperature.
Vsense out tail 0
XP1 0 bias tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8
XP2 0 bias tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=8
Idiode vdd bias 99n
XN1 bias bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

* Step the reference by 1% either side
.dc Iref {0.99 * iref} {1.01 * iref} {0.01 * iref}

.control
run

* Compare the output with units times the reference, at the middle step
let iout_ua = i(vsense)[1] * 1e6
let error_pct = (i(vsense)[1] / (units * iref) - 1) * 100
let vout = v(out)[1]
let vin = v(in)[1]

* Read gm/I of the reference unit from the diode's own voltage steps
let gm_over_i = ln(1.01 / 0.99) / (v(in)[0] - v(in)[2])
print iout_ua
print error_pct
print vout
print vin
print gm_over_i
.endc

