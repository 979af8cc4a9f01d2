Mirror ratio at the mixer tail

* Place the mirror with its source and ring on the supply
Xmirror in out vdd vdd mirror_pfet_01v8_r1x16_w3_l4_d2_rn
.include $ROOT/benches/mirror_ratio.inc
.end
