* Lock-in stimulus: the log front end and the LO
* Set lo_delay past the end of a run to hold the LO in its first state (LOP low, LON high). The LO
* can run as up to three trains of lo_count periods (0 for no end), each starting at its own delay,
* with the LO held in its first state between them. The second and third trains are off by default.
.param ac_in=0 mod_in=10n mod_freq=2meg lo_period=500n vdd_start={vdd} ramp=1n
.param lo_delay=0 lo_delay_2=1 lo_delay_3=1 lo_count=0

* Supply, at VDD from the start unless a bench ramps it
Vdd vdd 0 pwl(0 {vdd_start} {ramp} {vdd})
* Each bench places the block itself, as Xdut on these nets: lockin, whose RC extraction the nominal
* benches simulate, or lockin_mc, whose merged extraction the Monte Carlo benches simulate

* Front-end diodes, 99 nA each, with the modulation on INP
XDP inp inp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
XDN inn inn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
IINP vdd inp dc 99n ac {ac_in} sin(99n {mod_in} {mod_freq})
IINN vdd inn dc 99n

* Complementary square LO, 0 to VDD at 2 MHz, as the sum of its three trains
VLOP lop lop_2 pulse(0 {vdd} {lo_delay} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
VLOP2 lop_2 lop_3 pulse(0 {vdd} {lo_delay_2} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
VLOP3 lop_3 0 pulse(0 {vdd} {lo_delay_3} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
VLON lon lon_2 pulse({vdd} 0 {lo_delay} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
VLON2 lon_2 lon_3 pulse(0 {-vdd} {lo_delay_2} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
VLON3 lon_3 0 pulse(0 {-vdd} {lo_delay_3} 1n 1n {lo_period / 2 - 1n} {lo_period} {lo_count})
