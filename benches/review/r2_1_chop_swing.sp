Chopped input offset swing
* Feeds the design review table, row R2.1.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27

* mixer input pair, 40/2 lvt at half of the 8 uA tail
Vdd vdd 0 1.8
Ipa pa 0 4u
Ipb pb 0 4u
Xpa pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2
Xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2

* front-end diodes at 99 nA
Ina vdd na 99n
Inb vdd nb 99n
Xna na na 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
Xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

.control
set num_threads=1
let samples = 100
let pair = vector(samples)
let diode = vector(samples)

* redraw mismatch for seeds 1 to 100
let k = 0
while k < samples
  let seed = k + 1
  setseed $&seed
  reset
  op
  let const.pair[k] = v(pb) - v(pa)
  let const.diode[k] = v(na) - v(nb)
  destroy all
  let k = k + 1
end

* take the sample sigma of each Vgs difference, in mV
setplot const
let mean_pair = 1e3 * mean(pair)
let mean_diode = 1e3 * mean(diode)
let sigma_pair = 1e3 * sqrt(mean((pair - mean(pair))^2) * samples / (samples - 1))
let sigma_diode = 1e3 * sqrt(mean((diode - mean(diode))^2) * samples / (samples - 1))
let sigma_total = sqrt(sigma_pair^2 + sigma_diode^2)

* The load n Vt of 28 mV at -40 C and the gain of 5 are the case's values, not simulated.
let swing = (pi / 2) * 5 * 3 * sigma_total / (2 * 28)
print mean_pair mean_diode
print sigma_pair sigma_diode sigma_total
print 3 * sigma_total swing
.endc
.end
