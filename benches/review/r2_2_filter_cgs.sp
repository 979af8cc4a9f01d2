Filter input device gate capacitance
* Feeds the design review table, row R2.2.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* replica diodes setting gate and drain of each test device
Vdd vdd 0 1.8
Vsr sr 0 1.0
Ira ga 0 0.5u
Irb gb 0 0.5u
Xra ga ga sr vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=2
Xrb gb gb sr sr sky130_fd_pr__pfet_01v8_lvt w=125 l=2

* test device with its well at VDD
Ega ga1 0 ga 0 1
Vga ga2 ga1 dc 0 ac 0
Eda da 0 ga 0 1
Vsa sa 0 dc 1.0 ac 0
Xta da ga2 sa vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=2

* test device with its well on its source
Egb gb1 0 gb 0 1
Vgb gb2 gb1 dc 0 ac 0
Edb db 0 gb 0 1
Vsb sb 0 dc 1.0 ac 0
Xtb db gb2 sb sb sky130_fd_pr__pfet_01v8_lvt w=125 l=2

.control
set num_threads=1
let w = 2 * pi * 200e3
let cgs_well_vdd = 0
let cgs_well_source = 0
let cgg_well_vdd = 0

* print bias and inversion level
op
let current_well_vdd = -i(vsa)
let current_well_source = -i(vsb)
print current_well_vdd current_well_source
print @m.xta.msky130_fd_pr__pfet_01v8_lvt[gm] * 0.025864 / current_well_vdd
print @m.xtb.msky130_fd_pr__pfet_01v8_lvt[gm] * 0.025864 / current_well_source
print @m.xta.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xta.msky130_fd_pr__pfet_01v8_lvt[cgs]
print @m.xta.msky130_fd_pr__pfet_01v8_lvt[cgd] @m.xta.msky130_fd_pr__pfet_01v8_lvt[cgb]

* drive the sources, hold the gates
alter @vsa[acmag] = 1
alter @vsb[acmag] = 1
ac lin 1 200k 200k
let const.cgs_well_vdd = mag(i(vga)) / const.w
let const.cgs_well_source = mag(i(vgb)) / const.w

* drive the gate, hold the rest
alter @vsa[acmag] = 0
alter @vsb[acmag] = 0
alter @vga[acmag] = 1
ac lin 1 200k 200k
let const.cgg_well_vdd = mag(i(vga)) / const.w
setplot const

* print feedthrough with the case's source gain of 0.38 and 8.5 pF at the output
print cgs_well_vdd cgs_well_source cgg_well_vdd
print 20 * log10(0.38 * cgs_well_vdd / 8.5e-12)
print 20 * log10(0.38 * cgs_well_source / 8.5e-12)
.endc
.end
