Matched pair
============

The pair places the fingers of devices A and B as separate one-finger devices from Magic's sky130
generator, in one row, at a pitch of the diffusion width plus 0.27 um. Every finger has its own
diffusion, so each one sees the same surroundings, and the end dummies give the outer fingers the
same neighbours as the inner ones. A's units have their gate contact on top and B's are the same
cell flipped, so that B's wiring is A's mirrored about the source rail. Every unit is symmetric
left to right, and the units take their source and drain in turn, so that neighbouring fingers
face drain to drain or source to source and both row ends show a source. Without this, each drain
would face the next unit's source, and the last unit's drain would face the dummy, which gives the
device at the row end 0.5 fF more to the ring and less to the source. With ABBA each device
conducts in both directions equally. With ABAB in one row, A's fingers all conduct one way and
B's the other, so prefer ABBA, or two rows, where that matters.

Three metal2 rails run over the diffusion: D1 above the middle, S in the middle and D2 below.
G1 runs above the row on A's gate contacts and G2 below it on B's. Each rail is 0.3 um wide and
spans the whole row, dummies included, so that every finger sees the same metal above it. Each
dummy's gate, source and drain are shorted by metal1 over its gate end and run to the ring side
facing that end. Counting from each row end, the first dummy has its gate end on top, as A does,
and the next at the bottom, as B does, and so on, and the second row turns this over. The dummies'
metal1 plates, which are on B, then lie as much under D1 and G1 as under D2 and G2. When every
plate was on top, a pair of 1.32 um fingers, whose rails stand taller than its diffusion,
extracted 2.8 fF more from D1 than from D2 to B (design document of the lock-in, Mixer layout).

With ``--rows 2`` the second row repeats the first with A and B swapped (ABBA becomes BAAB), so
that both devices have their centroid at the middle of the array in both directions. Each row
has its own five rails, and metal3 straps join each net's rails at both row ends. The straps for
D1 and D2 (and for G1 and G2) are placed in the opposite order at the two ends, so that each net's
straps are equally far from the row in total.

Two widths
----------

``--w`` takes one width for both devices, or two, for A and then B (``--w 2.5 5``). The cell
keeps the same order, dummies, rails and ring. Every unit's diffusion is centred on its row's
middle line, so the rails, which are placed from the wider width, cross both devices' strips at
the same heights. The gate rail above the row follows A's gate contacts and the one below follows
B's, the dummies take the wider width, and in two rows the rows are spaced as if both devices had
the wider width. Each width must meet the kit's minimum and hold the rails. A cell with two
widths is named with both (``pair_pfet_01v8_lvt_w2p5x5_l0p5_f2_abba_d2_rn``).

A matched pair is never drawn this way in the lock-in. The form exists so that the quad fault
(one switching-quad device at half width) narrows one device of the same pair cell and keeps its
dummies, ring and pins. In a scratch ``signoff run --only drc,lvs``, the faulted quad pair and six
more pairs of two widths (one and two rows, split sources, 1.32 against 10 um at L = 0.15 um) were
clean in DRC and LVS, and so were the random draws of the study below.

Random draw
-----------

``python -m jacketcells.studies.draw`` draws four series-parallel mirrors and four pairs of two
widths with a fixed seed (14), builds their views and layouts in ``build/draw``, and runs
``signoff run --only drc,lvs`` on them. It prints each cell's verdicts and a score, and gates
nothing. The draw takes the device, the sizes, the pattern, the rows and the dummies at random,
and the mirrors' stack height from 2 to 8 in either sense.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells
     - Clean in DRC and LVS
   * - ``python -m jacketcells.studies.draw``
     - 8
     - 8
   * - ``python -m jacketcells.studies.draw --seed 15 --count 12``
     - 24
     - 24

Guard ring
----------

The ring is a closed band of tap, li1 and metal1, each drawn as four side segments that overlap
at the corners, so that removing one segment opens the loop. Its centre line is sized to a whole
number of contact pitches and centred on the devices, and the tap contacts and the mcon above them
are placed at every pitch along it, corners included. The pitch is the larger of the two contact
rules:

.. list-table::
   :header-rows: 1

   * - Contact
     - Size
     - Space
     - Pitch
   * - licon on tap
     - 0.17 um
     - 0.17 um
     - 0.34 um
   * - mcon
     - 0.17 um
     - 0.19 um
     - 0.36 um

A requested pitch under 0.36 um is refused, and so is one that leaves a side with no contact
between its corners.

Example pairs
-------------

Two pairs are signed off in ``signoff/prims.toml``. The first is the example of the
specification, ``jc pair --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2
--ring p``. The second is the mixer's input pair in two rows, ``jc pair --dev pfet_01v8_lvt --w 5
--l 2 --fingers 8 --pattern ABBA --dummies 2 --ring n --rows 2``. Each bench (``benches/pair_offset.sp``
and ``benches/pair_offset_pfet.sp``) holds both drains at a fixed voltage, feeds a tail current
(10 uA for the nfet pair, 8 uA for the pfet pair) and finds the differential gate voltage at which
the drain currents are equal. A coarse sweep from -50 to 50 mV in 10 mV steps brackets that
crossing, and a fine sweep in 0.1 mV steps covers 0.7 mV around it. The offset is interpolated at
the crossing of the fine sweep, and gm is the slope of the current difference there. The fine
steps lie on the grid of a 0.1 mV sweep of the whole span, so the figures are those of the
1001-point sweep that the benches ran before. If the coarse sweep finds no crossing within
50 mV, or the fine sweep misses it, the measure fails, no offset is printed and signoff voids the
run.

The figures below are from ``signoff run signoff/prims.toml`` on the RC-extracted netlists, at tt,
ss and ff at -40 and 85 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - nfet pair, one row
     - lvt pfet pair, two rows
   * - Offset, mismatch off
     - within 50 uV
     - -0.67 uV, ss and -40 C
     - 0.001 uV, ss and -40 C
   * - Offset, mean and 3 sigma of 40 seeds
     - within 5 mV (nfet), 6.5 mV (pfet)
     - 4.22 mV, ss and -40 C
     - 4.38 mV, ss and 85 C
   * - Hand estimate of 3 sigma
     -
     - 4.2 mV
     - 5.2 mV
   * - Area (signoff)
     -
     - 210 um2
     - 651 um2

The random offset of the nfet pair is compared with a hand calculation. The kit gives nfet_01v8 a Vth coefficient
of 3.356 mV um, so one 4/0.5 finger has 2.37 mV sigma, eight fingers in parallel 0.84 mV, and the
pair sqrt(2) times that, 1.19 mV. The kit's model scales each draw by a size factor of 1.18 at
4/0.5, which gives 1.40 mV sigma and 4.2 mV at 3 sigma. On the schematic at tt and 27 C,
``signoff sim signoff/prims.toml pair --schematic --corner tt --at temp=27`` gave 1.39 mV sigma
over 300 seeds and 1.52 mV over the 40 seeds of the row (4.59 mV at 3 sigma about the mean).

For the lvt pfet pair the kit's coefficient is 10.89 mV um and its model applies no size factor
to that term, so eight 5/2 fingers a side give sqrt(2) x 10.89 / sqrt(80) = 1.72 mV sigma. The 40
seeds of the row gave 4.38 mV at 3 sigma, 15% under the hand figure of 5.2 mV, which is within
about 1.4 standard errors of a 40-sample sigma.

Note that the kit draws its mismatch in the order of the devices in the netlist, so the same seed
gives a different draw on the schematic and on the extracted netlist, whose devices Magic numbers
in its own order. Every corner uses the same seeds 1 to 40, so the corners do not give independent
draws.

The systematic offset after extraction shows how far the layout is from symmetric. The one-row
pair keeps 0.67 uV, because its sources reach the S port through different lengths of source rail.
The two-row pair is strapped at both ends and keeps 0.001 uV. In the
extracted netlists of both pairs, each capacitance from D1 to another net equals the matching one
from D2 within 0.01 fF, and so does each from G1 and G2 within 0.04 fF. This was read again, with
``python -m jacketcells.measure.netcap`` on the RC netlists of ``signoff run signoff/prims.toml``,
after the dummies were flipped in turn, and holds as written.

The two sweeps solve 19 points in place of 1001. The decks that ``signoff sim signoff/prims.toml
pair pair_pfet --corner tt,ss,ff --at temp=-40,85 --samples 2`` wrote were run again with ngspice
on one core, once with the full sweep and once with the two sweeps, on the same extracted netlist.
In all 36 runs (both pairs, three corners, two temperatures, mismatch off and seeds 1 and 2) the
offsets agreed within 0.00002 uV and gm agreed in all ten printed digits. The table gives the
time of one run at tt, -40 C and seed 1, as the mean of five runs on one core. The last column is
the same deck with the sweeps replaced by one operating point, which is nearly all loading of the
models.

.. list-table::
   :header-rows: 1

   * - Bench
     - Full sweep
     - Coarse and fine sweeps
     - One operating point
   * - nfet pair
     - 4.79 s
     - 0.70 s
     - 0.63 s
   * - lvt pfet pair
     - 4.80 s
     - 0.75 s
     - 0.69 s

With these benches, ``taskset -c 0-3 signoff run signoff/prims.toml`` passed in 2 minutes
31 seconds, and ``taskset -c 0,1 signoff run signoff/prims.toml`` passed in 4 minutes 40 seconds.

Corner crossings
----------------

Outside CI, both benches were run once on the extracted netlists at the crossings that the
specification's ranges allow, with ``signoff sim signoff/prims.toml pair pair_pfet --corner ss,ff
--at vdd=1.62 --at temp=-40,85 --samples 0``. That is slow and fast transistors, cold and hot, at
a supply 10% low. Every run held its rows.

.. list-table::
   :header-rows: 1

   * - Pair
     - Offset, mismatch off
     - gm of one device
   * - nfet, one row
     - -0.67 uV at every point
     - 100 to 134 uS
   * - lvt pfet, two rows
     - 0.0008 to 0.0011 uV
     - 53 to 70 uS

The pairs contain no passive device, so the crossing of passives against transistors does not
apply to them.
