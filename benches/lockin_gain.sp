Lock-in conversion gain
.include $ROOT/benches/lockin_stimulus.inc
.param periods=10 average=1
.include $ROOT/benches/lockin_reading.inc
.end
