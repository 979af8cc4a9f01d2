Lock-in bias unit current
.param unit_drain=1.2

Vdd vdd 0 {vdd}
Xdut pg vdd 0 lockin_bias

* Load with one unit, its drain held at 1.2 V
* The drain is held where the filter tails' drains (SA, SB) sit at tt and 27 C, because those tails
* set the followers' Gm. Over the six points they sit at 1.04 to 1.39 V, and the mixer's units at
* 0.50 to 0.62 V on their NMOS mirror diodes.
XU drain pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=5 mult=2 m=2
Vsense drain hold 0
Vhold hold 0 {unit_drain}

* Solve the operating point by iteration alone. The extracted wiring can take Newton past the
* default 100 steps, and ngspice's transient fallback then returns an unsettled state.
.option itl1=2000

.control
optran 1 1 1 0 0 0
op
let unit_ua = i(vsense) * 1e6
let pg_v = v(pg)
print unit_ua pg_v
.endc

.end
