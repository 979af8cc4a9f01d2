Division mirror transient at tt and -40 C
* The cost study replaces $KIT with the kit folder under PDK_ROOT
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $KIT/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $KIT/libs.tech/combined/continuous/parameters_res_nom.spice
.include $KIT/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $KIT/libs.tech/combined/continuous/models_global.spice
.include $KIT/libs.tech/combined/continuous/models_fet.spice
.include $KIT/libs.tech/combined/continuous/models_bjt.spice
.include $KIT/libs.tech/combined/continuous/models_diodes.spice
.include $KIT/libs.tech/combined/continuous/models_resistors.spice
.include $KIT/libs.tech/combined/continuous/models_capacitors.spice
.include $KIT/libs.tech/combined/corners/tt.spice
.include $KIT/libs.tech/combined/corners/tt/specialized_cells.spice
.include $KIT/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $KIT/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.options klu
.temp -40

* Take the mirror from the run folder, as the schematic or as extracted
.include cells.spice

* Place the mirror with its source and ring at ground
Xmirror in out 0 0 mirror_nfet_01v8_r49x1_s7_w4_l16_d2_rp

* Drive the reference with 0.17 uA and a 2 MHz square step of 0.02 uA
Iin 0 in pulse(0.17u 0.19u 0 1n 1n 249n 500n)

* Hold the output where the follower holds it
Vout out 0 0.65

* Run 40000 steps of 10 ns and average the output current, which flows out of Vout
.tran 10n 400u 0 10n
.measure tran iout_avg avg i(vout)

.end
