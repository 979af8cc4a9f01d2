Lock-in output offset with mismatch off, on signoff's RC extraction of the block
.include $ROOT/benches/lockin_stimulus.inc

* The block's own asymmetry (routing, plate parasitics, LO coupling) is in the wiring resistance and
* capacitance of the RC netlist, which the merged netlist of the offset bench leaves out in part
Xdut inp inn lop lon outp outn vdd 0 lockin
.param periods=10 average=1
.include $ROOT/benches/lockin_reading.inc
.end
