Design review
=============

Before any design work, the plan went to reviewers who had only the
requirements and the plan. Each finding came with a failing case worked on the
kit's models, and each was fixed in the plan.

Findings
--------

Rows R2.1 to R2.3 come from a second review of the plan, which found its
cases by reading only. Their results are from the runs described below. Rows
R3.1 to R3.7 come from a third review, of the layout plan and the CI budget,
R4.1 to R4.3 from a fourth, of the merged netlist for the Monte Carlo rows,
and R5.1 from a reading of the lock-in's pin tables against its use.
Where a covering test belongs to later work, the table names the step of the
architecture's order of work that brings it.

.. list-table::
   :header-rows: 1
   :widths: 6 16 26 7 24 21

   * - Row
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - The per-sample gain contained the sample's own offset, so the offset
       row measured the wrong quantity.
     - At a gain of 2.5, an input lag of 25 degrees and a true offset of
       -2.0 mV, sqrt(I^2 + Q^2) of the raw DC readings gives 0.96 V/V and
       reports -5.2 mV. A true +2.0 mV reads +1.15 mV.
     - high
     - The gain is taken from offset-free differences,
       I = (D0 - D180)/2 and Q = (D90 - D270)/2. A sample's offset and gain
       come from one run with the input phase reversed halfway.
     - Step 4, the lock-in schematic benches. A unit test of the
       post-processing with a true gain of 2.5 and offsets of +2.0 and
       -2.0 mV, in both orders, must return them. One seed a
       corner is compared with a settled run. The first part is built:
       ``tests/test_lockin_reading.py`` runs the reading on a behavioural
       stand-in and gets the gain and both offsets back at lags of 0 and
       60 degrees. The reading now takes three phases, 0, 120 and 240
       degrees, and I and Q are their first Fourier coefficients, which
       for four phases are the differences above. The tests also check
       three phases in both orders against a hand figure, and a third
       harmonic of the input, which three phases fold into the offset. The
       settled comparison is DR5's run.
   * - DR2
     - The offset budget was about five times too small.
     - The kit's pfet_01v8_lvt coefficient is 10.89 mV um a device, so a 10/1
       filter pair alone is 4.87 mV sigma. With the simulated gain of 2.0 to
       2.2 the total is 3.5 mV sigma (10.5 mV at 3 sigma). Even the plan's
       own 0.64 mV sigma fails a 40-sample draw 33 to 47% of the time.
     - high
     - The budget is built from the kit's coefficients to 0.5 mV sigma or
       less, mean included. The loads are bled for a gain of 5 or more ahead
       of the filters, the filter pairs are about 250 um2 a device with light
       degeneration, and the division mirrors are sized to the budget.
     - Step 4. A hand offset budget in code that sums the kit's Pelgrom terms
       is held against the schematic offset bench in ``signoff sim`` with
       40 samples at ss, -40 C and at ff, 85 C. A 300-sample run resampled in
       sets of 40 is a study outside CI. The budget in code
       (``python -m jacketcells.blocks.sizing --gain 5.03``) gives
       0.46 mV sigma for the committed sizing. The offset bench measured
       0.42 to 0.46 mV sigma over the six points (``signoff run
       signoff/lockin.toml``), and the row is met on the schematic with a
       worst mean and 3 sigma of 1.40 mV at ff and 85 C. The study by
       term at tt and -40 C (``python -m jacketcells.studies.terms``) is set
       beside the budget in the lock-in design document. The 300-sample resampling is
       not run yet.
   * - DR3
     - The cutoff spread did not close.
     - A MOS degeneration resistor moves by +27% and -17% over the corners and
       does not track R. MiM moves by +12.8% and -12.1%, so R C alone spans
       1.736 against the 2.0 that the row allows. A PTAT bias spans 2.28,
       because gm Vt/I of the filter pair moves from 0.43 to 0.57.
     - high
     - A constant-gm bias built from the filter's own device at its current
       density sets Gm through res_xhigh_po, whose temperature coefficient is
       cancelled by n-diffusion. Any MOS degeneration is servoed from a
       replica. The cutoff is centred at 975 Hz, with a trim searched at
       27 C as the fallback.
     - The ``ac`` bench at all six corner and temperature points, on the
       schematic in step 4 and after extraction in step 5. The highest over
       the lowest cutoff must stay clearly under 2.0. On the schematic
       (``signoff run signoff/lockin.toml``) the cutoff spans 773 to 1277 Hz,
       a ratio of 1.65, with no trim.
   * - DR4
     - CI could not finish the lock-in rows.
     - 720 offset transients, 720 more under the quad fault and 3,840 for the
       iq row take about 220 minutes on two cores against 60 minutes for all
       of CI. A settled reading costs 1,600 to 2,300 LO periods.
     - high
     - Every DC reading is taken from the cycle-averaged mixer outputs plus
       the followers' offsets from an operating point. Offset and gain need
       one run a sample. The iq row runs 8 samples a corner with differenced
       readings, and its 8-phase sweep is moved outside CI. The caparray is
       signed off once, in capdac.
     - Each bench is timed on the first schematic with ``signoff sim`` in
       step 4. CI prints the wall time of each configuration, and lockin must
       finish within 25 minutes on two cores from step 5 on. With the mirror
       added (step 2), prims took 281 s in CI on eight cores, against the
       3 minutes planned. The mirror's 246 bench runs alone take 245 s of
       one core (82 s on eight). The caparray is signed off once, in capdac,
       which took 50 s on eight cores (step 3). The lock-in's schematic
       benches cost about 50 minutes of one core, 25 minutes on two cores,
       nearly all of it the 240 offset runs of 11 to 16 s each, and the
       quad fault's rerun of the offset row doubles it. In CI on eight
       cores lockin took 1337 s. On the third offset sizing an offset run
       costs 14.6 s of one core, and lockin needs about 130 minutes of one
       core with the quad fault, 65 minutes on two cores. The three-phase
       reading of step 5 (one run a sample, 9 + 1 periods a phase, a 10 ns
       step, reltol 1e-3 in the transient, KLU) costs 1.97 s against
       12.61 s for the old one on the same sample, and lockin needs about
       1130 s of one core, about 10 minutes on two. The lever table is in
       the lock-in design document (Cost of the benches). After extraction
       the budget is open again: one device a finger, a sample cost
       22.6 s without wiring, against 6 s, and 7.65 s on the re-sized
       block of 364 devices (R3.4).
   * - DR5
     - Extrapolating the filter output from its slope depended on the time
       constant, and a mid-rail LO starved the quad.
     - With the LO held at 0.9 V the quad has at most 0.24 V of the 0.6 V it
       needs at ss and -40 C. A 10% error in tau with 5 mV left to settle
       gives 0.5 mV.
     - medium
     - The cycle-average method of DR4 is used, started from an operating
       point with the LO held in one state.
     - Step 4. On the seed with the largest quad mismatch at ss and -40 C,
       the fast reading must match a 5-tau transient within 0.05 mV referred
       to the input. Seed 35 has the largest quad mismatch of the 40 at ss
       and -40 C (0.158 mV with only the quad mismatched, from ``python -m
       jacketcells.studies.terms --corner ss --term "mixer quad"``). On it
       ``python -m jacketcells.studies.settled`` ran it for 1 ms at phase 0.
       With the four-phase reading the settled output differed from the
       fast reading by -0.064 mV at the input. The cause was the followers'
       DC gain of 0.98, which the reading now measures with a small-signal
       probe and carries to each phase. The settled output then differs
       by -0.0044 mV at the input, and the finding is met.
   * - DR6
     - The chopped input offset drove the bled loads into large-signal
       operation.
     - 5.4 mV sigma at the mixer input (a 20/0.5 lvt pair and the bench's
       front-end diodes) at a gain of 2.5 gives a relative load swing of 0.95
       at 3 sigma, and about 10 times the nominal gain for that sample.
     - high
     - The mixer input pair is about 40/2 lvt, and the swing must stay under
       0.5 at 3 sigma. R2.1 shows that this size alone is not enough.
     - Step 4. 40 samples at tt and -40 C print the held-LO output difference
       and the differenced gain. No sample within 2 sigma may sit more than
       15% above the nominal gain. The row ``gain_spread`` holds the gain's
       sigma over its mean under 0.075 there. With the third offset sizing
       it reads 0.057 (``signoff run signoff/lockin.toml``). The finding
       itself is still missed by one sample: of the 37 samples of the gain
       bench within 2 sigma of the mean offset, seed 13 has a gain of 5.90,
       16.5% above the nominal 5.07, at an offset of only 0.09 mV, so it is
       not the hazard that the finding names. The pending list keeps it.
   * - DR7
     - Bit tracks that pass every caparray tile add a constant to every
       weight.
     - Weights of 2^k u + Ct give a DNL of -6 Ct/u at code 128. The row fails
       above Ct = 2.4 fF at the low cap corner, which is about 7.5 aF for
       each tile and track.
     - high
     - Each bit's track runs only through that bit's tiles, and the top-plate
       track is shielded on every side that faces a bit track.
     - Step 3, the capdac. The ``dnl`` bench at the low cap corner prints each
       weight minus 2^k u, and the excess must scale with 2^k or stay under
       2.4 fF. In ``signoff run signoff/capdac.toml`` every excess but B6's
       stayed within 0.72 fF at every corner. B6 is 2.27 fF low, because it
       holds the right-hand column beside the dummies, and the worst DNL was
       -0.115 LSB at the low cap corner.
   * - DR8
     - Locked wildcard pending rows could hide a regression.
     - The claim that a configuration without a locked limits file fails the
       lock check was tested and is false, because it passes with a note. A
       locked ``prims:*`` row would let a met item be listed again.
     - medium
     - The locked pending list is narrowed at every review to what is still
       open.
     - ``signoff run signoff/prims.toml --only lock``, whose lock check must
       pass at the first landing (step 1). CI runs the same check at every
       landing.
   * - R2.1
     - The chopped input offset still turns the bled load diodes off (the
       architecture, sections Offset budget and Stimulus and benches).
     - Held. Over 100 seeds the Vgs difference of two 40/2 pfet_01v8_lvt is
       1.58 mV sigma (1.7 mV claimed, about 1 mV in the plan). Two 2/2
       nfet_01v8 front-end diodes at 99 nA differ by 2.58 mV sigma
       (2.4 mV claimed). Together they give 3.03 mV sigma, 9.08 mV at
       3 sigma, and a relative load swing of 1.27 at -40 C and a gain of 5
       (1.2 claimed), against the limit of 0.5.
     - high
     - Rule for the mixer: the swing budget counts the input pair and the
       front-end diodes together, and a MiM capacitor across the mixer
       outputs must hold the 2 MHz relative load swing under 0.5 at 3 sigma
       at -40 C. At a gain of 5 this needs an attenuation of at least 2.6 at
       2 MHz. The hand sizing (``python -m jacketcells.blocks.sizing``) asks
       for 1.41 pF at the hand gain of 2.55 for loads in weak inversion,
       and the mixer carries 2.5 pF (5 MiM units). The committed loads run
       near strong inversion, with a wider linear range than the rule
       assumes, at a simulated gain of 4.4 to 5.2.
     - Step 4, the lock-in schematic. DR6's 40-sample run at tt and -40 C,
       with mismatch drawn in the front-end diodes as well.
   * - R2.2
     - The filter's input device couples the 200 kHz beat past the pole
       (the architecture, section Budgets, rows 2.2 MHz tone and filter
       capacitor).
     - Did not hold. A 125/2 pfet_01v8_lvt at 0.5 uA (gm Vt/I of 0.55) has
       a Cgs of 49 fF and a Cgg of 0.39 pF, against 0.5 pF of Cgs claimed.
       With the case's source gain of 0.38 and 8.5 pF at the output the path
       is 53.2 dB down, against 33 dB claimed. If the device's well is tied
       to its source, the gate-to-well capacitance rides on the source too
       (0.51 pF together, 32.8 dB down), which would fail the tone row.
     - low
     - Rule for the filter: the input devices' wells go to VDD, not to
       their sources. The schematic's filter pair has split sources and its
       well (port B) on VDD. The gate capacitance that moves with the
       source node is counted in the tone budget and must stay under about
       0.15 pF at 8.5 pF, or C and Gm are raised together.
     - Step 4, the ``tone`` bench on the schematic at all six points, and
       after extraction in step 5.
   * - R2.3
     - The offset and tone benches ignore the front end's phase shift (the
       architecture, section Stimulus and benches, rows offset and tone).
     - Held, and worse than claimed. At tt and 27 C the 2/2 diode at 99 nA is
       439 kohm (350 kohm claimed), and with 0.25 pF at INP the voltage lags
       the photocurrent by 55.5 degrees (48 degrees claimed). Referred
       through (D0 - D180)/2 alone, the offset reads 1.76 times high, so a
       true 0.46 mV sigma reads 0.81 mV (2.43 mV at 3 sigma), and the tone
       bench reads 4.9 dB low.
     - high
     - Rule for the benches: the offset bench refers the offset through
       the gain magnitude sqrt(I^2 + Q^2) from offset-free differences, and
       the tone bench takes the magnitude of the 2 MHz output in the same
       way. Built in ``jacketcells.measure.lockin``. The schematic's gain
       bench reads a lag of 51 degrees at tt and 27 C.
     - Step 4, the gain, offset and tone benches. DR1's post-processing test
       is run again with an input lag of 60 degrees, and must return the true
       gain and offset.
   * - R3.1
     - Wide fingers on a ratioed mirror move its ratio.
     - The 50-unit diode side of each division mirror drawn as two 100/16
       fingers sits 2.3 to 7.4 mV below the unit devices at 0.17 uA, so the
       4/16 output carries 0.80 to 0.95 of its current, and the cutoff falls
       to 655 Hz at ss and -40 C.
     - high
     - Every side of a ratioed mirror keeps equal unit fingers. Only groups
       that are neither matched pairs nor ratioed mirrors are drawn wide.
     - Step 5. The series-parallel mirror keeps every unit at one W and L
       (``tests/test_mirror.py``). On the re-sized schematic only the bias
       units are drawn wide (two 30/5 fingers a unit), and the ``ac`` bench
       at all six points gives 773 to 1277 Hz (``signoff run
       signoff/lockin.toml``). On the whole block's RC extraction it gives
       770 to 1247 Hz (the lock-in design document, Results after
       extraction).
   * - R3.2
     - The mixer's mirror rule was not a symmetry of the circuit.
     - XQA holds QA to OUTA under LOP and QA to OUTB under LON. Swapping all
       four net pairs gives devices that XQB does not hold, so no placement
       meets the rule, and about 1 fF more LO coupling on QA than on QB
       spends the 0.1 mV of ``offset_systematic``.
     - high
     - INP and INN, QA and QB, OUTA and OUTB are drawn as mirror images,
       while LOP and LON are each symmetric about the axis.
     - Step 5. ``offset_systematic`` reads -0.0016 to -0.0091 mV at the six
       points on the whole block's RC extraction, and the extracted QA and
       QB (43.71 and 43.85 fF) and OUTA and OUTB (531.6 and 532.3 fF) couple
       equally to LOP and to LON (the lock-in design document, Whole block
       layout).
   * - R3.3
     - Every netlist change draws a fresh set of 40 offset samples.
     - The kit draws mismatch in device order. At ff and -40 C (0.567 mV
       sigma) a fresh draw failed the offset row 12% of the time, 17% with
       the 0.1 mV layout allowance.
     - high
     - The block is sized for 0.49 mV sigma or less at every point before
       the layout, about 1% failures.
     - Step 5. On the re-sized schematic the offset row gives a sigma of
       0.42 to 0.46 mV at the six points, and a worst mean and 3 sigma of
       1.40 mV at ff and 85 C (``signoff run signoff/lockin.toml``). The
       draw is a fresh one, since the netlist's devices changed. On the
       merged extraction of the whole block the sigma is 0.43 to 0.51 mV
       and the worst bound 1.61 mV at ff and 85 C, compared point by point
       with the schematic's in the lock-in design document (Results after
       extraction). The 300-sample study resampled in sets of 40 is not
       made yet.
   * - R3.4
     - The named levers did not reach a 6 s sample.
     - One reading phase at tt and -40 C took 3.5 s grouped, 36.4 s one
       device a finger (627), 14.8 s with the planned groups drawn wide,
       4.8 s with KLU and a 10 ns step. About 10 s a sample before wiring
       parasitics, and CI about 70 minutes against 60.
     - high
     - One operating point a sample, a 10 ns step, 7 + 1 periods, three LO
       phases, reltol tightened only where needed, KLU, and fewer devices
       in the layout. The quad fault still runs on every landing.
     - Step 5. The levers are built as one run a sample with 9 + 1 periods
       a phase, each checked on seed 1 at the six points against the old
       reading, within 0.004 mV and 0.3% (the lock-in design document,
       Cost of the benches). On the re-sized schematic (364 devices) one
       offset sample costs 2.19 s grouped and 7.65 s one device a finger,
       without wiring (``python -m jacketcells.studies.cost``), and the
       signed-off mirror's RC netlist costs 2.3 times its unrolled
       schematic. From these the lock-in design document estimates lockin
       after extraction at about 27 to 43 minutes on two cores, against
       the plan's 30. On the whole drawn block, CI on two cores took 34.6
       minutes and lockin 26.1 (the lock-in design document, Cost of the
       whole block).
   * - R3.5
     - The quad fault rebuilt a different layout.
     - With unequal widths the mixer wrote four bare devices and no pair
       cell, so the faulted copy lost its dummies, ring and pin view.
     - high
     - The pair primitive takes a width for each device, so the faulted quad
       is the same pair cell with one narrower device.
     - Step 5. ``jc pair --w 2.5 5`` builds one cell, and the mixer always
       writes the quad as two pair cells (``tests/test_pair.py``,
       ``tests/test_lockin.py``). The faulted quad pair was clean in a
       scratch ``signoff run --only drc,lvs``. The fault itself is not
       caught on the re-sized schematic and is listed as pending (below).
       Its catch after extraction belongs to the mixer layout.
   * - R3.6
     - The device target of about 300 could not be met under R3.1.
     - The four 50:1 division mirrors keep 220 unit devices, so the block
       cannot go below about 490, where an extracted sample costs about
       35 s.
     - high
     - The division mirrors become series-parallel mirrors of equal units,
       7 in series against 7 in parallel, 14 units each and 5 dummies.
     - Step 5. The series-parallel mirror is signed off in prims at the
       division's sizes (the mirror design document). The re-sized block
       uses it for all four division mirrors and has 364 devices, printed
       by ``python -m jacketcells.blocks.sizing`` and held by
       ``tests/test_sizing.py``. The cutoff at all six points is in R3.1.
   * - R3.7
     - The mirror-image rule for cells on the axis was stricter than the
       circuit needs and broke the pair cells' common centroid.
     - The mixer's load pair is one ABBA cell, which a left-right flip maps
       onto itself, and the follower's split pair is ABBA over BAAB, so
       splitting them loses the common centroid and the ring around each.
     - medium
     - A pair cell on the axis either flips onto itself with its halves
       exchanged (ABAB over BABA) or balances its halves inside itself.
     - Step 5, the follower and mixer layouts: the half-to-half capacitance
       tables of both, and ``offset_systematic``. Not built yet.
   * - R4.1
     - The CI budget did not close at 6 s a merged sample.
     - signoff runs the quad fault's 240 offset runs on one core of two after
       the main run. At 6 s a sample the fault takes 24 minutes and the main
       run 22, so lockin alone would take at least 46.
     - high
     - A merged sample may cost at most about 2.5 s. The budget counts the
       main run at half its core-seconds plus the fault on one core.
     - Step 5. One offset sample with the three drawn cells' merged netlists
       in place costs 1.37 s against 25.8 s with their RC netlists (the
       lock-in design document, Netlists for Monte Carlo), which estimates
       lockin at 21 to 26 minutes on two cores. On the whole block a merged
       sample costs 1.60 s, and lockin took 26.1 minutes on two cores in CI
       (the lock-in design document, Cost of the whole block).
   * - R4.2
     - The quad fault would be judged on the clean merged netlist.
     - The fault's build wrote netlists and views only, so a merged netlist
       left from the clean build (quad device w = 5) would not match the
       faulted schematic (w = 2.5), and the row would error.
     - high
     - Every fault on the design file rebuilds with CI's own build target,
       which redraws the layouts and writes the merged netlists.
     - ``make views`` in every lock-in fault on the design file, held by
       ``tests/test_faults.py``, which also extracts the faulted mixer and
       finds the two narrow fingers as one instance of their own.
   * - R4.3
     - Nothing exact checked the multiplier, and a 30% sigma band at 40
       samples could not tell right from wrong.
     - signoff's LVS compares ``m`` and ignores ``mult``. Two correct
       netlists differ by more than 30% in 6.7% of draws of 40, and a sigma
       1.37 times too high is caught only 63% of the time.
     - high
     - The merged netlist's writer refuses any instance whose ``mult``
       differs from its ``M``, and the sigma comparison runs 130 samples a
       netlist.
     - ``tests/test_merged.py`` plants a missing and a doubled ``mult`` on a
       transistor and on a MiM unit. ``python -m jacketcells.studies.merged``
       compares 130 samples on each netlist (the lock-in design document).
   * - R5.1
     - No output load or supply range given.
     - 1 pF per output (ss, 85 C) or 1.98 V (ff, -40 C) moves the cutoff out
       of its window.
     - medium
     - Pin tables state both.
     - Lock-in design document, Supply range and output load.

The first review also found that a half-width quad device
moves the output by only about 0.1 mV against a hard-switched quad. The plan
keeps the hard switching and measures that fault. With the quad pair drawn
as one pair cell of two widths (R3.5), the fault moved the mean by -0.17 to
-0.40 mV at the input on the third sizing and failed the offset row at one
point of six. On the re-sized schematic it moves the mean by -0.15 to
-0.39 mV and fails no point, the worst mean and 3 sigma being -1.81 mV at ff
and 85 C against 2 mV, because the sigma fell to 0.42 to 0.47 mV. The fault
is a listed miss in ``signoff/pending``, as the plan foresaw, and the design
was not weakened to catch it.

The third offset sizing changed device types and one connection within the
plan's topology: the mixer loads became nfet_01v8_lvt devices near strong
inversion, and the two bleed sinks share one reference. It was not sent to
a second review. Neither was the re-sizing for the layout, which kept the
topology and changed unit shapes, the division mirrors' form and the bleed
sinks' unit size.

Second review runs
------------------

The three R2 cases were found by reading only. Each was then checked with the
shortest ngspice run that shows whether it holds, in batch with one thread, on
the kit's combined models. The runs are at tt and 27 C unless a corner is
named. Mismatch was drawn with ``tt_mm`` for seeds 1 to 100, redrawn with
``setseed`` and ``reset``. You can make every number again with
``make review``, which runs each deck below with ``ngspice -b``. The diode
phase deck is written for tt and 27 C, and ``make review`` runs it at its two
other points from copies in ``build/review`` whose ``.lib`` corner and
``.temp`` are changed.

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - Deck
     - Row
     - Run
   * - ``benches/review/r2_1_chop_swing.sp``
     - R2.1
     - Vgs difference of both pairs over 100 seeds, and the swing
   * - ``benches/review/r2_2_filter_cgs.sp``
     - R2.2
     - Cgs and Cgg by ``.ac`` at 200 kHz, well at VDD and well on the source
   * - ``benches/review/r2_3_diode_phase.sp``
     - R2.3
     - Diode resistance and lag at 2 MHz, at tt and 27 C, ss and -40 C,
       and ff and 85 C

The front end's lag depends on corner and temperature, which is why R2.3
needs the phase at every point.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Diode resistance
     - Lag, 0.25 pF
     - Lag, 0.67 pF
   * - tt, 27 C
     - 439 kohm
     - 55.5 degrees
     - 75.2 degrees
   * - ss, -40 C
     - 364 kohm
     - 50.4 degrees
     - 72.3 degrees
   * - ff, 85 C
     - 512 kohm
     - 59.4 degrees
     - 77.2 degrees

Some inputs of these cases were not simulated, because the mixer and the
filter are not built. R2.1 takes the load's n Vt of 28 mV at -40 C and the
gain of 5 from the case. Its swing stays above 0.5 for any n Vt under 71 mV,
so the verdict does not rest on that value. R2.2 takes the source gain of 0.38
from the case. R2.3 takes the INP capacitance from the case. The 0.67 pF
column is the bare oxide of the 40/2 gate, and the mixer's real input
capacitance is known only once the mixer is built.

A sigma from 100 samples is uncertain by about 7%. The kit's coefficients give
1.72 mV for the lvt pair and 2.68 mV for the diode pair, because the model
scales the nfet_01v8 mismatch up by 1.13 at 2/2.
