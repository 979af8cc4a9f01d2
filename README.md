# jacketcells

jacketcells generates matched analog layout on SKY130 (sky130A) and builds the 2 MHz lock-in
demodulator of a modulated-light camera pixel from it. Every cell comes from code as three views:
a SPICE netlist, a Magic Tcl script that places each device through Magic's sky130 device
generators and draws the wiring, and the pin geometry. You run it as the command `jc` or from
Python.

    jc pair --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2 --ring p

```python
import jacketcells

cell = jacketcells.pair(dev="nfet_01v8", w=4, l=0.5, fingers=8, pattern="ABBA", dummies=2, ring="p")
cell.write("cells")          # NAME.spice, NAME.tcl, NAME.pins.json
cell.layout("build/layout")  # runs Magic, leaves NAME.mag and NAME.gds
```

The lock-in block, the mirror, the capacitor array and the commands `jc size`, `jc build` and
`jc datasheet` are not built yet. `signoff/pending` lists everything that is still open.

## Setting up

You need Python 3.11 or newer, GNU make, the venv module (Debian's `python3-venv`) and `patch`,
and these tools on the PATH: Magic, Netgen, ngspice, KLayout and `signoff`, with the sky130A kit
under `$PDK_ROOT`. `signoff` is the project's sign-off command. Its verdict is its last line, and
only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

These two commands set up a fresh machine. The first builds the example cells and signs them off,
and the second runs the tests.

    make signoff
    make test

Both create a virtual environment in `.venv` and install the package into it. `make test` runs
pytest, rebuilds every layout and netlist from source, runs `signoff run signoff/prims.toml`,
prints its wall time and the pending list, and fails when the verdict is `SIGNOFF FAIL` or
`SIGNOFF ERROR`. CI runs the same command through `.ci/run`.

## The matched pair

`jc pair` places two devices A and B as one-finger units in one row, in the order that the
pattern repeats (ABBA or ABAB, or any balanced string of A and B). `--w` is the width of one
finger and `--fingers` the number of fingers of each device. With `--rows 2` the fingers are
split over two rows, and the second row holds the pattern with A and B swapped, which is a
two-row common centroid. The end dummies are tied to the ring and sit inside it. B's units are
A's flipped top to bottom, and the drain, source and gate rails are mirror images about the
source rail, so extraction sees the same wiring on both sides.

| Port | Direction | Layer | Use |
|---|---|---|---|
| D1 | output | met2 | drain of A |
| D2 | output | met2 | drain of B |
| G1 | input | met2 | gate of A |
| G2 | input | met2 | gate of B |
| S | inout | met2 | common source |
| B | inout | met1 | bulk, the guard ring |

The ring is `p` (p+ taps in the substrate) for an nfet pair and `n` (n+ taps in an n-well that
also holds the devices) for a pfet pair. Its contacts sit at a pitch computed from the kit's
contact rules (0.36 um, set by mcon), and `--pitch` can only raise it. A finger must be at least
1.32 um wide to hold the three rails. Bad input is refused with one line that names the argument,
and nothing is written.

Supported devices are nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt.
