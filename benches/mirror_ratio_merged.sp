Mirror ratio at the mixer tail, on the merged extraction

* Place the wrapper cell, whose netlist is the merged extraction of the mirror
Xmirror in out vdd vdd mirror_pfet_01v8_r1x16_w3_l4_d2_rn_mc
.include $ROOT/benches/mirror_ratio.inc
.end
