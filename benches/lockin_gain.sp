Lock-in conversion gain
.include $ROOT/benches/lockin_stimulus.inc
.param periods=16 average=8
.include $ROOT/benches/lockin_reading.inc
.end
