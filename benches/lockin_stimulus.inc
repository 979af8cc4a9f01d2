* Lock-in stimulus: the log front end and the LO
* Set lo_delay past the end of a run to hold the LO in its first state (LOP low, LON high).
.param ac_in=0 mod_in=10n mod_freq=2meg lo_delay=0 lo_period=500n vdd_start={vdd} ramp=1n

* Supply, at VDD from the start unless a bench ramps it
Vdd vdd 0 pwl(0 {vdd_start} {ramp} {vdd})
Xdut inp inn lop lon outp outn vdd 0 lockin

* Front-end diodes, 99 nA each, with the modulation on INP
XDP inp inp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
XDN inn inn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
IINP vdd inp dc 99n ac {ac_in} sin(99n {mod_in} {mod_freq})
IINN vdd inn dc 99n

* Complementary square LO, 0 to VDD at 2 MHz
VLOP lop 0 pulse(0 {vdd} {lo_delay} 1n 1n {lo_period / 2 - 1n} {lo_period})
VLON lon 0 pulse({vdd} 0 {lo_delay} 1n 1n {lo_period / 2 - 1n} {lo_period})
