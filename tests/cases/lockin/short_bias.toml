# Lock-in demodulator with a short bias resistor: the design whose start took the false root, with
# follower units of 16.8 um and the [bias] poly and diffusion lengths 10% shorter than committed
# Lengths in um, currents in uA, capacitances in pF.

# Every PMOS bias unit has the W/L and gate area of one filter input device (twelve 5/5 fingers),
# so that the reference runs at the filter pair's current density. It is drawn as two wide fingers,
# because the bias units are neither a matched pair nor a ratioed mirror, and every finger is a
# device after extraction.
[unit]
dev = "pfet_01v8_lvt"
w = 30
l = 5
fingers = 2

[bias]
current = 0.17
k = 4
poly = { w = 1.41, l = 76.5, segments = 5 }
diffusion = { w = 0.5, l = 936, segments = 40 }
mirror = { dev = "nfet_01v8", w = 4, l = 8, ratio = "1:1" }
startup_pullup = { dev = "pfet_01v8", w = 1, l = 8, stack = 3 }
startup_sense = { dev = "nfet_01v8", w = 10, l = 0.5 }
startup_kick = { dev = "nfet_01v8", w = 0.42, l = 2 }

[mixer]
tail_current = 8.0
input_pair = { dev = "pfet_01v8_lvt", w = 5, l = 2, fingers = 8, rows = 2 }
# One width a quad device: QA to OUTA, QA to OUTB, QB to OUTA, QB to OUTB
quad = { dev = "pfet_01v8_lvt", w = [5, 5, 5, 5], l = 0.5, fingers = 2 }
load = { dev = "nfet_01v8_lvt", w = 1.32, l = 20, fingers = 2 }
tail_mirror = { dev = "pfet_01v8", w = 3, l = 4, ratio = "1:16" }
tail_reference = { dev = "nfet_01v8", w = 4, l = 8, ratio = "1:3" }
bleed = { dev = "nfet_01v8", w = 8, l = 16, ratio = "1:18" }
cap = { w = 15.66, l = 15.66, units = 6 }

[filter]
input_pair = { dev = "pfet_01v8_lvt", w = 5, l = 5, fingers = 12, rows = 2 }
poly = { w = 1.41, l = 55, segments = 12 }
diffusion = { w = 0.5, l = 665, segments = 28 }
division = { dev = "nfet_01v8", w = 4, l = 16, ratio = "49:1", series = 7 }
top_mirror = { dev = "pfet_01v8", w = 16, l = 16, ratio = "1:1" }
cap = { w = 16.8, l = 16.8, units = 16 }
