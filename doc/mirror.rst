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

Ring continuity check
---------------------

RC extraction, DRC and LVS cannot see a guard ring with a side deleted, because the rest of the
ring still ties the bulk. ``make check-rings`` therefore reads the GDS of every cell signed off in
``signoff/prims.toml`` with the klayout module and checks the ring's tap and its metal1. For each
layer it takes the bounding box of the layer's shapes, finds the ring width from the first run of
material met inward from the middle of each side, and requires the frame of that width to be
fully covered, to form one polygon with exactly one hole, and to enclose every gate. The frame is
needed because the dummies' metal1 ties touch the ring from inside and add holes of their own. A
gap is reported with the cell, the layer and its corners in um, for example::

    check-rings: mirror_pfet_01v8_r1x16_w3_l4_d2_rn: tap ring open at (103.860, 0.590)-(104.270, 5.580) um

The check fails on an open ring, on a cell with no ring or no devices, on devices outside the
ring, and on a missing, unreadable or truncated GDS. It assumes that the ring is the outermost
shape of its layer, and it reports a notch that narrows the ring below its width as a gap.

The fault ``tests/faults/ring_segment_deleted.patch`` deletes the right side of every ring on
tap, li1 and metal1 together with the contacts along it. In ``signoff run
signoff/prims.toml``, signoff's faults check plants it in a copy, rebuilds the layouts with
``make build`` and runs ``make check-rings``, which reports each of the three cells as open. With
the same patch applied to a copy of the project, ``signoff run signoff/prims.toml --only
drc,lvs,pex`` passed DRC, LVS and extraction of all three cells. On the three clean cells the
check takes about 0.4 s, most of it for loading the klayout module.
