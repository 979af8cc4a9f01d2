# jacketcells

jacketcells generates matched analog layout on SKY130 (sky130A) and builds the 2 MHz lock-in
demodulator of a modulated-light camera pixel from it. Every cell comes from code as three views:
a SPICE netlist, a Magic Tcl script that places each device through Magic's sky130 device
generators and draws the wiring, and the pin geometry. You run it as the command `jc` or from
Python.

    jc pair --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2 --ring p
    jc mirror --dev pfet_01v8 --ratio 1:16 --l 4 --ring n
    jc caparray --dev cap_mim_m3_1 --bits 8 --unit 4x4 --centroid

```python
import jacketcells

cell = jacketcells.pair(dev="nfet_01v8", w=4, l=0.5, fingers=8, pattern="ABBA", dummies=2, ring="p")
cell.write("cells")          # NAME.spice, NAME.tcl, NAME.pins.json
cell.layout("build/layout")  # runs Magic, leaves NAME.mag and NAME.gds
mirror = jacketcells.mirror(dev="pfet_01v8", ratio="1:16", l=4, ring="n")
array = jacketcells.caparray(dev="cap_mim_m3_1", bits=8, unit="4x4", centroid=True)
```

The lock-in block is drawn whole (`lockin`, with its bias, follower and mixer cells) and signed off
after extraction. The commands `jc size`, `jc build` and `jc datasheet` are not built yet. Its three stretch rows (output noise, I/Q phase error and total
area) are not measured yet, and the next release (the SAR comparator and logic around the DAC, the
pnp_05v5-based bias and the 2x2 pixel tile) is not started. `signoff/pending` lists everything
that is still open.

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
pytest, rebuilds every layout and netlist from source, runs `signoff run signoff/prims.toml`
(which also plants the deleted ring segment fault and runs `make check-rings` on it) and
`signoff run signoff/capdac.toml` and `signoff run signoff/lockin.toml`, prints the number of
cores that it may use (`nproc`) and the wall time of each run, runs `make check-rings` on the
clean layouts and prints the pending list. It fails when the verdict is `SIGNOFF FAIL` or
`SIGNOFF ERROR`, or when a ring is open. CI runs the same command through `.ci/run`, and must end
within 60 minutes on two cores.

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
contact rules (0.36 um, set by mcon), and `--pitch` can only raise it, up to the length that still
leaves one contact between the ring's corners on its shortest side. A finger of either device
must be at least 1.32 um wide to hold the three rails. A finger's width and length may each be at
most 100 um, where the kit's model bins end, and a row holds at most 64 units, dummies included, as
for the mirror. Bad input, a size that is not a finite number among it, is refused with one line
that names the argument, and nothing is written.

`--w` also takes two widths, A's and then B's (`jc pair --w 5 2.5 ...`, or `w=(5, 2.5)` in
Python), and the cell name then carries both (`w5x2p5`). Every unit is centred on the row's middle
line, so the source and drain rails cross both devices, while the gate rail above the row follows
A's gate contacts and the one below follows B's. The dummies take the wider width, and two equal
widths give exactly the cell of one width.

Supported devices are nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt.

## The ratioed mirror

`jc mirror` places one diode-connected reference unit and N output units of the same width and
length in one row. For a ratio M:N (one side a whole multiple of the other) there are M reference
units, so a ratio such as 46:1 divides the input current. The
order is mirror-symmetric about the middle of the row, so the reference and the outputs share one
centroid, and the reference units are spread evenly over the row. When M and N are both odd no
one-row order has a common centroid, so every unit is drawn as two fingers of half its width. The
end dummies are shorted and tied to the ring, which ties the bulk.

| Port | Direction | Layer | Use |
|---|---|---|---|
| IN | input | met2 | reference current in, the diode's drain and every gate |
| OUT | output | met2 | drain of the output units |
| S | inout | met2 | common source |
| B | inout | met1 | bulk, the guard ring |

`--w` is the width of one unit and defaults to 3 um. `--w` and `--l` may each be at most 100 um,
where the kit's model bins end. `--dummies` (default 2) sets the dummies at
each row end. A row holds at most 64 units, dummies included. The kit sets no limit on a row's
length, so this cap is the project's own, and a larger ratio is refused. A ratio with a side of
zero, one that is not two whole numbers, and one whose sides do not divide are refused too.

### The series-parallel mirror

A large division ratio takes fewer units as a series-parallel mirror. With `--series k` the
ratio must be k^2:1 or 1:k^2, and the small side is k units chained in series with one gate,
against k units in parallel on the other side. Every unit keeps the same W and L.

    jc mirror --dev nfet_01v8 --ratio 49:1 --series 7 --w 4 --l 16 --ring p

The two sides share one centroid in one row. When k is odd no such row exists, so a dummy unit
takes the middle of the row. The stack's inner nodes (N1 to N(k-1) in the netlist) run on metal2
tracks under the row, so the ports are the plain mirror's.

| Port | Direction | Layer | Use |
|---|---|---|---|
| IN | input | met2 | reference current in, the diode side's drain and every gate |
| OUT | output | met2 | drain of the output side (the top of the stack for k^2:1) |
| S | inout | met2 | common source (the bottom of the stack) |
| B | inout | met1 | bulk, the guard ring |

A k of 1 or less, a ratio other than k^2:1 or 1:k^2, and a row of more than 64 units with its
dummies are refused with one line. Note that in the kit's models a stack does not behave quite
like one device of k times the length, so a 49:1 mirror divides by less than 49. `doc/mirror.rst`
gives the simulated ratio.

A random draw of series-parallel mirrors and pairs of two widths, with a fixed seed, is built and
run through `signoff run --only drc,lvs` by a study outside CI. It prints a score and gates
nothing (`doc/pair.rst` gives its results):

    .venv/bin/python -m jacketcells.studies.draw

## Guard ring check

`make check-rings` reads the GDS of every cell signed off in `signoff/prims.toml` and of every
drawn lock-in block (`BLOCKS` in the Makefile, today `lockin_bias`, `lockin_filter`, `lockin_mixer`
and `lockin`, and the wrapper `lockin_mc` in `BLOCK_WRAPPERS`) with the klayout module. In each
file it checks every cell that draws a ring: the ring's tap and its metal1 must each form one
closed loop around all of that cell's gates and resistor bodies, and around at least one. Every
gate and resistor body of the file must then lie inside a closed ring. It prints each ring cell,
the layer and the place of every gap, and each cell that holds devices outside every closed ring.
It fails on an open ring, a ring around nothing, a device in no closed ring, a file with no ring,
a missing or unreadable GDS, and a built `build/layout/lockin*.gds` that the two lists leave out. DRC,
LVS and RC extraction all pass on a ring with a side deleted, because the rest of the ring still
connects the bulk, so only this check catches it. You can run it on any GDS file:

    .venv/bin/python -m jacketcells.checks.rings build/layout/NAME.gds

## The capacitor array

`jc caparray` builds 2^bits MiM units of the given size (`--unit WxL` in um) in binary groups of
2^(bits-1) down to 1 unit, plus one termination unit, inside a full ring of dummy units whose
plates are on VSS. With `--centroid` the groups are placed so that each one of two or more units
has its centroid at the array's centre. Without it they fill the columns from the MSB down. Every
unit sits in its own tile with a metal3 shield and a metal4 top-plate track above it and its bit
lane in metal2 below, so every unit sees the same wiring.

| Port | Direction | Layer | Use |
|---|---|---|---|
| B0 .. B(bits-1) | inout | met3 | bottom plates of bit k, 2^k units |
| BT | inout | met3 | bottom plate of the termination unit |
| TOP | inout | met4 | all top plates |
| VSS | inout | met3 | dummy ring and shields |

`--bits` runs from 2 to 10, and a unit must be 2 to 30 um a side, the range of Magic's MiM
generator. The 8-bit array is signed off once, as the block `capdac` in `signoff/capdac.toml`,
whose `dnl` bench runs a behavioural SAR loop (`jacketcells.measure.sar`) over the extracted
weights. `doc/capdac.rst` gives its plan and figures.

## The lock-in demodulator

`designs/lockin.toml` holds every size, unit count and current of the block. The generator writes
its netlists, one cell a file, with the primitives it places, and the Magic script and pin view of
the bias (`lockin_bias`), the follower (`lockin_filter`), the mixer (`lockin_mixer`) and the whole
block (`lockin`). With `--layout` it also runs Magic on them:

    .venv/bin/python -m jacketcells.blocks.lockin designs/lockin.toml --out cells --layout build/layout

A drawn sub-block is placed from a floorplan of rows and routed on a track grid by
`jacketcells.layout`: one metal3 trunk a net in the channel between the rows, and metal2 branches
to the pins that its cells' pin views give. A net that no track reaches is refused with a message
that names it. A supply may have a trunk in several channels, joined by risers at both sides of
the block, a net may be laid between tracks of a shield net (the mixer's LOP and LON, and its
outputs, between tracks of VSS), and mirror-image nets take one track. A sub-block runs the
trunks of the ports that the level above joins to its left or right edge, and the whole block
reaches each by a metal3 stub from that edge. The other ports (the mixer's inputs and LO, the
followers' outputs) are labelled in the top cell on the sub-block's own trunk. The whole block
reads its sub-blocks from the GDS that their own Magic runs wrote. `python -m
jacketcells.picture GDS PNG` draws a layout from its GDS with the klayout module, as for
`doc/lockin.png` and the three sub-blocks' pictures beside it.

`python -m jacketcells.measure.netcap NETLIST NET [NET ...]` sums the capacitance on each listed
net of an extracted netlist, the pieces that RC extraction splits it into included, and prints the
coupling between each two listed nets and the total of all capacitors. It fails on a net that is
not in the netlist and on a line it cannot read:

    .venv/bin/python -m jacketcells.measure.netcap build/signoff/lockin/netlists/lockin_filter.spice DA DB

`.venv/bin/python -m jacketcells.blocks.sizing designs/lockin.toml` prints the hand sizing and
the offset budget, both computed from the kit's own model files (add `--gain 5.06` to refer the
budget through the simulated gain). `signoff/lockin.toml` judges the gain, cutoff, tone, supply,
start-up and systematic offset rows on signoff's RC extraction of `lockin`, the offset and gain
spread rows on the merged extraction carried by `lockin_mc`, the bias by its own unit-current
and start-up rows and the follower by its own offset and cutoff rows
(`benches/lockin_follower.sp`), each after extraction, and `doc/lockin.rst` describes the
circuit and its figures. Two studies run outside CI, each through `signoff sim`:

    .venv/bin/python -m jacketcells.studies.terms --corner tt --temp -40 --out build/terms
    .venv/bin/python -m jacketcells.studies.settled build/dr5/spec/offset/ss_temp_-40.0_sample_35

The first measures the offset with one group of devices mismatched at a time (about 20 minutes on
eight cores). The second takes one sample folder of an offset run, such as one made by
`signoff sim signoff/lockin.toml offset --schematic --corner ss --at temp=-40 --samples 40
--out build/dr5`, and compares its fast reading with a 1 ms transient (about 10 minutes).

| Pin | Direction | Use |
|---|---|---|
| INP, INN | in | front-end diode voltages |
| LOP, LON | in | complementary square LO, 0 to VDD, 2 MHz |
| OUTP, OUTN | out | filtered differential output. The figures are for unloaded outputs. A load capacitance adds to the follower's own capacitor (16 MiM units) and lowers the cutoff in inverse proportion to the total, and 1 pF on each output takes it below 700 Hz at ss and 85 C. |
| VDD, VSS | supply | 1.62 to 1.8 V and ground. Above 1.8 V at -40 C the start-up node X leaves ground and the kick device begins to pull on PG, and at 1.98 V with fast transistors the cutoff rises above its window. |

The runs behind the last two rows are in the lock-in design document, section Supply range and
output load.

### Netlists for Monte Carlo

signoff's RC extraction gives one device a drawn finger and the whole wiring network, which is
too slow for the lock-in's Monte Carlo rows. `jacketcells.layout.merged` writes a second netlist
of the same layout: Magic reads the GDS with the kit's device cells flat, flattens the cell, and
extracts it with coupling capacitance and no resistance, and `ext2spice merge conservative` joins
the fingers of one model, W and L whose four terminals share nets into one instance with `M`. The
module then sets the kit's `mult` equal to `M`, because the kit scales each mismatch draw by
1/sqrt(w l mult) and a group without it would draw one finger's mismatch. It refuses to write a
netlist in which any instance's `mult` differs from its `M`, or in which `M` is not a whole number.
`make build` writes one for each cell in the Makefile's `MERGED` into `build/merged`:

    .venv/bin/python -m jacketcells.layout.merged extract build/layout/lockin_mixer.gds \
        --schematic build/cells/lockin_mixer.spice --out build/merged/lockin_mixer.spice

signoff takes such a netlist through a cell's `extracted` key. A cell keeps a single netlist, so
the merged one goes to a wrapper cell, `NAME_mc`, that places one instance of the cell with a copy
of its labels and takes the cell's own schematic under its name (`merged wrap`). `signoff/prims.toml` runs the 1:16 mirror's Monte Carlo row on
both, and `signoff/lockin.toml` runs the lock-in's offset and gain spread rows on `lockin_mc`. A study outside CI compares the two netlists of one cell at tt, with mismatch off and over
130 samples at -40 C, and prints the cost of a run on each (`doc/lockin.rst`, Netlists for Monte
Carlo, gives its results):

    .venv/bin/python -m jacketcells.studies.merged block

Two more commands read a signoff run folder. `jacketcells.studies.spread` prints the mean and
sigma of a Monte Carlo row at each point, and `jacketcells.studies.benchcost` times one run of
each named bench alone, to be run under `taskset` on one core:

    .venv/bin/python -m jacketcells.studies.spread build/signoff/lockin
    taskset -c 3 .venv/bin/python -m jacketcells.studies.benchcost build/signoff/lockin ac supply \
        startup gain tone systematic offset gain_mc --at startup=ss_temp_-40
