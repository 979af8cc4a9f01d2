Lock-in output offset
.include $ROOT/benches/lockin_stimulus.inc
.param periods=10 average=1
.include $ROOT/benches/lockin_reading.inc
.end
