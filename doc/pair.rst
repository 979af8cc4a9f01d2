Matched pair
============

The pair places the fingers of devices A and B as separate one-finger devices from Magic's sky130
generator, in one row, at a pitch of the diffusion width plus 0.27 um. Every finger has its own
diffusion, so each one sees the same surroundings, and the end dummies give the outer fingers the
same neighbours as the inner ones. A's units have their gate contact on top and B's are the same
cell flipped, so that B's wiring is A's mirrored about the source rail.

Three metal2 rails run over the diffusion: D1 above the middle, S in the middle and D2 below.
G1 runs above the row on A's gate contacts and G2 below it on B's. Each rail is 0.3 um wide and
spans the whole row, dummies included, so that every finger sees the same metal above it. The
dummies' gates, sources and drains are tied to the ring on metal1.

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

Example pair
------------

The example is ``jc pair --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2
--ring p``. Its ``pair`` bench (``benches/pair_offset.sp``) holds both drains at VDD, sinks a
10 uA tail and sweeps the differential gate voltage to find where the drain currents are equal.
The figures below are from ``signoff run signoff/prims.toml`` on the RC-extracted netlist, at tt,
ss and ff at -40 and 85 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - Offset, mismatch off
     - within 50 uV
     - -0.43 uV worst, at ss and -40 C
   * - Offset, mean and 3 sigma of 40 seeds
     - within 5 mV
     - 4.22 mV worst, at ss and -40 C
   * - Area (ring included)
     - none
     - 210 um2

The random offset is compared with a hand calculation. The kit gives nfet_01v8 a Vth coefficient
of 3.356 mV um, so one 4/0.5 finger has 2.37 mV sigma, eight fingers in parallel 0.84 mV, and the
pair sqrt(2) times that, 1.19 mV. The kit's model scales each draw by a size factor of 1.18 at
4/0.5, which gives 1.40 mV sigma and 4.2 mV at 3 sigma. The schematic gave 1.31 mV sigma over
seeds 1 to 40 and 1.44 mV over 300 seeds (``signoff sim signoff/prims.toml pair --schematic``), so
the hand figure and the simulation agree within the 11% spread of a 40-sample sigma. The seeds
are the same at every corner, so the corners do not give independent draws.

The systematic offset after extraction shows how far the layout is from symmetric. The wiring
capacitance of D1 and D2 agrees to 0.01 fF (15.06 fF each) and that of G1 and G2 to 0.01 fF.
Their split between the source and the ring differs by 0.5 fF, which has no effect at DC.
