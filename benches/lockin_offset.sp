Lock-in output offset
.include $ROOT/benches/lockin_stimulus.inc
.param periods=16 average=8
.include $ROOT/benches/lockin_reading.inc
.end
