Capacitor DAC
=============

The block ``capdac`` is the 8-bit unit capacitor array of ``jc caparray --dev cap_mim_m3_1 --bits 8
--unit 4x4 --centroid``, built with ``--name capdac``. It holds 256 MiM units of 4 x 4 um: binary
groups of 128 down to 1 unit on the bottom-plate pins B7 to B0, and one termination unit on BT.
Every unit's top plate is on TOP. A full ring of dummy units surrounds the array, with both plates
on VSS.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Use
   * - B0 to B7
     - met3
     - bottom plates of bit k, 2^k units each
   * - BT
     - met3
     - bottom plate of the termination unit
   * - TOP
     - met4
     - top plates of all 256 units
   * - VSS
     - met3
     - dummy ring and shields

Array plan
----------

The array is 16 units by 16, and each column holds one bit except the two in the middle. B7 takes
eight whole columns, B6 four and B5 two, placed symmetrically about the middle so that each group
has its centroid at the array's centre. B6 rather than B7 takes the outer columns, for a reason
given under LVS below. The two middle columns share B4 (eight units each) and the smaller bits
(half of each group in each column), in point-symmetric order, so those groups centre too. Only
B0 and the termination unit, single units, cannot. The picture below shows the assignment with
the top row first, D for a dummy and T for the termination unit. It was printed by
``.venv/bin/python -c "from jacketcells.primitives.caparray import assignment, picture;
print(picture(assignment(8)))"``, and a test holds it equal to the generator's output.

::

     D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D
     D  6  7  7  5  7  6  7  0  4  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  1  4  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  2  4  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  2  4  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  3  4  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  3  4  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  3  4  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  3  4  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  4  3  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  4  3  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  4  3  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  4  3  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  4  2  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  4  2  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  4  1  7  6  7  5  7  7  6  D
     D  6  7  7  5  7  6  7  4  T  7  6  7  5  7  7  6  D
     D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D  D

The same rule serves every size from 2 to 10 bits. The array has 2^(bits/2) rows, rounded down,
and the bit that fills exactly one column is split over the two middle columns with every smaller
bit.

Tile
----

The array is built from abutting tiles, one a unit, 7.06 um wide and 8.0 um high. Each tile holds
its MiM unit from Magic's generator and a band above the unit with a metal3 shield 1.2 um high and
the metal4 top-plate track (0.6 um) over the shield's middle. A metal4 stub joins the unit's top
plate to the track. The bit lanes run in metal2 under the bottom plates, one lane for each bit of
the column, and each lane runs from its bit's lowest unit in the column up to its bus above the
array. A unit drops onto its own lane with a via2 in the plate's margin right of the capm, because
a via2 must stay 0.1 um clear of capm (capm.8). Units are stacked in their column so that a tile's
own lane is always the rightmost lane it carries, and the metal2 jog to the via crosses no other
lane.

The kit keeps any other metal3 1.2 um from a MiM bottom plate (capm.2b in the KLayout deck, and
1.34 um from capm in Magic's capm.11), which sets the gaps between plates and between a plate and
the shield. Metal3 therefore covers every lane except in those gaps, so a bit lane sees the top
plate only through the 1.2 um openings. In the whole columns a tile carries only its own bit's
lane. In the two middle columns the lanes of the bits below pass through the tiles above them,
under the same metal3 cover.

Each row's track runs through the row's tiles and through the left dummy to a metal4 spine at the
array's left edge, which carries the TOP pin. The dummy columns fill the gaps between their
plates and shields with metal3, so the dummy ring is one VSS net that also holds every row's
shield. Each dummy's top plate is joined to its bottom plate in metal4.

LVS and the missing unit
------------------------

netgen merges parallel capacitors, and one unit of the 128-unit MSB is a 0.78% change, inside
signoff's 1% size tolerance. A tile carries its own piece of its row's track and of every lane
through it, so a missing tile opens them. Lanes reach their buses only at the top and tracks reach
the spine only at the left, so every tile cuts its column's lane from the units below it, and
every tile except those of the right-hand column cuts its row's track from the units to its right.
Only the bottom unit of the right-hand column would split neither net, and that column belongs to
B6, where one unit is 1.6% and fails LVS on its size. With that unit left out of a scratch copy,
LVS failed on the merged B6 device's area, 1008 against 1024 um2.

The fault ``tests/faults/msb_unit_missing.patch`` leaves out the B7 unit in the second column,
ninth row. In ``signoff run signoff/capdac.toml`` LVS failed with 13 nets in the layout against 11
in the schematic, and the DNL row failed with 1.16 LSB at ss and -40 C (6 of 6 points outside).

Weights and DNL
---------------

The ``dnl`` bench (``benches/dnl.py``, run by signoff once for each corner and sample) simulates
the extracted netlist in ngspice at 1 MHz. It drives each bottom plate alone with every other node
at AC ground and reads the share of the top plate's voltage. A test current into the top plate
gives its total capacitance, and the shares times that total are the weights. Signoff ties the
extracted substrate node to ground, which takes the top plate's remaining 0.6%. The bench writes
the weights to a file and runs the behavioural SAR loop of ``jacketcells.measure.sar`` over them,
which finds the transfer curve exactly from the DAC levels. DNL and INL are in LSB of the end-point
average step, so a gain error alone gives zero.

The figures below are from ``signoff run signoff/capdac.toml``. The MiM model has no temperature
term, so -40 and 85 C give the same figures at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit weight
     - Worst DNL
     - Worst INL
     - DNL, mean and 3 sigma of 40 seeds
   * - tt
     - 36.56 fF
     - -0.099 LSB, code 63
     - -0.061 LSB, code 64
     - -0.134 LSB
   * - ss (cap high)
     - 42.30 fF
     - -0.086 LSB, code 63
     - -0.053 LSB
     - -0.120 LSB
   * - ff (cap low)
     - 31.38 fF
     - -0.115 LSB, code 63
     - -0.071 LSB
     - -0.151 LSB

The specification's limit is 0.5 LSB for DNL, and INL and the mismatch DNL are printed as stretch
rows. Each weight's excess over 2^k units (the average unit is the whole array's capacitance over
256) is the same at every corner within 0.01 fF, because it comes from the wiring and not from the
MiM.

.. list-table::
   :header-rows: 1

   * - Bit
     - B0
     - B1
     - B2
     - B3
     - B4
     - B5
     - B6
     - B7
     - BT
   * - Excess, fF
     - 0.01
     - 0.29
     - 0.30
     - 0.31
     - 0.26
     - 0.18
     - -2.27
     - 0.72
     - 0.21

B6 is 2.27 fF low, and that sets the worst DNL at code 63. Extraction couples each bottom plate to
the top plate of the next unit to its right, so the 16 units of the right-hand column, whose right
neighbour is a dummy with its top plate on VSS, lack that term. B6 holds that column. On the
extracted netlist, B6 has 2.08 fF of coupling to TOP a unit against 2.12 fF for B5 and B7. In the
plain array (``--bits 8`` without ``--centroid``), whose right-hand column holds B3 to B0 and the
termination unit and whose left-hand column holds B7, those small groups have 1.96 to 1.98 fF a
unit and B7 has 2.12 fF, which places the missing term on the right. This error is not a constant
on every bit, which is the case of design review finding DR7, and it gives -0.1 LSB, a fifth of
the limit.

Hand calculation
----------------

The kit's model gives a 4 x 4 um unit 2 fF/um2 x (4 + 0.15 um)^2 = 34.45 fF at tt. Magic's
extraction adds a coupling between the unit's own plates: the fringe of the top plate's metal4
(perimeter 14.44 um at 70.52 aF/um) and of the bottom plate's inner edge (16 um at 42.64 aF/um),
1.70 fF. The stub over the plate's margin adds about 0.04 fF, so a unit should weigh 36.2 fF. The
bench measured 36.56 fF, 1.0% above, and the row ``unit_weight`` holds it within 5% of 36.2 fF at
tt. A single generator unit extracted alone with the same Magic style gave 1.74 fF between its
plates, against 1.70 fF by hand.

The DNL of the SAR loop is compared with a second simulation in the same bench. The array is
driven again with every bit of codes 0, 63, 64, 127, 128, 191, 192 and 255 at once, and the top
plate's levels are read directly. At tt these levels agree with the weights within 0.0003 LSB, and
the direct DNL at codes 63, 127 and 191 (-0.0988, 0.0453 and -0.0990 LSB) agrees with the loop's
within 0.0003 LSB. The bench fails when the levels differ by more than 0.01 LSB, or the DNL does
on an array whose levels all rise.

The mismatch row is compared with the kit's MiM coefficient. The model draws each unit with
4.7e-3 / sqrt(4.15 x 4.15) = 0.113% sigma, or 0.039 fF. At code 63, B6 (64 units) is compared with
the 63 units below it, so the step has sqrt(127) x 0.039 = 0.44 fF sigma, 0.012 LSB. The 40 seeds at
tt gave 0.0117 LSB.

Cost
----

``signoff run signoff/capdac.toml`` took 50 s on eight cores, of which extraction took 4 s, DRC
12 s, the benches 36 s (246 runs) and the two faults 13 s. The crossings of slow and fast
transistors with temperature and supply do not apply to this block, which holds no transistor,
and the MiM model has no temperature or voltage term.
