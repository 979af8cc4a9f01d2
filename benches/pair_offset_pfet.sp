Matched pfet pair offset
.param vcm=0.6 itail=8u

* Place the pair with its well at the supply
Xpair d1 d2 g1 g2 s vdd pair_pfet_01v8_lvt_w5_l2_f8_abba_rows2_d2_rn
Vdd vdd 0 {vdd}

* Hold both drains at ground
Vd1 d1 0 0
Vd2 d2 0 0

* Split the input about the common mode
Vcm cm 0 {vcm}
Vin in 0 0
E1 g1 cm in 0 0.5
E2 g2 cm in 0 -0.5

* Feed the tail current
Itail vdd s {itail}

* Sweep the differential input coarsely
* The span is far wider than the mismatch spread, which keeps the crossing inside it for every sample.
.dc Vin -50m 50m 10m

.control
run

* Bracket the crossing on the coarse steps
let idiff = i(vd1) - i(vd2)
meas dc coarse_v when idiff=0

* Sweep 0.1 mV steps around it
* The fine steps lie on the 0.1 mV grid of a full sweep from -50 mV and reach 0.3 mV past the coarse
* crossing on either side, so the crossing and its slope are read as in a full sweep. Steps of 0.1 mV
* keep the interpolation error well under 1 uV.
let fine_lo = floor(coarse_v / 0.1m) * 0.1m - 0.3m
let fine_hi = fine_lo + 0.75m
dc Vin $&fine_lo $&fine_hi 0.1m

* Find the zero crossing
let idiff = i(vd1) - i(vd2)
meas dc offset_v when idiff=0

* Read the slope at the crossing
* The tail is a current source, so this slope is the gm of one device and is not halved.
let slope = deriv(idiff)
meas dc gm_s find slope when idiff=0

* Report in mV, uV and uS
let offset_mv = offset_v * 1e3
let offset_uv = offset_v * 1e6
let gm_us = abs(gm_s) * 1e6
print offset_mv
print offset_uv
print gm_us
.endc

.end
