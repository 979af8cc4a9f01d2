Front-end diode phase at 2 MHz
* Feeds the design review table, row R2.3. make review runs it at tt and 27 C, ss and -40 C,
* and ff and 85 C.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* photocurrent into each diode, bare and with 0.25 pF and 0.67 pF at INP
Vdd vdd 0 1.8
Ibare vdd bare dc 99n ac 1
Ilight vdd light dc 99n ac 1
Iheavy vdd heavy dc 99n ac 1
Xbare bare bare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xlight light light 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xheavy heavy heavy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Clight light 0 0.25p
Cheavy heavy 0 0.67p

.control
set num_threads=1
let small_signal = 0
let resistance = 0
let lag_bare = 0
let lag_light = 0
let lag_heavy = 0
let cos_light = 0
let cos_heavy = 0

* print small-signal resistance from the operating point
op
let const.small_signal = 1 / (@m.xbare.msky130_fd_pr__nfet_01v8[gm] + @m.xbare.msky130_fd_pr__nfet_01v8[gds])
print v(bare)

* take impedance at 1 kHz and lag at 2 MHz
ac lin 1 1k 1k
let const.resistance = mag(v(bare))
ac lin 1 2meg 2meg
let const.lag_bare = -180 / pi * vp(bare)
let const.lag_light = -180 / pi * vp(light)
let const.lag_heavy = -180 / pi * vp(heavy)
let const.cos_light = cos(vp(light))
let const.cos_heavy = cos(vp(heavy))
setplot const

* print in ohm and degrees, then the in-phase fraction the benches see
print small_signal resistance
print lag_bare lag_light lag_heavy
print cos_light cos_heavy
print 20 * log10(cos_light) 20 * log10(cos_heavy)
.endc
.end
