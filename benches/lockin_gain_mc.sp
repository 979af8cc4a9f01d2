Lock-in conversion gain, on the merged extraction for the Monte Carlo samples
.include $ROOT/benches/lockin_stimulus.inc

* Place the cell that carries the block's merged extraction
Xdut inp inn lop lon outp outn vdd 0 lockin_mc
.param periods=10 average=1
.include $ROOT/benches/lockin_reading.inc
.end
