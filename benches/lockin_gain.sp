Lock-in conversion gain
.include $ROOT/benches/lockin_stimulus.inc
Xdut inp inn lop lon outp outn vdd 0 lockin
.param periods=10 average=1
.include $ROOT/benches/lockin_reading.inc
.end
