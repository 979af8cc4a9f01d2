Division mirror ratio at the follower
.param iref=0.17u vout=0.65
.csparam iref={iref}

* Place the mirror with its source and ring at ground
Xmirror in out 0 0 mirror_nfet_01v8_r49x1_s7_w4_l16_d2_rp

* Draw the reference current from the supply
Vdd vdd 0 {vdd}
Iref vdd in {iref}

* Hold the output where the follower holds it
Vout out 0 {vout}

* Step the reference by 1% either side
.dc Iref {0.99 * iref} {1.01 * iref} {0.01 * iref}

.control
run

* Compare the reference with the output, at the middle step
let iout = -i(vout)[1]
let ratio = iref / iout
let iout_na = iout * 1e9
let vin = v(in)[1]

* Read gm/I of the reference from the diode's own voltage steps
let gm_over_i = ln(1.01 / 0.99) / (v(in)[2] - v(in)[0])
print ratio
print iout_na
print vin
print gm_over_i
.endc

.end
