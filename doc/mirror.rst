Ratioed mirror
==============

The mirror places one diode-connected reference unit and N output units of the same width and
length in one row, between shorted end dummies, inside one guard ring. Each unit is a one-finger
device from Magic's sky130 generator, exactly as in the pair, so every unit has its own diffusion
and the same neighbours. The order is mirror-symmetric about the middle of the row. For 1:16 the
reference sits in the middle with eight output units on either side, so the reference and the
outputs share one centroid. For M:N the M reference units are spread evenly over each half. When
M and N are both odd there is no one-row order with a common centroid, and each unit is then
drawn as two fingers of half the unit width.

Three metal2 rails run over the diffusion: IN above the middle, S in the middle and OUT below.
The gate rail runs above the row on every unit's gate contact and is joined to IN by metal2 past
both row ends, which makes the reference a diode. The source and drain strips alternate from unit
to unit, as in the pair, so neighbouring units face drain to drain or source to source. The
dummies' gates, sources and drains are shorted and run to the ring, which ties the bulk.

The unit defaults to 3/4 um for the pfet_01v8 example. At the lock-in bias of 0.5 uA a unit
that size runs at a gm/I of about 12 /V, which keeps the output's saturation voltage near 0.15 V.
In strong inversion the ratio error of a mirror falls with L and with current but hardly with W,
so a wider unit only buys area. A row holds at most 64 units, dummies included. The kit has no
rule that bounds a row's length, so this limit is the project's own.

Example mirror
--------------

The mirror signed off in ``signoff/prims.toml`` is the example of the specification,
``jc mirror --dev pfet_01v8 --ratio 1:16 --l 4 --ring n``. It is the mixer's tail source in the
lock-in block and turns a 0.5 uA reference into 8 uA. Its bench, ``benches/mirror_ratio.sp``,
draws the reference current from IN and loads OUT with what the tail drives in the block: the
mixer's lvt input pair (two 40/2 devices) with its gates on an nfet_01v8 2/2 diode at 99 nA. The
output voltage therefore moves with the corner as it will in the block, from 0.40 V below the
supply at ss and -40 C to 0.84 V at ff and 85 C, while the diode drops 1.04 to 1.24 V. The bench
reports the output current against 16 times the reference, and reads the reference's gm/I from
1% steps of the reference current.

The figures below are from ``signoff run signoff/prims.toml`` on the RC-extracted netlist at
tt, ss and ff, at -40 and 85 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Range
   * - Ratio error, mismatch off
     - within 2%
     - -0.94%, ss and -40 C
     - -0.94 to -0.19%
   * - Ratio error, mean and 3 sigma of 40 seeds
     - within 10%
     - -7.53%, ss and -40 C
     - -7.53 to 6.38%
   * - Area (signoff)
     -
     - 644 um2
     -

The mirror is also signed off on its merged extraction, the netlist that the lock-in's Monte
Carlo rows are to run on (the lock-in design document, Netlists for Monte Carlo). A wrapper cell,
``mirror_pfet_01v8_r1x16_w3_l4_d2_rn_mc``, places the mirror once and takes the merged netlist,
in which the 21 drawn devices are three instances, and ``benches/mirror_ratio_merged.sp`` runs
the ratio bench on it. Its row, ``mirror_mismatch_merged``, holds the same 10% bound, and gave
-8.09% at ss and -40 C (-8.09 to 7.11%) where the RC netlist gives -7.53%. The two draws are of
different devices, and over 130 seeds at tt and -40 C their sigmas are 2.398% and 2.304%.

The systematic error comes from channel-length modulation, because the output has less
source-drain voltage than the diode. On the schematic at ss and -40 C the error is -0.90%
(``signoff sim signoff/prims.toml mirror --schematic --corner ss --at temp=-40 --samples 0``), so
the extracted wiring resistance adds -0.04%, the same as about 26 uV of gate voltage at a gm/I of
13.9 /V.

The random error is compared with a hand calculation. The kit gives pfet_01v8 a Vth coefficient
of 5.856 mV um with no size factor on that term, so a 3/4 unit has 1.69 mV sigma, the sixteen
output units 0.42 mV, and the difference 1.74 mV. The bench reads a gm/I of 11.9 /V at tt and
27 C, which gives 2.07% sigma. Over 200 seeds on the schematic at tt and 27 C
(``signoff sim signoff/prims.toml mirror --schematic --corner tt --at temp=27 --samples 200``)
the sigma was 2.1%. At ss and -40 C gm/I rises to 13.9 /V, which gives 2.4% sigma and is the
worst point of the row.

The tail current scales the mixer's input transconductance and so its conversion gain, which has
about ten times the margin that the specification requires. The limits are set to catch a wiring
fault or a unit of the wrong size rather than to budget the gain.

Corner crossings
----------------

Outside CI the bench was run once on the extracted netlist at the crossings of slow and fast
transistors, cold and hot, at a supply 10% low, with ``signoff sim signoff/prims.toml mirror
--corner ss,ff --at vdd=1.62 --at temp=-40,85 --samples 0``. Every point held the systematic row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output below supply
     - Ratio error
   * - ss, -40 C, 1.62 V
     - 0.25 V
     - -1.57%
   * - ss, 85 C, 1.62 V
     - 0.52 V
     - -0.59%
   * - ff, -40 C, 1.62 V
     - 0.41 V
     - -0.89%
   * - ff, 85 C, 1.62 V
     - 0.69 V
     - -0.34%

Note that at ss, -40 C and 1.62 V the output is 0.25 V below the supply, and the error has grown
to -1.57% against the 2% limit. The lock-in block's tail has little more headroom than this at
that crossing, so the block's own benches must hold their rows there. The mirror contains no
passive device, so the crossing of passives against transistors does not apply.

Series-parallel mirror
----------------------

A large division ratio drawn as a plain mirror takes one unit for each step of the ratio, and the
follower's four 50:1 mirrors alone would be 220 of the lock-in's devices. With ``--series k`` the
small side of a k^2:1 or 1:k^2 ratio is k units chained in series with one gate, against k units
in parallel on the other side. In theory a stack of k units with common gate and bulk behaves as
one device k times as long, so the ratio is k^2 with 2k units. Every unit keeps the same W and L,
because a wide diode side sits several mV below its unit devices in weak inversion and moves the
ratio.

Both sides share one centroid in one row. Units go out from the middle in mirrored pairs, each
pair to one side in the order ABBA. When k is odd, no row of the two groups alone has a common
centroid, so a dummy takes the middle of the row and the three places on either side of it are
split (R R O against O O R). The stack is chained from left to right, from the drain rail (OUT
for k^2:1, IN for 1:k^2) down to S, and its inner nodes run on metal2 tracks under the row, packed
onto as few levels as fit. The other units drop onto the plain mirror's rails, so the ports are
the same.

Example division mirror
-----------------------

The series-parallel mirror signed off in ``signoff/prims.toml`` is the follower's division at its
sizes, ``jc mirror --dev nfet_01v8 --ratio 49:1 --series 7 --w 4 --l 16 --ring p``. It holds 19
devices (seven in parallel, seven in series and five dummies) in 2421 um2. The plain 50:1 mirror
of the same units holds 55 devices in 6302 um2 (from scratch runs of ``signoff run --only lvs``).
Its bench, ``benches/division_ratio.sp``, draws 0.17 uA into IN and holds OUT at 0.65 V, as in the
follower, and prints the reference current over the output current.

The kit's models do not give a stack the current of one device seven times as long. The ratio is
41 to 43 instead of 49, and it falls by 4.6% from -40 to 85 C where the plain mirror's moves by
0.6%, so the follower's cutoff must be centred on the simulated ratio and its temperature budget
must carry the drift. The schematic figures are from ``signoff sim`` of the bench with
``--schematic --corner tt,ss,ff --at temp=-40,27,85 --samples 0``, on the series-parallel mirror
and on ``mirror_nfet_01v8_r50x1_w4_l16_d2_rp``. The extracted ones are from ``signoff run
signoff/prims.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - 49:1 series-parallel, -40 C
     - 27 C
     - 85 C
     - plain 50:1, -40 C
     - 27 C
     - 85 C
   * - tt
     - 43.24
     - 42.23
     - 41.33
     - 48.95
     - 48.78
     - 48.67
   * - ss
     - 43.31
     - 42.30
     - 41.40
     - 49.06
     - 48.87
     - 48.75
   * - ff
     - 43.17
     - 42.16
     - 41.27
     - 48.85
     - 48.69
     - 48.59
   * - tt, extracted
     - 43.25
     -
     - 41.26
     -
     -
     -

After extraction the ratio is 41.19 (ff, 85 C) to 43.32 (ss, -40 C), within 0.2% of the
schematic at every point. The project's two rows hold it at 40.5 to 44.2 with mismatch off, and
at 40 to 45 for the mean and 3 sigma of 40 seeds.

The stack could not be compared with one device of 112 um, because the kit's nfet_01v8 models end
at L = 20.2 um and ngspice finds no model for a longer one. It was compared instead in the only
case where the stack's units and the long device fall in one length bin: a reference of two 4/10
units in parallel against an output of two 4/10 units in series, or of one 4/20 device, which
should both give 4. The runs were scratch decks at tt with the devices written out, and the
reference current was set to 77.7 nA, which gives the reference the gate voltage and gm/I of the
division mirror.

.. list-table::
   :header-rows: 1

   * - Output
     - -40 C
     - 27 C
     - 85 C
   * - two 4/10 in series
     - 3.753
     - 3.698
     - 3.652
   * - one 4/20
     - 3.817
     - 3.830
     - 3.841

The stack carries 1.7%, 3.6% and 5.2% more current than the long device, which has the same sign
and the same trend with temperature as the 49:1 mirror's shortfall. At 0.17 uA the same pair gave
0.1% to 2.0%. Stacks of five and seven shorter units against one device of 20 um were also run,
but their units and the long device fall in different length bins, so those runs show the models'
length dependence and not the stacking.

The random ratio error is compared with a hand calculation. Each side has seven 4/16 units. The
Vth coefficient of nfet_01v8 is 3.356 mV um and the kit's size factor at 4/16 is 1.022, so one
unit has 0.429 mV sigma, the seven in parallel 0.162 mV, the stack (which averages its units) as
much, and the two sides differ by 0.229 mV. The bench's gm/I of 28.0 /V at -40 C and 19.7 /V at
85 C turn that into 0.64% and 0.45% of the ratio. Forty seeds on the schematic gave 0.77% and
0.53% at every corner (``signoff sim ... --schematic --corner tt,ss,ff --at temp=-40,85 --samples
40``), 1.2 times the hand figure, and 200 seeds at tt and -40 C gave 0.69%, 1.07 times. The units
of the stack do not weigh equally. In a scratch deck that moved each unit's gate by 1 mV in turn,
the output current's relative change was 4.74 /V for the unit at the drain end against 3.41 /V at
the source end. These sum to the output's own gm/I of 27.1 /V and give a hand figure of 0.62%. After extraction, the 40 seeds of ``signoff run
signoff/prims.toml`` gave 0.75% at tt and -40 C and 0.51% at tt and 85 C. The plain 50:1 mirror
gave 1.35% at tt and -40 C (hand 1.34%), so the series-parallel mirror's sigma is 1.74 times
smaller, because its small side has seven times the area of one unit.

One run of the bench on the RC-extracted netlist takes 0.81 s of one core (median of five runs of
signoff's deck at tt, -40 C, sample 1), so the two rows' 246 runs take about 200 core-seconds.

Outside CI the bench was run on the extracted netlist at the crossings of slow and fast
transistors with a supply 10% low, ``signoff sim signoff/prims.toml division --corner ss,ff --at
vdd=1.62 --at temp=-40,85 --samples 0``. The ratio was 41.19 to 43.32, as at 1.8 V, because the
output is held and the supply only feeds the reference current. The division mirror contains no
passive device. Its output moves with the follower's input, so the ratio was also read at tt with
the output at 0.4 and 0.9 V (``--at vout=0.4,0.65,0.9 --at temp=-40,85``). It moved by 0.5% either
side of its value at 0.65 V, to 43.48 and 43.03 at -40 C and to 41.43 and 41.10 at 85 C.

Ring continuity check
---------------------

RC extraction, DRC and LVS cannot see a guard ring with a side deleted, because the rest of the
ring still ties the bulk. ``make check-rings`` therefore reads the GDS of every cell signed off in
``signoff/prims.toml`` and of every drawn lock-in block with the klayout module. In each file it
checks every cell that draws tap itself, which is every primitive and every device group or
resistor that a block draws in a ring of its own. For the ring's tap and its metal1 it takes the
bounding box of the cell's own shapes on that layer, finds the ring width from the first run of
material met inward from the middle of each side, and requires the frame of that width to be
fully covered and to form one polygon with exactly one hole. The frame is needed because the
dummies' metal1 ties and the tap columns between a group's devices touch the ring from inside and
add holes of their own (review finding R5.4). The ring must also hold every gate and resistor body
of its cell, and at least one. A resistor body is poly under the poly resistor marker or
n-diffusion under the diffusion resistor marker. Last, every gate and resistor body of the whole
file must lie in the hole of a ring that is closed on both layers, so a group drawn without its
ring fails as well as a ring with a gap. A gap is reported with the ring's cell, the layer and its
corners in the cell's own um, for example::

    check-rings: mirror_pfet_01v8_r1x16_w3_l4_d2_rn: tap ring open at (103.860, 0.590)-(104.270, 5.580) um

A device in no closed ring is reported with the smallest cell that holds it and its place in the
file's top cell. The check fails on an open ring, on a ring around no device, on devices outside
their ring or in no closed ring, on a file with no ring or no devices, and on a missing,
unreadable or truncated GDS. It assumes that the ring is the outermost shape of its layer in its
cell, and it reports a notch that narrows the ring below its width as a gap. The blocks are listed
in the Makefile (``BLOCKS``), and a built ``build/layout/lockin*.gds`` that the list leaves out
fails the target.

The fault ``tests/faults/ring_segment_deleted.patch`` deletes the right side of every ring on
tap, li1 and metal1 together with the contacts along it. In ``signoff run
signoff/prims.toml``, signoff's faults check plants it in a copy, rebuilds the layouts with
``make build`` and runs ``make check-rings``, which reports each of the four primitive cells as
open, and in ``lockin_bias`` each of its six ring cells (its five device and resistor groups and
the mirror primitive that it places) with the devices inside them. With
the same patch applied to a copy of the project, ``signoff run signoff/prims.toml --only
drc,lvs,pex`` passed DRC, LVS and extraction of all three cells. On the three clean cells the
check took about 0.4 s, most of it for loading the klayout module. ``make check-rings`` on the
four primitives and the bias cell took 0.25 s.
