Lock-in demodulator
===================

The block ``lockin`` turns the 2 MHz modulated photocurrent of one pixel into a filtered DC output.
A PMOS Gilbert mixer multiplies the front end's voltage by the square LO, and each mixer output
is filtered by its own first-order OTA-C follower. A constant-gm bias sets every current and the
followers' Gm. Every size, unit count and current is in ``designs/lockin.toml``, and
``python -m jacketcells.blocks.lockin designs/lockin.toml --out cells`` writes the netlists, one
cell a file. The bias cell and the follower are drawn (sections Bias layout and Follower layout),
and the mixer and the whole block follow.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - INP, INN
     - in
     - front-end diode voltages (INN from the matched reference diode)
   * - LOP, LON
     - in
     - complementary square LO, 0 to VDD, 2 MHz
   * - OUTP, OUTN
     - out
     - filtered differential output. The figures are for unloaded outputs. A load capacitance
       adds to the follower's own capacitor (16 MiM units) and lowers the cutoff in inverse
       proportion to the total, and 1 pF on each output takes it below 700 Hz at ss and 85 C
       (Supply range and output load).
   * - VDD, VSS
     - supply
     - 1.62 to 1.8 V and ground. Above 1.8 V at -40 C the start-up node X leaves ground and the
       kick device begins to pull on PG, and at 1.98 V with fast transistors the cutoff rises
       above its window (Supply range and output load).

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - ``lockin_bias``
     - constant-gm core of two PMOS devices (one bias unit, and four with the resistor in their
       source), an NMOS 1:1 mirror, the resistor of res_xhigh_po in series with n-diffusion, and the
       start-up path
   * - ``lockin_mixer``
     - 8 uA tail (a bias unit, a 1:3 NMOS mirror and the 1:16 PMOS mirror), the 40/2 lvt input
       pair in two rows, the lvt switching quad as two pairs, the nfet_01v8_lvt diode loads (two
       1.32/20 fingers a side) as a pair, two 1:18 bleed sinks of 8/16 units on one reference fed
       by two bias units, and six MiM units of 0.5 pF across the outputs in anti-parallel pairs
   * - ``lockin_filter``
     - two bias units as split tails, the degeneration resistor between them, the 60/5 lvt input
       pair with split sources and its wells on VDD, two 49:1 series-parallel NMOS division
       mirrors of 4/16 units (seven in parallel against seven in series), a 1:1 PMOS mirror of
       16/16 units that folds side B onto the output, and 16 MiM units of 0.54 pF
   * - ``lockin``
     - the bias, the mixer and two followers

Pairs and mirrors are the pair and mirror primitives' own cells, so the layout can place the same
cells. Every PMOS bias unit has the W/L and gate area of the filter's input device (twelve 5/5
fingers) at the bias current, so the reference runs at the filter pair's current density. A unit
is drawn as two 30/5 fingers, because the bias units are neither a matched pair nor a ratioed
mirror, and every drawn finger is a device after extraction.

The capacitor across the mixer outputs is drawn as pairs of units, one with its top plate on OUTA
and one on OUTB, so that both outputs carry the same plate parasitic to the substrate. An odd unit
count is refused.

Bias
----

The core forces the currents of one unit and of four units with the resistor R in their source to
be equal. In weak inversion that sets gm of a unit to ln 4 / R, whatever the process, and every
unit of the block runs at that density. The filters' Gm therefore follows 1/R, and the cutoff
follows 1/(R C). The resistor is res_xhigh_po (2 kohm/sq, temperature coefficient -2.47e-3/K) in
series with n-diffusion (120 ohm/sq, +1.422e-3/K) in the ratio 1 to 1.74, which cancels the first
order temperature term. The n-diffusion also narrows the resistor's process spread, because it
moves by 10% against the poly's 15%.

The start-up path is a weak PMOS pull-up (three 1/8 devices in series) on node X, a wide NMOS that
pulls X low once the core's NMOS gate rises, and a small NMOS on X that pulls the PMOS gate down
while X is high. At 1.8 V and the specification's corners, once the core runs, X sits within 50 mV
of ground and the kick device is off.

Hand sizing
-----------

``python -m jacketcells.blocks.sizing`` solves the hand equations from the design file and the
kit's own numbers, which it reads from the model files under ``PDK_ROOT`` (the Vth mismatch
coefficients and the resistors' typical sheet values). For the committed design it prints:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Hand value
     - Note
   * - R of the bias
     - 370 kohm
     - bodies only
   * - gm of a unit
     - 3.75 uS
     - ln 4 / R
   * - degeneration gm R/2
     - 0.44
     - R of the filter is 0.64 of the bias's
   * - Gm of a follower
     - 52.9 nS
     - 2 pi x 975 Hz x 8.64 pF
   * - division M + 1
     - 49.0
     - the 49:1 series-parallel mirror gives 41.3 to 43.2, and the capacitor is set by the
       simulated cutoff of the extracted follower
   * - mixer tail, bleed
     - 8.16 uA, 3.06 uA a side
     - bleed share 0.75
   * - conversion gain
     - 2.55
     - (2/pi) times the tail half over the load current, for loads in weak inversion
   * - MiM across the mixer outputs
     - 1.41 pF (3 units)
     - 6 units are used
   * - devices
     - 364
     - every finger, dummy, resistor and MiM unit, flattened

The hand M + 1 is 8% above the ratio that the division mirror gives in the circuit, because the
units run in moderate inversion, where gm R of the core is about 1.2 rather than ln 4. The
division mirror is the series-parallel form, seven 4/16 units in parallel on the diode side and
seven in series on the output. At the follower's 0.17 uA it divides by 43.2 at -40 C, 42.2 at
27 C and 41.3 at 85 C (the mirror design document), not 49, so the follower capacitor was sized
on the simulated cutoff instead. On the schematic, 16 units of 16.8 um square put the cutoff
window's geometric centre at 990 Hz, but the extracted follower adds about 0.72 pF of wiring to its
output (see Follower layout), which moved the centre to 919 Hz. The units are therefore 16.28 um
square, which centres the extracted follower's cutoff at 980 Hz. The ratio's fall with temperature raises the cutoff at 85 C against -40 C by
about 4%, which works against the bias resistor's residual fall. The hand gain takes the
loads in weak inversion. The loads are nfet_01v8_lvt devices of 1.32/20 um a finger, which at
1 uA run near strong inversion, with gm/I of 8.9 per volt against 23.5 for a 2/2 nfet_01v8 (one
device at -40 C and tt in ngspice), so the simulated gain is 4.4 to 5.2. The mixer outputs sit
about 60 mV higher with these loads, and the stack keeps its headroom: at ss and -40 C the on quad
device still has 0.15 V across it and the input pair 0.55 V. The capacitor across the mixer
outputs follows review case R2.1. The input pair and the front-end diodes give 2.93 mV sigma of chopped offset, which would
swing weak-inversion loads by 0.67 at 3 sigma and -40 C. An attenuation of 1.35 at 2 MHz brings
that to 0.5, which needs 1.41 pF across the outputs, and 3.0 pF are drawn, six units in three
anti-parallel pairs. The loads near strong inversion have a wider linear range than that rule
assumes.

Device count
------------

Magic extracts one device for every drawn finger, and the kit gives each its own mismatch and its
own model evaluation, so the simulation after extraction costs about as much as the drawn device
count. The netlist is written one instance a drawn device group, with m and mult equal to its
finger count, so that the schematic holds the devices that the extraction will. ``python -m
jacketcells.blocks.sizing`` prints the flattened count of the block, every finger, dummy,
resistor and MiM unit one device.

.. list-table::
   :header-rows: 1

   * - Group
     - Third sizing
     - Re-sized
     - Drawn as
   * - bias units (nine groups, twelve units)
     - 144
     - 24
     - two 30/5 fingers a unit in place of twelve 5/5
   * - division mirrors (four)
     - 220
     - 76
     - 49:1 series-parallel mirrors, 19 devices each with their dummies, in place of 50:1
       mirrors of 55
   * - pairs, other mirrors, start-up, resistors, MiM units and dummies
     - 263
     - 264
     - as before, with a sixth MiM unit across the mixer outputs
   * - lockin
     - 627
     - 364
     -

The bias units are neither a matched pair nor a ratioed mirror, so they may be drawn wide. The
division mirrors are ratioed, so every unit keeps its 4/16 size (review finding R3.1), and the
series-parallel form gives the ratio with 14 units in place of 51.

Offset budget
-------------

The same command sums the offset budget term by term at the row's coldest point, -40 C, and refers
it to the mixer input through the hand gain, or through a simulated gain given with ``--gain``.
The table sets each term, referred through the simulated 5.03, beside the offset that the
schematic's offset bench measured at tt and -40 C with only that term's devices mismatched
(``python -m jacketcells.studies.terms``, 40 samples each), on the re-sized block and on the third
sizing. The study keeps each device's mismatch by giving every other device a mult of 10^8, which
scales the kit's mismatch draw and nothing else.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget, mV sigma
     - Measured, mV sigma
     - Measured on the third sizing
   * - filter input pairs
     - 0.250
     - 0.229
     - 0.224
   * - filter tails
     - 0.111
     - 0.113
     - 0.112
   * - filter division mirrors
     - 0.185
     - 0.170
     - 0.368
   * - filter top mirrors
     - 0.201
     - 0.198
     - 0.186
   * - mixer loads
     - 0.211
     - 0.215
     - 0.212
   * - mixer bleed sinks
     - 0.116
     - 0.141
     - 0.286
   * - mixer bleed units
     - 0, on one reference
     - 0.0001
     - 0.0001
   * - front-end diodes
     - 0, chopped
     - 0.0013
     - 0.079
   * - mixer input pair
     - 0, chopped
     - 0.0008
     - 0.043
   * - mixer quad
     - 0, chopped
     - 0.046
     - 0.046
   * - mixer tail, bias, filter resistors
     - 0, common to both sides
     - under 0.001
     - under 0.001
   * - root sum of squares
     - 0.456
     - 0.449
     - 0.608
   * - all mismatched at once
     - not summed
     - 0.423
     - 0.551

The re-sizing changed two terms on purpose. The division mirrors' small side is now seven units in
series, seven times the area of the single output unit it replaced, and their term fell from 0.368
to 0.170 mV, against the 1.9 times that the areas alone give. The bleed sinks' units grew from 4/8
to 8/16, four times the area, and their term fell from 0.286 to 0.141 mV. The chopped terms of the
front-end diodes and the mixer's input pair read about 0.001 mV now, against 0.079 and 0.043 mV
on the third sizing. The cause was not studied, and both were already far under the other terms.

A follower refers an error of its output mirrors through I/gm of its degenerated pair, about
65 mV, so each mirror's Vth mismatch appears at its input multiplied by 65 mV over the mirror's
own n Vt. The mirrors carry a few nA in deep weak inversion, where the kit's long devices have
n Vt of 31.6 mV (nfet_01v8 4/8) and 47.5 mV (pfet_01v8 8/8) at -40 C, and the budget uses those
rather than its general slope factor of 1.3. A mismatch of the split tails flows through the
degeneration resistor, so it refers to the input as gm R/2 times the tails' Vth difference. The
two bleed sinks share one reference, so only their two output groups of 18 units differ. A sink's
error moves its load current, and the input pair must match it with pi/2 times its own I/gm, so
the bleed term does not depend on the gain. The chopped terms (the front-end diodes, the mixer's
input pair and quad), the tail and the bias are common to both sides or averaged by the LO, and
measured under 0.05 mV each.

Every term that the budget counts is within 11% of its measurement, the spread of a 40-sample
sigma, except the bleed sinks, which measure 22% more. The budget takes the input pair's I/gm as
n Vt. The second sizing, with weak-inversion loads, gave 0.8 of the hand gain, which puts the pair
in moderate inversion, where I/gm is about 1.25 times larger. The terms added one at a time come
to 0.449 mV, within 6% of the 0.423 mV that the offset bench measured with everything mismatched.
The study took 4 minutes 18 seconds on eight cores.

Benches
-------

The benches share the stimulus in ``benches/lockin_stimulus.inc``: an nfet_01v8 2/2 diode on each
input, 99 nA into each with a 10 nA, 2 MHz sine on INP, and the complementary LO, which a bench
can hold in its first state (LOP low) by delaying it past the end of the run. The LO can also run
as up to three trains of a given number of periods, each from its own start, and is held in its
first state between them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Method
   * - ``ac``
     - ``benches/lockin_ac.sp``
     - LO held, AC current on INP, the frequency where OUTP - OUTN falls 3 dB below its value at
       10 Hz
   * - ``supply``
     - ``benches/lockin_supply.sp``
     - average VDD current from 2 to 3 us, two whole LO periods
   * - ``startup``
     - ``benches/lockin_startup.sp``
     - supply ramped from zero in 1 us and in 1 ms from a dead circuit (``uic``), then the average
       VDD current over 10 us, 40 us after the ramp
   * - ``gain``
     - ``benches/lockin_gain.sp``
     - the three-phase reading below, then (I, Q) over the input amplitude
   * - ``offset``
     - ``benches/lockin_offset.sp``
     - the same reading, the mean of the three phases referred through the sample's own gain
   * - ``tone``
     - ``benches/lockin_tone.sp``
     - the same reading, then 14 us with the modulation at 2.2 MHz and the LO running freely, and
       the 200 kHz beat at the output fitted by least squares over the last two beat periods

The DC reading is written once, in ``benches/lockin_reading.inc``, and the gain, offset and tone
benches include it. One transient run starts from the operating point with the LO held (LOP low)
and switches the LO in three trains of 10 periods, at 0, 120 and 240 degrees against the input,
with the LO held for a third of a period between trains. Each phase averages OUTA and OUTB over
the last period of its train, and the same period gives the input amplitude at 2 MHz by
projection on the LO frequency. The mixer output settles with a time constant of 1.2 LO periods
at tt and -40 C and 1.7 at ss and 85 C, so nine periods leave under 1% of the step from the
previous train.

The followers are not run to their settled state, because their time constant is 160 us. Each
follower's output is carried from the held operating point to each phase through its own DC gain,
OUTP = OUTP(held) + gA (OUTA - OUTA(held)), and likewise OUTN through gB. The reading takes gA and gB
from a small-signal probe current into OUTA and OUTB at 1 mHz, far below the followers'
open-loop pole. They are 0.982 to 0.987 over the six points and their samples (a loop gain of
55 to 75), so a reading that took the followers' offsets as fixed, as the first reading did, was
wrong by about 1.5% of each mixer output's step from the held state. That was the cause of review
finding DR5 (see Offset attempts). ``jacketcells.measure.lockin`` then forms I and Q as the first Fourier coefficients of
the readings, I = (2/N) sum D cos(phase) and Q = (2/N) sum D sin(phase) over the N phases, which
for four phases are (D0 - D180)/2 and (D90 - D270)/2. The gain is sqrt(I^2 + Q^2) over the
amplitude, and the offset is the mean of the readings over that gain, because the front end lags
the photocurrent by 50 to 59 degrees. It fails on a missing, garbled or non-finite reading, on
fewer than three phases and on phases that are not spaced equally from 0, and the include refuses
a run that does not hold whole LO periods or a probe that cannot move the mixer outputs.

Three phases 120 degrees apart see a third harmonic of the input at one LO phase, so it folds
into the offset by a third of its amplitude, where four phases cancel it. A diode's log voltage
for 10 nA of modulation on 99 nA has a third harmonic of 8.5e-4 of the fundamental, which moves
the offset by 0.7 uV at the input for the block's 2.6 mV input amplitude, against the 0.02 mV
allowed. The front end's own pole attenuates the third harmonic further.

The reading's tests run the same include on a behavioural stand-in
(``tests/cases/lockin/synthetic.sp``) and get back:

- a gain of 2.5 with offsets of +2.0 and -2.0 mV at input lags of 0 and 60 degrees;
- a gain of 2.45 and 2.525, and the matching offsets, with follower gains of 0.98 and 1.01;
- the third-harmonic offset of a third of its amplitude at the diode's level and at ten times it.

The operating points are solved at reltol 1e-4, because at the default of 1e-3 two converged
solutions of one sample differed by 0.05 mV in the followers' offsets. The transient reads only
averages and runs at 1e-3. Its step is capped at 10 ns, and the averages are taken on a uniform
1 ns grid that ``linearize`` makes, because a trapezoidal sum over the solver's uneven steps,
crowded at the LO's edges, moved the input amplitude of one phase by over 1% at reltol 1e-3.
Linear interpolation onto the grid lowers a 2 MHz amplitude by (2 pi f h)^2/12 for steps h, 0.13%
at 10 ns, which the stand-in shows (0.9987 mV read for 1 mV). Every lock-in simulation uses the
KLU solver (``[spice]`` in ``signoff/lockin.toml``).

The filter's degeneration resistor gives the operating point a false root. Its xhigh_po body has a
voltage coefficient that turns the resistance negative some hundreds of volts across it, and the
solver can settle where the split sources sit at -13 kV and the follower's output at VDD. ngspice
then runs on from that root without an error. Direct Newton iteration, gmin stepping and source
stepping each settled there for some sample, and no one method was free of it. The stimulus
therefore sets OUTP and OUTN near 0.65 V as a first guess. The reading solves the held operating
point once, as the operating point of the ``ac`` analysis that reads the followers' gains
(``keepopinfo``), and takes the held values from it. It tries direct iteration, gmin stepping and
source stepping in turn, then the same without gmin stepping, then source stepping alone, and it
fails after the third attempt. An attempt is refused when a follower's output sits more than
0.1 V from its input or its gain more than 0.2 from 1, because a follower stuck at VDD has a gain
near 0. Each attempt sets its methods after ``reset``, which restores the deck's options.

The series-parallel division mirrors made the operating point harder to find. Their stacks carry a
few nA, and direct iteration needed over 500 steps in some samples at reltol 1e-4, so the reading
allows 2000. ngspice's own last resort, a transient of 10 us from a dead circuit, is turned off
(``optran 1 1 1 0 0 0``), because it stops long before the stacks settle and keeps that state as
the operating point. With it on, one sample of the term study read -8.3 mV where its neighbours
read under 0.002 mV, and its followers passed the 0.1 V test. A second ``op`` after the ``ac``
failed in some samples where the first had converged, which is why the held point is taken from
the ``ac`` analysis itself.

The transient solves its own operating point at reltol 1e-3, and in one sample of the quad fault's
run it took the false root where the held point had not. The reading therefore checks that the
transient starts within 1 mV of the held point at both outputs and both mixer outputs, and runs it
again at reltol 1e-4 with the methods that solved the held point, which repeat the same solution.
The ``tone`` bench makes the same check on its own transient, because a follower on the false root
carries no beat and would read as a high rejection. ``jacketcells.measure.lockin`` also refuses a
run whose accepted initial solution puts any node more than 0.5 V beyond either rail.

The ``ac`` bench starts its operating point in the same way. It sets the same first guess and step
limit, turns the transient fallback off and makes the reading's three attempts, each refused by the
reading's test of the followers' outputs against their inputs. It does not test the followers'
gains. After the third attempt it prints ``ac_error`` and stops without a cutoff, so the cutoff row
fails rather than judge a figure from the false root. The operating point is solved at reltol 1e-5.
At 1e-3, direct iteration from the first guess stopped with the division mirrors' gates, which carry
a few nA, up to 0.3 mV short of the solution, and the cutoff was up to 0.16% higher than the one
that gmin stepping found from no guess. At 1e-4 it was still up to 0.04% higher at ff, and at 1e-5
the two starts agree within 0.0003%. At ss and -40 C direct iteration does not converge within its
2000 steps and gmin stepping solves the point, so that run takes 0.9 s of one core against 0.4 s at
the other points.

The table compares ``signoff sim signoff/lockin.toml ac --corner tt,ss,ff --at temp=-40,85`` on the
deck without a first guess (the old start) with the same command on the new start. The block's
benches run on its schematic until the block is drawn, so the bias in these runs is the schematic,
with or without ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Point
     - Cutoff before
     - Cutoff after
     - Move
   * - tt, -40 C
     - 1014.890 Hz
     - 1014.892 Hz
     - +0.0002%
   * - tt, 85 C
     - 941.177 Hz
     - 941.177 Hz
     - +0.00003%
   * - ss, -40 C
     - 815.635 Hz
     - 815.635 Hz
     - 0
   * - ss, 85 C
     - 773.465 Hz
     - 773.468 Hz
     - +0.0003%
   * - ff, -40 C
     - 1277.240 Hz
     - 1277.241 Hz
     - +0.0001%
   * - ff, 85 C
     - 1162.905 Hz
     - 1162.905 Hz
     - 0

The start was added for a bias resistor 10% shorter, both of its lengths with the same segment
counts, which the tests keep as ``tests/cases/lockin/short_bias.toml``. At ff and -40 C the old
start solved its schematic on the false root, with both outputs at 1.8 V and the mixer outputs at
0.695 V, and gave no cutoff. With the case's extracted bias in place of its schematic bias, the
old start found the right root and gave 1347.9 Hz, so it is the schematic that shows the false
root. The new start gives 1348.8 Hz at its first attempt (1350.2 Hz with the first guess alone at
reltol 1e-3). ``tests/test_lockin_ac.py`` runs the case at that point with ``signoff sim ...
--schematic`` and holds the cutoff within 2% of 1350 Hz, which excludes the committed design's
1277 Hz. It also runs the bench on a behavioural stand-in (``tests/cases/lockin/standin_ac.spice``)
whose followers sit a set offset above their inputs behind a 1 kHz pole. With 0.09 V the bench
reads 1 kHz, and with 0.11 V on OUTP or -0.11 V on OUTN it makes three attempts and gives no
cutoff.

The ``settled`` deck (``benches/lockin_settled.sp``) takes the same reading and then runs the LO at
phase 0 for 1 ms, over five filter time constants at ss and -40 C, and averages the output over the
last eight periods. It is slow, so it is not a sign-off bench. ``python -m
jacketcells.studies.settled SAMPLE`` runs it on the deck that ``signoff sim`` wrote for one sample
of the offset bench, so that it draws the same mismatch, and prints the settled output's difference
from the fast reading at phase 0, referred to the input.

Results on the schematic
------------------------

The figures below are from ``signoff run signoff/lockin.toml`` on the re-sized schematic (364
devices), which holds every row on the schematic until the layout exists. The offset is the mean
and 3 sigma of 40 seeds at each point, and its sigma is given below it.

.. list-table::
   :header-rows: 1

   * - Row
     - tt, -40 C
     - tt, 85 C
     - ss, -40 C
     - ss, 85 C
     - ff, -40 C
     - ff, 85 C
     - Limit
   * - cutoff
     - 1015 Hz
     - 941 Hz
     - 816 Hz
     - 773 Hz
     - 1277 Hz
     - 1163 Hz
     - 700 to 1400 Hz
   * - supply
     - 11.5 uA
     - 12.4 uA
     - 10.4 uA
     - 11.3 uA
     - 12.7 uA
     - 13.6 uA
     - 60 uA
   * - gain
     - 5.03
     - 4.72
     - 5.12
     - 4.92
     - 4.85
     - 4.33
     - 0.5 V/V
   * - tone
     - 56.9 dB
     - 52.0 dB
     - 59.9 dB
     - 54.7 dB
     - 53.9 dB
     - 49.1 dB
     - 40 dB
   * - offset, mean and 3 sigma
     - -1.25 to 1.28 mV
     - -1.28 to 1.30 mV
     - -1.24 to 1.27 mV
     - -1.23 to 1.27 mV
     - -1.29 to 1.31 mV
     - -1.38 to 1.40 mV
     - 2 mV
   * - offset sigma
     - 0.423 mV
     - 0.430 mV
     - 0.418 mV
     - 0.417 mV
     - 0.434 mV
     - 0.463 mV
     -

The offset row holds at every point with 30% to spare at ff and 85 C, and the sigma is under the
0.49 mV that a fresh draw of the layout's extraction needs (review finding R3.3). The mean stays
within 0.02 mV of zero. The cutoff spans 773 to 1277 Hz, a ratio of 1.65, with 10.5% to spare at
the low end and 9.6% at the high end. The supply current is under a quarter of its limit. After a
1 us and a 1 ms supply ramp from a dead circuit the block drew 10.4 to 13.6 uA at ss and ff, -40
and 85 C, the same as its operating point, so the reference started every time. The gain meets its
0.5 V/V more than eight times over, and its spread over 40 seeds at tt and -40 C is 0.054 of its
mean against 0.075. The tone row holds with 9.1 dB to spare. It is about 4 dB lower than on the third
sizing at -40 C and the same at 85 C, which was not studied further. At tt and 27 C, in the first sizing, the mixer's own beat was 7.3 mV
against a 9.2 mV output for the same input at 2 MHz, and the follower took it down by 51 dB more,
5 dB more than a single pole at its cutoff would. In 1 of the 240 offset runs the reading solved
the operating point twice more, because the first two attempts found the false root.

Outside CI, the ``ac`` and ``supply`` benches were run once at the crossings that the
specification's ranges allow, on the re-sized schematic. With ``--corner ss,ff --at vdd=1.62 --at
temp=-40,85`` the cutoff spanned 745 to 1211 Hz and the supply current 9.4 to 12.8 uA. With two
more corners in a scratch configuration, slow transistors with low R and C and fast transistors
with high R and C, at -40 and 85 C, the cutoff spanned 738 to 1320 Hz. Every point held its row.
The low supply lowers the cutoff by about 5% at ss, because the core's current moves with the
supply. Fast transistors with high R and C at 85 C leave 5.4% at the low end, and slow
transistors with low R and C at -40 C leave 6.1% at the high end.

Cost of the benches
-------------------

CI must end within 60 minutes on two cores, and the offset row and its rerun under the quad fault
take 480 runs of the reading. The reading was made cheaper lever by lever, each kept only if, on
seed 1 at each of the six points, the offset stayed within 0.02 mV at the input and the gain
within 0.5% of the four-phase reading that it replaced. The table gives each lever added to those
above it. The cost is the median of five runs of one offset sample at tt and -40 C, one after the
other on one core of this machine while one other single-thread run used another core, on the deck that ``signoff sim`` wrote for
that sample (the grouped schematic). The changes are the worst over the six points. The decks of
each step were made from that sample's deck by editing the reading, outside the repository.

.. list-table::
   :header-rows: 1

   * - Lever
     - One offset run
     - Offset change at the input
     - Gain change
   * - four phases, 16 periods each averaged over the last 8, 2 ns steps, an operating point a
       phase, reltol 1e-4 (the reading replaced)
     - 12.61 s
     -
     -
   * - step capped at 10 ns in place of the 2 ns print step
     - 4.94 s
     - -1.6 uV
     - -0.29%
   * - averages on a uniform 1 ns grid
     - 4.94 s
     - +0.8 uV
     - +0.08%
   * - 9 settling periods and 1 averaging period
     - 3.43 s
     - -0.6 uV
     - -0.07%
   * - three phases of 0, 120 and 240 degrees
     - 2.57 s
     - -0.5 uV
     - +0.08%
   * - one run and one held operating point a sample
     - 2.45 s
     - +3.0 uV
     - -0.09%
   * - reltol 1e-3 in the transient, 1e-4 at the operating point
     - 2.03 s
     - +3.7 uV
     - -0.27%
   * - KLU
     - 1.94 s
     - +3.7 uV
     - -0.27%
   * - the followers' DC gains, which mend the reading (DR5)
     - 1.97 s
     - -5.0 uV
     - -1.68%

The last step is not a cost lever. It carries each follower through its DC gain, which lowers
the gain by 1.5 to 1.7% at every point, the followers' own gain, and it costs one AC point. With
it the reading matches a 1 ms transient within 0.005 mV at the input (DR5, below). The new
reading is 6.4 times cheaper than the old one on the same sample. On the same schematic written
one device a finger (every grouped instance unrolled, 627 devices), which is the count that the
layout will extract, one offset run took 130.3 s with the old reading and 22.6 s with the new one,
one run each on one core without wiring parasitics. That was 3.8 times the 6 s that the CI budget
then allowed a sample after extraction, which led to the re-sizing to 364 devices (Device count)
and to the merged netlist for the Monte Carlo rows (Cost after extraction). The lever table and
these times are from the third sizing. The re-sized reading also takes the held point from the
AC analysis, which drops one operating point a sample.

On the third sizing the other benches cost, one run each on one core: ``ac`` 0.91 s,
``supply`` 3.16 s, ``startup`` 8.42 s (most of it the 1 ms ramp), ``gain`` 1.96 s and ``tone``
3.09 s. The configuration needed about 1130 s of one core, half of it the quad fault's rerun of
the offset row, so about 10 minutes on two cores. On the re-sized schematic ``signoff run
signoff/lockin.toml`` took 6 minutes 45 seconds on eight cores and 35 minutes of processor time,
with nothing else running. The primitives' netlists give each group of equal units one instance
with m and mult, as LVS merges them, and a netlist with one line a unit took ten times as long.
With the bias drawn and its own rows added, ``taskset -c 0,1 bash .ci/run`` on a fresh clone of
commit eff2cee took 1973 s, of which ``signoff run signoff/lockin.toml`` took 1369 s. With the
follower drawn, its own rows and the second filter-capacitor fault added, the same run on a fresh
clone of commit a34fb3e took 1404 s, of which lockin took 997 s (583 s of it the three faults).
With the mixer drawn as well, which adds its DRC, LVS and extraction and no bench, the same run on
a fresh clone of commit 0c7ad6d took 1318 s, of which lockin took 903 s (504 s of it the three
faults).

Cost after extraction
---------------------

The layout will be signed off on its extraction, where every drawn finger is a device and the
wiring adds its resistors and capacitors. ``python -m jacketcells.studies.cost`` measures both
parts of that cost on the re-sized design. It times one offset sample (tt, -40 C, seed 1) on the
grouped schematic and on the same schematic written one device a finger, and a 400 us transient
of the signed-off division mirror (``benches/mirror_transient.sp``) on its unrolled schematic and
on the RC netlist that ``signoff run signoff/prims.toml`` extracted. The runs alternate, one
ngspice thread each, and the table gives the median of five. It was run with ``taskset -c 2,3``
on an otherwise idle machine and took 2 minutes 52 seconds.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - Instances
     - R and C
     - One run
     - Ratio
   * - lock-in offset sample, grouped
     - 364
     - 133
     - 0
     - 2.19 s
     - 1
   * - lock-in offset sample, one device a finger
     - 364
     - 364
     - 0
     - 7.65 s
     - 3.50
   * - division mirror, one device a finger
     - 19
     - 19
     - 0
     - 6.43 s
     - 1
   * - division mirror, RC extraction
     - 19
     - 19
     - 830
     - 14.61 s
     - 2.27

The fingers cost 3.5 times the grouped instances, and the wiring about 2.3 times the fingers, with
KLU. The mirror's times include about 0.7 s of model loading, so its wiring alone costs 2.4
times. Each other bench was timed the same way, on the deck that ``signoff run
signoff/lockin.toml`` wrote, three runs on one core with a script outside the repository: ``ac``
0.51 and 1.20 s, ``supply`` 2.02 and 7.85 s, ``startup`` 10.6 and 37.6 s, ``gain`` 2.99 and
7.28 s and ``tone`` 3.57 and 13.85 s, grouped and one device a finger.

The plan runs the nominal benches on signoff's RC netlist and the Monte Carlo rows (240 offset
runs and the 40 of ``gain_spread``) on the merged netlist, which holds about the grouped
instances plus their coupling capacitors. The estimate below takes the RC netlist at 2.3 times the
fingers, and the merged netlist between the grouped schematic (no cost for its capacitors) and
2.3 times it (as costly as the mirror's whole RC network).

.. list-table::
   :header-rows: 1

   * - Part
     - One core
     - Two cores
     - Eight cores
   * - main run: nominal benches on the RC netlist (760 s of one core) and Monte Carlo rows on
       the merged netlist (580 to 1340 s)
     - 1340 to 2100 s
     - 670 to 1050 s
     - 170 to 260 s
   * - quad fault, 240 offset runs on the merged netlist
     - 460 to 1070 s
     - 460 to 1070 s, on one core
     - 120 to 270 s, on four cores
   * - DRC, LVS, both extractions and the fault's rebuild
     - not measured
     - about 8 minutes in the plan
     - about 8 minutes in the plan
   * - lockin
     -
     - about 27 to 43 minutes
     - about 13 to 17 minutes

Against the plan's 30 minutes for lockin on two cores, the estimate fits only if the merged
netlist's coupling capacitors cost under about a third of the grouped sample, which is the 2.5 s
that review finding R4.1 allows a merged sample. The ``startup`` bench is the largest nominal item
(four runs of 37.6 s one device a finger, about 350 s of one core on the RC netlist), because its
1 ms supply ramp runs the whole block for 1 ms. The merged netlist's sample cost was measured on
the three drawn cells (Netlists for Monte Carlo), and the lockin time itself is measured on the
layout.

Netlists for Monte Carlo
------------------------

signoff's RC extraction of the three drawn cells holds 15,802 wiring resistors and 749 capacitors
beside their 264 devices, and one offset sample with those netlists in place of the schematic's
cells costs 25.8 s against 1.53 s. The offset row and its rerun under the quad fault take 480
samples, so the Monte Carlo rows run on a second netlist of the same layout, which
``jacketcells.layout.merged`` writes and ``make build`` leaves in ``build/merged``.

Magic reads the GDS with the kit's device cells (``sky130_fd_pr__*``) flattened, flattens the
cell's own hierarchy, and extracts it with coupling capacitance and no resistance
(``ext2spice cthresh 0``). ``ext2spice merge conservative`` then joins the fingers of one model,
W and L whose four terminals share nets into one instance with ``M``. Aggressive merging was
tried and refused, because it joined a 2 um and a 1 um finger into one 2 um instance with
``M=1.5``. Magic left every MiM unit of the drawn cells apart. signoff loads the kit's combined
continuous models, in which every device, the MiM capacitor included, scales its mismatch draw by
1/sqrt(w l mult), so the writer sets ``mult`` equal to ``M`` on every merged instance. Without it a
group of fingers would draw the mismatch of one finger. The kit's libs.ref MiM model calls the same
factor ``mf``, which the continuous models do not declare, so an ``mf`` is refused. The writer also
refuses a netlist in which any instance's ``mult`` differs from its ``M``, an ``M`` that is not a
whole number, ports that differ from the schematic's, and any line it cannot read. It ties Magic's
substrate node ``VSUBS`` to ground, as the RC netlist ties its own. The merged netlists hold 12,
43 and 29 instances for the bias, follower and mixer, and the same capacitance as the RC netlists:
646.365, 2063.214 and 2182.803 fF in all, against 646.365, 2063.210 and 2182.803 fF, by
``python -m jacketcells.measure.netcap``. Shorted dummies carry their node's whole diffusion area
on their group, which is held at zero bias by the dummy itself.

A cell has one netlist in signoff, so a wrapper cell carries the merged one: ``NAME_mc`` places one
instance of the cell and copies its labels and pin shapes (``merged wrap``). Its schematic is the
cell's own under the wrapper's name, so that a testbench probes the same nets (``xdut.outa``) on
the schematic as on the merged netlist, where they lie at the wrapper's top level. Its configuration
entry gives the merged netlist as ``extracted``. signoff matches that netlist against the wrapper's
schematic and checks its capacitance. ``signoff/prims.toml`` does this for the 1:16 tail mirror,
whose Monte Carlo row ``mirror_mismatch_merged`` runs on the merged netlist beside
``mirror_mismatch`` on the RC netlist. ``signoff/lockin.toml`` runs the lock-in's offset and
``gain_spread`` rows on ``lockin_mc``, the wrapper of the whole block (Results after extraction).

Every lock-in fault that patches the design file is rebuilt by ``make views``, CI's own build,
which redraws the layouts and writes the merged netlists before it copies the views into
``cells/`` (review finding R4.2). ``tests/test_faults.py`` applies the quad fault to a copy of
the design file, draws the faulted mixer, extracts it merged, and finds the two 2.5 um fingers as
one instance of their own beside the three quad devices of 5 um.

``python -m jacketcells.studies.merged CASE`` compares the two netlists of the same layout. It
runs ``signoff sim ... --schematic`` for each bench, replaces the case's cells in each run's deck
with signoff's RC netlist (``signoff extract``) and with the merged netlist, and reruns both. The
primitives and the bias and follower run their own benches, and the mixer (case ``mixer``) and all
three cells (case ``cells``) run the block's offset, gain and ac benches with the other cells left
as the schematic. The whole block (case ``block``) runs the same benches with signoff's RC netlist
of ``lockin`` and the merged netlist in place of the whole block and of its wrapper
``lockin_mc``, whose netlists are those of ``lockin`` renamed. The figures below are from one run
of each case at commit f381105, 130 samples and six workers, and for the whole block at commit
6376927 with eight workers (1070 s).

.. list-table:: tt, 27 C, mismatch off
   :header-rows: 1

   * - Case
     - Figure
     - RC netlist
     - Merged netlist
     - Difference
     - Limit
   * - 1:16 mirror
     - ratio error at the input, through gm/I
     - -0.4034 mV
     - -0.3758 mV
     - +0.0276 mV
     - 0.02 mV, missed
   * - pair
     - offset
     - -0.0007 mV
     - 0.0000 mV
     - +0.0007 mV
     - 0.02 mV
   * - bias
     - unit current
     - 0.171481 uA
     - 0.171688 uA
     - +0.12%
     - 1%
   * - follower
     - offset
     - 2.2895 mV
     - 2.2878 mV
     - -0.0017 mV
     - 0.02 mV
   * - follower
     - cutoff
     - 953.04 Hz
     - 954.22 Hz
     - +0.12%
     - 1%
   * - mixer in the block
     - offset
     - -0.0020 mV
     - +0.0012 mV
     - +0.0033 mV
     - 0.02 mV
   * - mixer in the block
     - gain
     - 4.4370
     - 4.4496
     - +0.28%
     - 1%
   * - mixer in the block
     - cutoff
     - 1031.2 Hz
     - 1031.1 Hz
     - -0.01%
     - 1%
   * - three cells in the block
     - offset
     - -0.0019 mV
     - +0.0013 mV
     - +0.0033 mV
     - 0.02 mV
   * - three cells in the block
     - gain
     - 4.4353
     - 4.4492
     - +0.31%
     - 1%
   * - three cells in the block
     - cutoff
     - 953.22 Hz
     - 954.87 Hz
     - +0.17%
     - 1%
   * - whole block
     - offset
     - -0.0065 mV
     - +0.0014 mV
     - +0.0079 mV
     - 0.02 mV
   * - whole block
     - gain
     - 4.4357
     - 4.4488
     - +0.29%
     - 1%
   * - whole block
     - cutoff
     - 952.57 Hz
     - 954.59 Hz
     - +0.21%
     - 1%

The mirror misses the 0.02 mV by 0.0076 mV. Its 8 uA output runs through the source rail's wiring
resistance, which the merged netlist leaves out: with every wiring resistor of the RC netlist set
to 1 mohm, the RC netlist reads -0.4475% against -0.4471% merged. The tail current is common to
both sides of the mixer, so this moves no offset, and the block's offset agrees within 0.0033 mV.

.. list-table:: tt, -40 C, 130 seeds on each netlist
   :header-rows: 1

   * - Case
     - Figure
     - RC sigma
     - Merged sigma
     - Merged over RC
   * - 1:16 mirror
     - ratio error
     - 2.304%
     - 2.398%
     - +4.1%
   * - pair
     - offset
     - 1.313 mV
     - 1.525 mV
     - +16.1%
   * - bias
     - unit current
     - 0.00677 uA
     - 0.00761 uA
     - +12.4%
   * - follower
     - offset
     - 1.363 mV
     - 1.368 mV
     - +0.3%
   * - mixer in the block
     - offset
     - 0.465 mV
     - 0.449 mV
     - -3.5%, 129 seeds
   * - three cells in the block
     - offset
     - 0.489 mV
     - 0.492 mV
     - +0.7%, 128 seeds
   * - whole block
     - offset
     - 0.547 mV
     - 0.472 mV
     - -13.7%

Every sigma agrees within the 30% allowed. For the whole block the two draws differ by 13.7%, about
1.6 standard deviations of the ratio of two independent 130-sample sigmas, because the netlists
order their devices differently and so draw different mismatch. Taken together the two put the
block's sigma at tt and -40 C at about 0.51 mV, above the 0.432 mV of signoff's 40 seeds there and
the 0.49 mV that the sizing aimed at, which is the same finding as at ff and 85 C (Results after
extraction). Three samples gave no offset, because the reading
found no operating point with both followers at their inputs after its three attempts: seed 81
with the merged mixer, and seeds 88 and 130 with the RC netlists of the three cells. The same
failure of the reading was seen once on the schematic under the quad fault. The whole block's
offset row met it too, in 3 of 240 samples, and the quad fault in 6. Setting the operating point's
first guess at the followers' inputs (OUTA and OUTB) as well as at their outputs solved all nine
at the first attempt, and the reading now does so. DR5's settled comparison has not been run on
the merged netlist of the whole block yet.

The cost of one run alone is the median of three, on one core of an otherwise idle machine
(``taskset -c 3``), on the decks that the study wrote.

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic
     - Mixer RC
     - Mixer merged
     - Three cells RC
     - Three cells merged
   * - offset
     - 1.53 s
     - 8.75 s
     - 1.51 s
     - 25.80 s
     - 1.37 s
   * - gain
     -
     - 8.87 s
     - 1.37 s
     - 23.16 s
     - 1.35 s
   * - ac
     -
     - 1.36 s
     - 0.34 s
     - 2.57 s
     - 0.33 s

A merged sample costs about what the schematic's does, well under the 2.5 s that review finding
R4.1 allows, and an RC sample 17 times as much.

With these costs the lockin configuration can be estimated for the whole block on two cores,
counted as the plan counts it: half the main run's core-seconds, then the quad fault on one core.
The main run's nominal benches on the RC netlist take ac, gain, supply, tone and the systematic
offset at six points and start-up at four. ac, gain and offset are measured above (2.6, 23.2 and
25.8 s). supply, tone and start-up were not run on the RC netlists, so their grouped schematic
costs of Cost after extraction (2.02, 3.57 and 10.6 s) are scaled by 8 to 17, the range of the
gain's and the offset's ratios, which gives 920 to 1600 s of one core. The Monte Carlo rows, 246
offset runs and 41 gain runs on the merged netlist, take about 390 s. That is 660 to 1000 s on two
cores. The quad fault's 246 offset runs on the merged netlist take about 340 s on one core after
its rebuild. The CI run of commit f381105 on two cores (``taskset -c 0,1 bash .ci/run`` on a fresh
clone) took 1034 s in all and 669 s for lockin, of which DRC, LVS and extraction of the three
cells took 63 s and the three faults 398 s. Allowing three times those 63 s for the whole block and
its wrapper, lockin would take about 21 to 26 minutes on two cores against the plan's 30, and CI
about 27 to 32 minutes. The whole block's wiring between the cells is not in these figures. The
whole block as drawn took 26.1 and 34.6 minutes (Cost of the whole block).

Bias layout
-----------

The bias cell is the first sub-block that is drawn. The generator that writes its netlist also
writes its Magic script and pin view from ``designs/lockin.toml``, so a change of the design file
changes both views. ``make build`` runs
``python -m jacketcells.blocks.lockin designs/lockin.toml --out build/cells --layout build/layout``,
which writes ``lockin_bias.tcl`` and ``lockin_bias.pins.json`` beside the netlists and runs Magic
on the mirror primitive and then on the bias. ``cells/`` holds the committed copies, and signoff
holds them equal to fresh ones.

.. figure:: lockin_bias.png

   The bias cell, drawn from ``build/layout/lockin_bias.gds`` by
   ``python -m jacketcells.picture build/layout/lockin_bias.gds doc/lockin_bias.png``.

The cell has two rows of groups that face one routing channel. The lower row is placed upside
down, so that the lower sides of its rings face the channel as well.

.. list-table::
   :header-rows: 1

   * - Row
     - Group
     - Ring
   * - upper
     - the core, ten 30/5 fingers in the order 2212222122 (M1's two fingers among M2's eight)
     - n-tap in an n-well on VDD
   * - upper
     - res_xhigh_po, five segments of 17.50 um at 1.41 um
     - p-tap
   * - upper
     - n-diffusion resistor, forty segments of 26.18 um at 0.5 um
     - p-tap
   * - lower
     - the NMOS 1:1 mirror primitive, placed from its own cell
     - p-tap (its own)
   * - lower
     - start-up NMOS, the sense and kick devices
     - p-tap
   * - lower
     - start-up PMOS, the three pull-up devices in series
     - n-tap in an n-well on VDD

Devices that are not a primitive are drawn one finger each by Magic's generator, with their sources
and drains run on metal1 to metal2 rails under the row and their gates to rails over it. A tap
column stands between neighbouring devices, because the middle of a 30 um finger lies more than
15 um from the ring, which Magic's latch-up rule (LU.3) flagged on the first draw. Each net is one
metal3 trunk in the channel (0.5 um wide on a 1 um pitch) with metal2 branches (0.4 um on a 0.8 um
pitch) to its pins. A branch reaches a rail by a stub at the rail's own height from its end, and a
ring by a via from straight below or above. PG, VDD and VSS are labelled on their trunks.

``signoff run signoff/lockin.toml`` gave these figures for the cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 137.9 x 59.4 um, 8195.3 um2, with the ports' trunks run to both edges (127.9 x 59.3 um
       and 7608.5 um2 before)
   * - DRC, Magic's full rules and the KLayout deck
     - no violation
   * - LVS
     - 12 devices and 3 ports match, after parallel fingers are merged and the dummies dropped
   * - devices after extraction
     - 25, the same as the flattened schematic (10 core fingers, 8 in the mirror with its 4
       dummies, 5 start-up devices and the 2 resistors)
   * - wiring in the RC netlist
     - 1126 resistors and 88 capacitors
   * - ``signoff extract signoff/lockin.toml lockin_bias``
     - 12.4 s wall time

Magic extracts each snaked resistor as one device whose l is the centre line less one w for each
bend, n L + (n - 1)(s - w) + 2 c, where s is the gap between segments (0.48 um for the poly and
0.30 um for the diffusion) and c the generator's end clearance (0.52 and 0.22 um). The poly's
extracted l carries 0.16 um more from Magic's tech file. The segments are sized so that the
extraction gives the design's l, and the schematic names the model that Magic extracts
(``sky130_fd_pr__res_xhigh_po_1p41``). Since the generator draws the bends, LVS compares the
lengths within its 1%.

The resistor sets the unit current and so the cutoff. The table compares the extracted resistors
with a hand figure from the kit's own values at tt and 27 C, and with ngspice on the two extracted
lines with 100 nA through them.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Extracted l
     - Hand figure
     - ngspice
   * - res_xhigh_po, 1.41 um
     - 84.98 um
     - 2000 ohm/sq x 84.98 / 1.41 = 120.539 kohm, plus 232.4 ohm of end contacts:
       120.771 kohm
     - 120.770 kohm
   * - n-diffusion, 0.5 um
     - 1039.84 um
     - 120 ohm/sq x 1039.84 / 0.517 (the model widens it by 17 nm) x (1 - 3 x 1.422e-3) (its
       nominal temperature is 30 C): 240.325 kohm
     - 240.326 kohm
   * - in series
     -
     - 361.10 kohm
     - 361.10 kohm

The hand sizing's 370 kohm takes the sheet values alone, without the diffusion's widening.

Two rows of the project's own judge the extracted bias alone (``benches/bias_unit.sp``). The bench
loads it with one bias unit whose drain is held at 1.2 V, where the followers' tails sit at tt and
27 C. The cutoff follows the unit current, and the upper limits are 1400 Hz times the schematic's
current per hertz at ff, one row at each temperature (the current rises with temperature while
the cutoff falls). The lower limits were 700 Hz times that at ss with the follower's first units of
16.8 um, and they are kept, since the smaller units of the extracted follower would allow lower
ones. A 10% change of the bias resistor moved the
cutoff by only 0.45 to 0.58 of the current's change in a scratch run of the ``ac`` bench, so the
limits are on the safe side. The operating point is solved by Newton's iteration alone with up to
2000 steps, because on the extracted bias the default 100 steps were not enough at ss and -40 C,
and ngspice's transient fallback then read -0.94 uA.

.. list-table::
   :header-rows: 1

   * - Unit current
     - -40 C
     - 27 C
     - 85 C
   * - tt, extracted
     - 0.1655 uA
     - 0.1715 uA
     - 0.1782 uA
   * - tt, schematic
     - 0.1657 uA
     - 0.1717 uA
     - 0.1784 uA
   * - ss, extracted
     - 0.1500 uA
     - 0.1562 uA
     - 0.1632 uA
   * - ff, extracted
     - 0.1829 uA
     - 0.1892 uA
     - 0.1971 uA
   * - limits
     - 0.129 to 0.187 uA
     -
     - 0.148 to 0.222 uA

The extracted bias gives 0.1% less current than the schematic at every point (0.17148 against
0.17166 uA at tt and 27 C, ``signoff sim signoff/lockin.toml bias_unit`` with and without
``--schematic``). From a dead supply ramped in 1 us and in 1 ms (``benches/bias_startup.sp``), the
extracted bias reached the same current as its operating point at ss and ff, -40 and 85 C, which
the start-up rows hold to at least 0.1 uA. With the kick device removed in a scratch copy of the
schematic, the unit carried about 1e-6 uA after the ramps, so the rows catch a reference that does
not start.

On the extracted bias one run of ``bias_unit`` takes 0.49 s and one of ``bias_startup`` 8.8 s of
one core (median of three, on the decks that ``signoff sim`` wrote at tt and 27 C and at ss and
-40 C), so the 10 runs of the two rows cost about 38 s of one core in CI.

Follower layout
---------------

The follower is drawn by the same generator as its netlist, with the bias cell's placement and
routing, and ``make build`` writes ``lockin_filter.tcl`` and ``lockin_filter.pins.json`` beside the
netlists. It places the split pair, the two division mirrors and the top mirror as the primitives'
own cells and draws the tails, the two resistors and the capacitor itself.

.. figure:: lockin_filter.png

   The follower, drawn from ``build/layout/lockin_filter.gds`` by
   ``python -m jacketcells.picture build/layout/lockin_filter.gds doc/lockin_filter.png``.

.. list-table::
   :header-rows: 1

   * - Row, from the bottom
     - Contents
     - Ring
   * - 1
     - division mirror XDA (DA to OUT), upside down
     - p-tap (its own)
   * - 2
     - res_xhigh_po (twelve segments of 1.41 um), division mirror XDB (DB to OB), n-diffusion
       resistor (28 segments of 0.5 um), the two resistors drawn equally wide
     - p-tap, each its own
   * - 3
     - tail XUA, the split input pair, tail XUB, all three upside down and XUB also turned left to
       right
     - n-tap in an n-well on VDD, each its own
   * - 4
     - the 1:1 top mirror
     - n-tap in an n-well on VDD (its own)
   * - 5
     - 16 MiM units in one row, top plates (metal4) on OUT and bottom plates on VSS
     - none

The two halves are wired alike where the cells allow it. Both tails are one cell of two 30/5
fingers, placed as mirror images about the pair's centre. The pair holds both halves in one cell
and balances them by its own rails. The division mirrors are one cell, stacked on the same axis as
mirror images about the channel between them, which keeps them close and their VSS rings on one
trunk. The stack makes DA's branch longer than DB's by the height of the upper row, since XDA sits
one row further from the pair. A side-by-side placement would have mirrored DA and DB exactly but
made the follower 660 um wide and put the two mirrors 330 um apart. The resistors flank the
upper mirror and are drawn equally wide (24.89 um), so that both mirrors stay on the block's axis.
The unit row's bottom plates abut on metal3 and drop to a metal2 rail under the row. Its top
plates rise on metal4 to a stack of metal4, metal3 and metal2 over the row, which stays 1.4 um
clear of the capm, over Magic's 1.34 um for unrelated metal3 (capm.11). IN has one pin, on the pair, and its short trunk carries the
label that the whole block will route to.

``signoff run signoff/lockin.toml`` gave these figures for the cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 401.5 x 115.8 um, 46,497 um2, with the joined ports' trunks run to the right edge (397.8 x
       115.8 um and 46,070 um2 before)
   * - DRC, Magic's full rules and the KLayout deck
     - no violation
   * - LVS
     - 44 devices and 5 ports match, after parallel fingers are merged and the dummies dropped
   * - devices after extraction
     - 100: the pair's 32 fingers of 5/5 (eight of them dummies), the tails' four 30/5 fingers,
       38 NMOS units in the two division mirrors, 8 PMOS units in the top mirror, the 2
       resistors and the 16 MiM units
   * - wiring in the RC netlist
     - 5830 resistors and 385 capacitors, 2063 fF in all (``wiring_fF``)

The table gives the extracted capacitance on each half and on the output, from
``python -m jacketcells.measure.netcap`` on the RC netlist that signoff simulates
(``build/signoff/lockin/netlists/lockin_filter.spice``). Its sum over every capacitor of the
netlist, 2063.210 fF, equals signoff's ``wiring_fF`` of 2063.214 fF. The split pair's dummies
were flipped in turn with the mixer's layout (Mixer layout), which moved the wiring by 1 fF and
none of the figures below at the digits given.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Of which to VSS
     - Partner
     - Wiring
     - Of which to VSS
   * - DA
     - 237.4 fF
     - 147.1 fF
     - DB
     - 234.9 fF
     - 143.8 fF
   * - SA
     - 105.8 fF
     - 14.6 fF
     - SB
     - 107.3 fF
     - 15.9 fF
   * - OUT
     - 693.3 fF
     - 578.5 fF
     -
     -
     -

DA and DB differ by 2.5 fF (1.1%) and SA and SB by 1.5 fF (1.4%). Both differences are far below
the nodes' own device capacitance (each division diode holds 14 gates of 4/16 um, several pF), so
they move no pole measurably, and at DC they have no effect. SA and SB also differ because the
degeneration is res_xhigh_po on SA's side and n-diffusion on SB's.

OUT carries 693 fF of wiring against its 8.64 pF of MiM units. Most of it is the units' own edges.
Magic, run on one 16.8 um unit alone in a scratch folder, extracted 25.58 fF between the plates
beside the device, 0.381 fF per um of perimeter, which gives 396.6 fF for the 16 units of 16.28
um. The kit's MiM model already holds a perimeter term of about 0.19 fF per um (``cpmimc``), so
the extraction may count part of the edge twice. The other 182 fF to VSS are the output's trunks,
rails and plate stack. This wiring lowered the follower's cutoff by 6.6 to 8.4% against the
schematic with the first units of 16.8 um (723.7 to 1165.9 Hz), which left 3.4% above 700 Hz at
ss and 85 C. The units were therefore re-sized to 16.28 um, which centres the extracted cutoff
in the window. If the edge is counted twice, the true cutoff is about 4% higher than the
extracted one, and still inside the window.

Three rows of the project's own judge the extracted follower alone (``benches/lockin_follower.sp``).
The bench feeds it from the bias cell (the bias's extraction is placed beside it) and holds IN at
0.70 V, within 17 mV of where the mixer outputs sit at the six points. The operating point is
started as in the ``ac`` bench. The offset rows hold the schematic's values with 0.05 mV to spare
either way. An offset that both followers share cancels in the differential output, and 0.05 mV
in one follower alone reaches the mixer input as 0.012 mV, an eighth of what the block's own
systematic offset may take. The cutoff row holds the follower to the block's window, because its
pole sets the block's cutoff (on the schematic the two agree within 0.3%).

.. list-table::
   :header-rows: 1

   * - Point
     - Offset, extracted
     - Offset, schematic
     - Cutoff, extracted
     - Cutoff, schematic
   * - tt, -40 C
     - 1.006 mV
     - 1.005 mV
     - 1000.9 Hz
     - 1083.5 Hz
   * - tt, 85 C
     - 3.148 mV
     - 3.144 mV
     - 929.5 Hz
     - 1005.4 Hz
   * - ss, -40 C
     - 0.942 mV
     - 0.941 mV
     - 813.2 Hz
     - 872.0 Hz
   * - ss, 85 C
     - 3.041 mV
     - 3.036 mV
     - 771.4 Hz
     - 826.8 Hz
   * - ff, -40 C
     - 1.069 mV
     - 1.068 mV
     - 1244.1 Hz
     - 1361.9 Hz
   * - ff, 85 C
     - 3.265 mV
     - 3.261 mV
     - 1135.1 Hz
     - 1241.7 Hz
   * - limits
     - 0.89 to 1.12 mV at -40 C, 2.98 to 3.31 mV at 85 C
     -
     - 700 to 1400 Hz
     -

The extracted values come from ``signoff run signoff/lockin.toml``, and the schematic's from
``signoff sim signoff/lockin.toml follower --schematic``. The offset is the follower's own loss of
loop gain at a 0.70 V input (its DC gain is 0.990), so it rises with temperature and cancels
between the two followers. On the schematic of the whole block, the units of 16.28 um give a
cutoff of 825.7 to 1366.0 Hz, 2.4% under the upper limit at ff and -40 C. That row moves to the
extracted block once it is drawn, where the follower's wiring brings it down by about 8%.

The filter-capacitor fault (``tests/faults/filter_cap_half.patch``) halves the units in the design
file, so both views lose them: its build rebuilds the netlists and the layouts. The faulted
follower, rebuilt in a scratch copy with 8 units, passed DRC and LVS (36 devices and 5 ports). In
``signoff run signoff/lockin.toml`` the fault was caught twice. The block's cutoff row, still on
the schematic, read 1746 to 2923 Hz, and the follower's own row on the faulted extraction read
1598 to 2587 Hz, both outside the window at all six points.

On the extracted follower one run of the ``follower`` bench takes 1.6 to 1.9 s of one core (the
decks that ``signoff run signoff/lockin.toml`` wrote at tt and -40 C, ss and 85 C and ff and -40 C,
each run once with ngspice and signoff's own ``.spiceinit``). Its 6 runs serve all three rows, so
they and the fault's 6 cost under 25 s of one core in CI.

Mixer layout
------------

The mixer is drawn by the same generator as its netlist, with the follower's placement and
routing, and ``make build`` writes ``lockin_mixer.tcl`` and ``lockin_mixer.pins.json`` beside the
netlists. It places the input pair, the two quad pairs, the load pair, the tail mirror, its
reference and the two bleed sinks as the primitives' own cells, and draws the three bias units
and the two halves of the cross capacitor itself. The cell is symmetric about its vertical axis:
INP and INN, QA and QB, OUTA and OUTB are mirror images, and LOP and LON are each their own
mirror image (design review, finding R3.2).

.. figure:: lockin_mixer.png

   The mixer, drawn from ``build/layout/lockin_mixer.gds`` by
   ``python -m jacketcells.picture build/layout/lockin_mixer.gds doc/lockin_mixer.png``.

.. list-table::
   :header-rows: 1

   * - Row, from the bottom
     - Contents
     - Ring
   * - 1
     - bleed sinks XBA (to OUTA) and XBB (to OUTB), mirror images, both upside down
     - p-tap, each its own
   * - 2
     - capacitor half XCA (top plates on OUTA, bottom plates on OUTB), the load pair XL on the
       axis, capacitor half XCB (XCA mirrored, top plates on OUTB)
     - p-tap around the load; none around the capacitor
   * - 3
     - the input pair XIN on the axis (ABBA over BAAB)
     - n-tap in an n-well on VDD
   * - 4
     - quad pairs XQA (from QA) and XQB (from QB), mirror images, both upside down, so that their
       LO rails face the channel over them
     - n-tap in an n-well on VDD, each its own
   * - 5
     - the 1:16 tail mirror on the axis
     - n-tap in an n-well on VDD
   * - 6
     - the 1:3 tail reference on the axis
     - p-tap
   * - 7
     - bias units XUA (to the bleed sinks' reference), XUT (to the tail) on the axis and XUB
       (XUA mirrored)
     - n-tap in an n-well on VDD, each its own

The netlist writes the second quad pair from QB with OUTB first (``XQB OUTB OUTA LOP LON QB``),
which is the same circuit as before. Both quad pairs then take LOP on their A devices, and
swapping QA with QB and OUTA with OUTB maps XQA onto XQB, so the layout draws XQB as XQA's mirror
image: the device from QA to OUTA under LOP faces the one from QB to OUTB under LOP. The design
file's four widths keep their meaning (QA to OUTA, QA to OUTB, QB to OUTA, QB to OUTB). The
kit draws its mismatch in the order of the devices, so the rewritten line is a fresh draw of the
schematic's offset samples (design review, finding R3.3). On that draw the offset row, still on
the schematic, has a sigma of 0.42 to 0.47 mV and a worst mean and 3 sigma of 1.41 mV at ff and
85 C, against 0.42 to 0.46 mV and 1.40 mV before (``signoff run signoff/lockin.toml``).

The floorplan is centred on a track grid that is its own mirror image, so that mirrored pins are
reached by mirrored branches. The rails of each quad pair leave it outward, except the two LO
rails, which leave into the 6 um gap between the pairs and rise into the channel over the quad.
There LOP and LON run alone, each between two tracks of VSS that run past both ends, where
jumpers join them. The trunks of OUTA and OUTB also run between tracks of VSS, so that each sees
VSS on both sides and the nets above them (TAIL, QA, QB, INP, INN) touch neither output more than
the other. VSS and VDD each have a trunk in every channel that one of their rings faces, and VSS
in both shielded channels too, joined by risers on the outermost tracks at both sides of the cell. TAIL is reached from both ends of
the input pair's source rail, and QA and QB, and INP and INN, each share one track. The input
pair's G2 rail (INN) lies 5.7 um lower than its G1 rail (INP), so INN's branch is 7.3 um longer.
INP's trunk therefore runs on by 4 um at its outer end, a length found by extraction. Matching
the wire length instead (7.9 um) overshot, INP then carrying 0.55 fF more than INN. Both
lengths carry INP's trunk past TAIL's left end, which moves INP and INN two tracks down, under
TAIL, QA and QB, and shortens both their branches, so the length that balances them could not be
read from the drawing alone.

``signoff run signoff/lockin.toml`` gave these figures for the cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 800.0 x 130.5 um, 104,390 um2, with the joined ports' trunks run to the edges (799.0 x
       130.5 um and 104,258 um2 before)
   * - DRC, Magic's full rules and the KLayout deck
     - no violation
   * - LVS
     - 33 devices and 9 ports match, after parallel fingers are merged and the dummies dropped
   * - devices after extraction
     - 139: the input pair's 24 fingers (8 of them dummies), the quad's 16 (8 dummies), the load
       pair's 8 (4 dummies), the tail mirror's 21 units (4 dummies), the reference's 12 (its four
       units as two 2 um fingers each, and 4 dummies), the bleed sinks' 46 (8 dummies), the bias
       units' six 30/5 fingers and the 6 MiM units
   * - wiring in the RC netlist
     - 8846 resistors and 276 capacitors, 2183 fF in all (``wiring_fF``)

The table gives the capacitance of each half against its mirror image, and the coupling of each
LO net to the nodes where it would make offset, from ``python -m jacketcells.measure.netcap`` on
the RC netlist that signoff simulates (``build/signoff/lockin/netlists/lockin_mixer.spice``). Its
sum over every capacitor of the netlist, 2182.80 fF, equals signoff's ``wiring_fF``.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Partner
     - Wiring
     - Difference
     - Allowed (1% or 0.5 fF)
   * - QA
     - 43.705 fF
     - QB
     - 43.844 fF
     - 0.139 fF
     - 0.5 fF
   * - OUTA
     - 432.776 fF
     - OUTB
     - 433.339 fF
     - 0.563 fF (0.13%)
     - 4.33 fF
   * - INP
     - 29.349 fF
     - INN
     - 29.267 fF
     - 0.082 fF
     - 0.5 fF

.. list-table::
   :header-rows: 1

   * - Coupling
     - to QA
     - to QB
     - to OUTA
     - to OUTB
   * - LOP
     - 0.433 fF
     - 0.433 fF
     - 0.734 fF
     - 0.734 fF
   * - LON
     - 0.426 fF
     - 0.426 fF
     - 0.715 fF
     - 0.715 fF

Each LO net couples to QA and to QB equally to the printed 0.001 fF, and to OUTA and to OUTB
likewise, against the 0.1 fF that would spend a tenth of ``offset_systematic``. Neither LO net
touches INP or INN (0.000 fF). LOP and LON differ from each other (8.64 and 8.92 fF), which the
circuit allows, because each drives both quad pairs alike.

Four draws came before this one, each extracted by ``signoff run signoff/lockin.toml --only
drc,lvs,pex`` and read with ``netcap`` as above.

1. TAIL was reached from one end of the input pair, OUTA and OUTB ran side by side with no shield,
   and the pair primitive had its old dummies. QA and QB differed by 0.89 fF, OUTA and OUTB by
   5.5 fF and INP and INN by 0.78 fF. Extracting the load pair alone in a scratch folder (Magic
   with signoff's own extraction script) showed that most of the output difference was inside
   it: 2.8 fF more from D1 than from D2 to B, and 2.6 fF more from G1 than from G2. Every dummy
   shorted its gate, source and drain with a metal1 plate over its top, and with 1.32 um fingers
   the rails stand taller than the diffusion, so those plates lay under D1 and G1 only. The pair
   primitive now flips every other dummy from each row end. That brought the load pair to
   0.06 fF between its drains and 0.47 fF between its gates, and left the input pair, the quad
   pair and the example pair within 0.06 fF between their halves, as before.
2. With those dummies, TAIL reached from both ends and QA and QB, and INP and INN, on shared
   tracks, QA and QB came within 0.08 fF. OUTA and OUTB were 0.79% apart, with TAIL's trunk
   coupling 6.8 fF to OUTB, on the track beside it, and 0.4 fF to OUTA. INP and INN were 0.58 fF
   apart.
3. Shielding the outputs brought them within 0.55 fF and their coupling to TAIL within 0.06 fF.
   INP and INN stayed 0.56 fF apart.
4. INP's trunk lengthened by the difference in branch length (7.9 um) put INP 0.55 fF above INN.

The quad fault (``tests/faults/quad_half_width.patch``) narrows the device from QA to OUTA in the
design file, and its build rebuilds the netlists and the layouts. In a scratch copy with the
patch applied, the rebuilt mixer holds the half-width pair cell as XQA and the clean one as XQB,
and ``signoff run signoff/lockin.toml --only drc,lvs`` passed it (no violation, 33 devices and 9
ports). The fault is still judged on the schematic's offset row, where it is not caught
(``signoff/pending``). In that run one of its 240 samples (ff, 85 C, seed 31) gave no value: the
reading's first two attempts found the follower's false root and the third, source stepping
alone, did not converge.

Whole block layout
------------------

The whole block, ``lockin``, is drawn by the same generator as its netlist and placed in two rows.
The mixer stands at the centre on the block's vertical axis, with the followers to its left (XFP)
and right (XFN). XFN is the same cell as XFP, mirrored left to right, so both followers and their
wiring are mirror images. The bias (XB) stands under the mixer, centred on the axis. The floorplan's
width is an even number of branch pitches, so that a track and its mirror image are both on the
grid.

.. figure:: lockin.png

   The whole block, drawn from ``build/layout/lockin.gds`` by
   ``python -m jacketcells.picture build/layout/lockin.gds doc/lockin.png``.

The block joins five nets, all in the one channel between the rows. VDD and VSS run as straps
three tracks wide (2.5 um of metal3), PG on one trunk between them, and OUTA and OUTB on one track
as mirror images. Each sub-block runs the trunks of the nets that the block joins to its own
edges:

.. list-table::
   :header-rows: 1

   * - Cell
     - Trunks run to the left edge
     - Trunks run to the right edge
   * - mixer
     - OUTA, PG, VDD, VSS
     - OUTB, PG, VDD, VSS
   * - follower
     -
     - IN, PG, VDD, VSS (in XFN the left edge, which faces the mixer)
   * - bias
     - PG, VDD, VSS
     - PG, VDD, VSS

The block reaches each such trunk by a metal3 stub from the cell's edge to a metal2 branch in the
gap beside the cell, and from there into the channel. A metal3 pin that does not reach an edge of
its cell is refused, because a stub to it would cross the cell. The mixer's inputs and LO and the
followers' outputs are not routed at this level. INP, INN, LOP and LON are labelled as ports on
the mixer's own trunks at its centre, and OUTP and OUTN on the followers' output trunks, each over
a copy of the trunk's metal3 in the top cell. OUTA and OUTB are labelled on their trunks in the top
cell as well, without being ports, because the benches probe them and under a layout fault only
top-cell labels reach the extracted netlist.

PG reaches the bias, the mixer and both followers on one trunk, which runs under the mixer and
nowhere near LOP and LON. The LO enters the mixer at its centre, in the channel over the quad,
between tracks of VSS. The top-level wiring of PG, VDD and VSS is its own mirror image, and that of
OUTB is OUTA's, except that the mixer's bundle holds OUTB one track pair (2 um) higher than OUTA,
so OUTB's branch in the gap is 2 um longer. In signoff's RC netlist of the block
(``python -m jacketcells.measure.netcap build/signoff/lockin/netlists/lockin.spice OUTA OUTB XM_QA
XM_QB LOP LON``) OUTA carries 531.6 fF and OUTB 532.3 fF, QA 43.71 fF and QB 43.85 fF, and each
of the four couples to LOP and to LON alike (0.734 and 0.715 fF from each output, 0.433 and
0.426 fF from each tail node). The LO's coupling, which review finding R3.2 prices at 0.1 mV a
femtofarad of difference between QA and QB, is therefore equal on both sides to the 0.001 fF that
the command prints.

The straps carry the whole block's 10.4 to 13.6 uA. End to end each strap is about 820 um of 2.5 um
metal3, 15 ohm at the kit's 47 mohm a square, and a branch to a cell is at most 60 um of 0.4 um
metal2, 19 ohm at 125 mohm a square. With the whole supply current along half a strap and a
branch, the drop is under 0.4 mV, and it falls alike on both halves of the block, which are mirror
images.

Magic's runs write every cell that they place back to its ``.mag`` file. A device cell that the
follower's run wrote came back 5 nm off in the whole block's run, and DRC found 2,532 poly contacts
too near P-diffusion in the followers. The whole block therefore reads its three sub-blocks from
the GDS that their own runs wrote (``gds readonly true``), and an XOR of each sub-block against
the whole block's copy of it, with the klayout module, found no difference.

The sub-blocks' sizes changed when their trunks were run to their edges. The tables under Bias
layout, Follower layout and Mixer layout give the sizes that ``signoff run signoff/lockin.toml``
reports now. Their other figures are from the runs that first signed each cell off.

``signoff run signoff/lockin.toml`` gave these figures for the whole block.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 1626.9 x 199.8 um, 325,030 um2, 32 times the area row's 10,000 um2
   * - DRC, Magic's full rules and the KLayout deck
     - no violation
   * - LVS
     - passed, with the eight ports
   * - devices after extraction
     - 364, the same as the flattened schematic
   * - wiring in the RC netlist
     - 27,110 resistors and 1,084 capacitors
   * - merged netlist (``lockin_mc``)
     - 123 instances

Results after extraction
------------------------

Every row of the lock-in is judged after extraction. The nominal benches simulate signoff's RC
netlist of ``lockin``, and the offset and gain spread rows the merged netlist that ``lockin_mc``
carries. The figures below are from ``signoff run signoff/lockin.toml`` on commit 892a958, which
ended in SIGNOFF PASS in 575 s on eight cores. Each entry gives the figure after extraction
and, in parentheses, the schematic's from Results on the schematic. The offset's spread at each
point was printed from the same run folder by ``python -m jacketcells.studies.spread
build/signoff/lockin``, which gave the same bounds as signoff.

.. list-table::
   :header-rows: 1

   * - Row
     - tt, -40 C
     - tt, 85 C
     - ss, -40 C
     - ss, 85 C
     - ff, -40 C
     - ff, 85 C
     - Limit
   * - cutoff, Hz
     - 1001 (1015)
     - 929 (941)
     - 812 (816)
     - 770 (773)
     - 1247 (1277)
     - 1136 (1163)
     - 700 to 1400
   * - supply, uA
     - 11.4 (11.5)
     - 12.3 (12.4)
     - 10.4 (10.4)
     - 11.3 (11.3)
     - 12.6 (12.7)
     - 13.5 (13.6)
     - 60
   * - gain
     - 4.87 (5.03)
     - 4.19 (4.72)
     - 5.02 (5.12)
     - 4.40 (4.92)
     - 4.55 (4.85)
     - 3.87 (4.33)
     - 0.5 V/V
   * - tone, dB
     - 52.1 (56.9)
     - 48.9 (52.0)
     - 54.6 (59.9)
     - 51.4 (54.7)
     - 49.5 (53.9)
     - 46.5 (49.1)
     - 40
   * - offset, mean and 3 sigma, mV
     - -1.23 to 1.37 (-1.25 to 1.28)
     - -1.36 to 1.50 (-1.28 to 1.30)
     - -1.22 to 1.36 (-1.24 to 1.27)
     - -1.30 to 1.43 (-1.23 to 1.27)
     - -1.28 to 1.43 (-1.29 to 1.31)
     - -1.46 to 1.61 (-1.38 to 1.40)
     - 2
   * - offset sigma, mV
     - 0.432 (0.423)
     - 0.477 (0.430)
     - 0.431 (0.418)
     - 0.454 (0.417)
     - 0.451 (0.434)
     - 0.513 (0.463)
     -
   * - systematic offset, mV
     - -0.0064
     - -0.0065
     - -0.0031
     - -0.0016
     - -0.0087
     - -0.0091
     - 0.1
   * - start-up, 1 us ramp, uA
     -
     -
     - 10.4 (10.4)
     - 11.3 (11.3)
     - 12.6 (12.7)
     - 13.6 (13.6)
     - at least 5
   * - start-up, 1 ms ramp, uA
     -
     -
     - 10.4 (10.4)
     - 11.3 (11.3)
     - 12.6 (12.7)
     - 13.6 (13.6)
     - at least 5

The gain's spread over 40 seeds at tt and -40 C is 0.0588 of its mean (0.054 on the schematic)
against 0.075. The bias's and the follower's own rows, which simulate those cells' own
extractions, hold at every point.

The offset row holds at every point, the worst being 1.61 mV at ff and 85 C, which leaves 19%. Its
sigma is 0.43 to 0.51 mV, 2 to 11% above the schematic's draw at each point. This is a fresh
draw (review finding R3.3), because the merged netlist orders the devices differently, and the
40-sample sigma itself spreads by about 11%. At ff and 85 C the 0.513 mV is above the 0.49 mV that
the sizing aimed at, and agrees with the 0.507 mV that 260 schematic samples gave there at the
sixth review, so the true sigma at that point is about 0.51 mV. With a mean of zero, 200,000 sets
of 40 normal samples put the mean and 3 sigma past 2 mV in 1.25% of sets at 0.51 mV, against
0.39% at 0.49 mV and 11.96% at 0.567 mV, so a fresh draw at that point still fails about one time
in 80. These shares came from this draw (about a minute):

.. code-block:: python

   import random, statistics
   rng = random.Random(1)
   for sigma in (0.49, 0.51, 0.567):
       fails = 0
       for _ in range(200000):
           x = [rng.gauss(0, sigma) for _ in range(40)]
           fails += abs(statistics.fmean(x)) + 3 * statistics.stdev(x) > 2
       print(sigma, f"{100 * fails / 200000:.2f}%")

The comparison of the two netlists over 130 seeds at tt and -40 C (Netlists for Monte Carlo) also
puts the true sigma there at about 0.51 mV, so the block as drawn is about 4% above the sizing's
target at every point, not only at ff and 85 C. The next sizing is to take the 0.49 mV from the
extracted block. The mean is 0.07 mV at every point, against under 0.01 mV with mismatch off. The
six points share their seeds, so this is one draw's mean, one standard error (0.07 mV) from zero.

The systematic offset, with mismatch off on the RC netlist, is under 0.01 mV at every point, a
tenth of its 0.1 mV. The layout's own asymmetry is therefore small against the mismatch, as the
balanced capacitances of Whole block layout predict.

The cutoff falls by 0.4 to 2.3% against the schematic, and keeps 10% to spare at the low end
(770 Hz at ss and 85 C) and 10.9% at the high end. The gain falls by 2 to 11% after extraction,
most at 85 C, and the tone rejection by 2.6 to 5.3 dB, 6.5 dB above its limit at worst. Neither
cause was studied. The tail nodes QA and QB, which the quad charges at every LO edge, carry 44 fF
each after extraction and are one candidate.

Both faults were run on the extracted block in the same run, and the run ended in SIGNOFF PASS.
The filter capacitor cut to half raised the cutoff to 1595 to 2594 Hz, and the follower's own row
read 1598 to 2586 Hz, so both rows caught it. The half-width quad device, with mismatch off on the
RC netlist, moved the offset to -0.49 to -0.71 mV, which ``offset_systematic`` caught at every
point. On the merged netlist it moved the offset's mean to -0.51 to -0.75 mV at sigma 0.42 to
0.45 mV, and the offset row caught it at ss and 85 C (-2.02 mV) and at ff and 85 C (-2.05 mV),
1 and 3% past the limit. That first entry is a narrow catch on one fixed draw, and the second entry
is the one that holds the fault by a wide margin. On the schematic the same fault read -0.16 to
-0.40 mV with mismatch off and was not caught. The drawn half-width device thus moves the offset
about twice as much as its schematic, which was not studied further.

Supply range and output load
----------------------------

The rows above are at 1.8 V with both outputs unloaded. The runs below were made once, outside CI,
on the layout of commit a3f82e4, each bench on the netlist that it simulates in CI.

At 1.62 V every bench of the lock-in was run by ``signoff sim signoff/lockin.toml BENCH --corner
tt,ss,ff --at temp=-40,85 --at vdd=1.62``, with ``--samples 40`` for ``offset``, and ``gain_mc``
at tt and -40 C only. The LO swung from 0 to VDD, as in every bench. Every row of the
specification held: the cutoff read 741 to 1183 Hz, the gain at least 3.69, the tone rejection at
least 46.4 dB, the offset's mean and 3 sigma at most 1.67 mV (ff, 85 C) and the supply current at
most 12.7 uA. Of the block's own rows, the current after either supply ramp read at least
9.42 uA, the gain's spread 0.0657 of its mean and the systematic offset at most 0.009 mV. The
bias's unit-current rows, each read at its own temperature, its start-up rows and the follower's
cutoff row held. The follower's own offset rows, whose limits lie 0.05 mV either side of its
offset at 1.8 V, did not hold: one follower's offset read -0.81 to -0.73 mV at -40 C and 1.52 to
1.68 mV at 85 C, against 0.89 to 1.12 and 2.98 to 3.31 mV. Both followers share that shift, so it
cancels in the differential output, as the systematic offset at 1.62 V shows.

For the load and for supplies above 1.8 V, a copy of ``benches/lockin_ac.sp`` in a scratch
configuration outside the repository added a capacitor of a parameter's value from each output to
ground and printed the bias's nodes X, PG and N2 at the operating point. With no load it gives
the ``ac`` bench's cutoff to the printed digit. At ss, 85 C and 1.8 V the cutoff read 770.0 Hz
unloaded, 762.3 Hz with 100 fF and 699.2 Hz with 1 pF. The 1 pF figure puts 9.88 pF at each
output if the cutoff falls in inverse proportion to the total, and that capacitance with 100 fF
added gives 762.3 Hz, as simulated. At 1.62 V the same point read 741.2 Hz unloaded and
673.3 Hz with 1 pF, and ss at -40 C read 696.6 Hz with 1 pF.

At 1.8 V, X read 43 to 47 mV at -40 C, 30 to 31 mV at 27 C and 28 mV at 85 C, at tt, ss and ff.
At -40 C it read 80 to 94 mV at 1.85 V, 0.26 to 0.30 V at 1.9 V and 0.55 to 0.58 V at 1.98 V, at
all three process corners, while N2, the wide NMOS's gate, stayed at 0.59 to 0.62 V at every
supply run. The stack's current was not printed; the reading is that it grows with the supply
while the wide NMOS's drive does not. The kick device then pulls PG down: at ff, VDD less PG grew
from 0.436 V at 1.8 V to 0.447 V at 1.98 V, which raises the units' current. At 1.98 V and
-40 C the cutoff rose by 15 to 16% against 1.8 V, to 1450 Hz at ff, 1163 Hz at tt and 934 Hz at
ss; at ff it read 1332 Hz at 1.94 V. At 85 C, X stayed under 50 mV up to 1.98 V, and the cutoff
rose by at most 3.7%.

Cost of the whole block
-----------------------

Each bench was timed on the whole block's extraction by ``python -m jacketcells.studies.benchcost``,
one run alone on one core (``taskset -c 7``) of an otherwise idle machine, from the run folder of
``signoff run signoff/lockin.toml`` on commit 892a958. The nominal benches simulate signoff's RC
netlist (27,110 resistors, 1,084 capacitors, 364 devices), and the Monte Carlo benches the merged
netlist (123 instances).

.. list-table::
   :header-rows: 1

   * - Bench
     - Point timed
     - Netlist
     - One run
     - Runs in the main run
     - Core-seconds
   * - tone
     - tt, -40 C
     - RC
     - 81.2 s
     - 6
     - 487
   * - offset
     - tt, -40 C, seed 1
     - merged
     - 1.60 s
     - 240
     - 384
   * - systematic
     - tt, -40 C
     - RC
     - 46.6 s
     - 6
     - 280
   * - gain
     - tt, -40 C
     - RC
     - 42.8 s
     - 6
     - 257
   * - startup
     - ss, -40 C
     - RC
     - 35.4 s
     - 4
     - 142
   * - supply
     - tt, -40 C
     - RC
     - 18.3 s
     - 6
     - 110
   * - gain_mc
     - tt, -40 C, seed 1
     - merged
     - 1.68 s
     - 40
     - 67
   * - ac
     - tt, -40 C
     - RC
     - 5.51 s
     - 6
     - 33
   * - bias and follower benches
     - 
     - RC of their cells
     - 0.3 to 3.3 s
     - 16
     - 21
   * - all
     -
     -
     -
     -
     - 1780

A merged sample costs 1.6 s, under the 2.5 s that review finding R4.1 allows, and the same reading
costs 46.6 s on the RC netlist, 29 times as much. The start-up and supply benches were redesigned
on the first run of the whole block, where they cost 207 and 55 s a run and 1160 of the main run's
2720 core-seconds. The start-up bench held a 5 ns step over 51 us with the LO held, and now takes
50 ns. The supply bench averaged ten LO periods after 5 us and now averages two after 2 us. Each
gave the same figure within 2 ppm at the point timed (10.40873 against 10.40871 uA, and 11.41853
against 11.41851 uA), and the least and greatest figures over all points agree with the first
run's to four digits.

The tone bench is now the dearest, at 27% of the main run. Its cost is the 14 us transient at a
10 ns step that it runs after the reading, and it was not changed.

CI was run on two cores with ``taskset -c 0,1 bash .ci/run`` on a fresh clone of commit 962dec8
beside the shared folder, with an empty HOME, on an otherwise idle machine. It passed in 2073 s
(34.6 minutes against 60): pytest's 799 tests took 98 s, prims 251 s, capdac 109 s and lockin
1568 s, and the installation, the build and the ring check the remaining 47 s. lockin's 26.1
minutes are under the plan's 30 and the issue's 35. Of them, DRC, LVS and extraction of the five
cells took 96, 99 and 114 s, the main run's benches 1036 s, and the four faults 531 s after it.
The main run's benches took 16% more than half their 1780 core-seconds measured alone, because
two runs share the machine's memory.

Offset attempts
---------------

The offset row took three sizings, and a fourth re-sized the block for its layout. The first two were measured with a netlist fault: the
primitives then gave a group of equal units one instance with m only, and the kit scales each
instance's mismatch draw by 1/sqrt(w l mult), so a group of 12 units drew the mismatch of one.
Every grouped line now carries mult as well as m. With that mended, the second sizing measured
3.07 mV sigma at tt and -40 C, against 6 to 7 mV before.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Offset sigma at tt, -40 C
     - Gain
   * - 1
     - bleed 87.5% (1:21 sinks of 4/4 units), division units 2/4, top mirror 4/8
     - 8 to 22 mV over the corners, with the grouping fault
     - 3.0 to 3.9
   * - 2
     - bleed 75% (1:18 sinks of 4/8 units, each on its own bias unit and reference), tail
       reference 4/8, division units 4/8, top mirror 8/8, loads 2/2 nfet_01v8
     - 6 to 7 mV with the grouping fault, 3.07 mV without
     - 1.8 to 2.1
   * - 3
     - loads 1.32/20 nfet_01v8_lvt near strong inversion, both sinks on one reference,
       division units 4/16 at 50:1, top mirror 16/16
     - 0.551 mV, and 0.50 to 0.57 mV at the six points
     - 4.4 to 5.2
   * - 4 (committed)
     - re-sized for the layout: bias units as two 30/5 fingers, 49:1 series-parallel division
       mirrors, bleed sink units 8/16, six anti-parallel MiM units across the mixer outputs,
       follower MiM units of 16.8 um
     - 0.423 mV, and 0.42 to 0.46 mV at the six points
     - 4.3 to 5.1

The study by term (``python -m jacketcells.studies.terms``) on the second sizing found that the
budget had missed three things. The bias units that feed the bleed sinks were not in it, and
gave 1.30 mV at the input, second only to the sinks' own 1.61 mV. The budget took the mirrors'
weak-inversion slope at 27 C and a factor of 1.3, where the row is coldest at -40 C and the kit's
long pfet has n Vt of 47.5 mV there. And it referred the tails' mismatch through I/gm of the pair
instead of gm R/2, three times too high. The third sizing follows from that study. Putting both
sinks on one reference makes the bias units and the reference common to both sides. Loads near
strong inversion raise the gain without more bleed, so every term after the mixer is divided by
2.5 more, and larger mirror units take the rest.

The fourth sizing was reached in steps, each run as the offset row at the six points with
``signoff sim ... offset --schematic`` on a scratch copy of the project. Wide bias-unit fingers and
the series-parallel division mirrors alone gave 0.49 to 0.53 mV, about the budget's 0.50 mV and
over the 0.49 mV target. Bleed sink units of 4/16
in place of 4/8 gave 0.44 to 0.48 mV. Units of 8/16 gave 0.42 to 0.46 mV at no cost in devices
and without moving the gain or the cutoff, and were kept. A 2:2 top mirror beside 4/16 sinks gave
0.42 to 0.46 mV as well, but it added four devices and raised the cutoff by 4%, because it doubles
the capacitance on the mirror's gate, so it was not kept.

In the first attempt the loads kept only 0.5 uA each, and a sample's gain moved with its offset,
which is the hazard of review finding DR6. The third keeps the loads at 1 uA. A trial of the second
with a 4/16 top mirror latched one follower of one seed at VDD for a 3 ms run with the LO held. That
was the false root of the operating point described under Benches, since the run started from it.

Review finding DR5 asks that the fast reading agree with a transient of 5 filter time constants
within 0.05 mV at the input, on the seed with the largest quad mismatch at ss and -40 C. With
only the quad mismatched (``python -m jacketcells.studies.terms --corner ss --temp -40 --term
"mixer quad"``) seed 35 moved the offset most, by 0.158 mV. ``python -m
jacketcells.studies.settled`` runs that sample of an offset run for 1 ms at phase 0 and compares the
output over the last eight periods with the fast reading at phase 0. With the four-phase reading,
which took the followers' offsets as fixed, the two differed by -0.064 mV at the input. The
three-phase reading without the followers' gains differed by -0.060 mV. The held operating point
showed why: a 20 nA probe into OUTA moved OUTP by 0.983 of OUTA's own step (ss, -40 C, seed 1),
so each follower carries 1.7% of its input's step away from the held state into its output, and
the mixer output steps by up to about 17 mV between the held state and a phase. With the followers'
gains in the reading, the settled output differs from the fast reading by -0.0044 mV at the input
(``signoff sim signoff/lockin.toml offset --schematic --corner ss --at temp=-40 --samples 40``, then
the settled run on sample 35). The settled output still moved by 0.0039 mV at the input over its
last 40 us, so about 0.02 mV of the filter's settling was left at 1 ms. The earlier guess, the
followers' response to the 2 MHz ripple at their inputs, was not needed to explain the difference
and was not studied. On the re-sized schematic, with the held point taken from the AC analysis,
the settled run on sample 35 of the offset row at ss and -40 C (``signoff run
signoff/lockin.toml``) differs from the fast reading by +0.013 mV at the input, and drifted by
-0.003 mV over its last 40 us. Sample 35 was not chosen again for the largest quad mismatch of the
new draw.

The own row ``gain_spread`` holds review finding DR6 in CI as a proxy: over 40 seeds at tt and
-40 C the gain's sigma over its mean must stay under 0.075, so that 2 sigma sits within 15% of the
mean. It reads 0.057 on the third sizing, against 0.22 on the second with the grouping fault. The
finding itself asks that no sample within 2 sigma of the offset sit more than 15% above the
nominal gain, and one misses: of the 37 samples of the gain bench within 2 sigma at tt and -40 C,
seed 13 reads 5.80, 16.5% above the nominal 4.98 (5.90 against 5.07 with the four-phase
reading). Its offset is only 0.09 mV, so the high gain is not the hazard that
the finding names, an offset that drives the loads out of their linear range. The miss stands in
the pending list.

The fault ``tests/faults/quad_half_width.patch`` halves the quad device from QA to OUTA, and
the quad pair that holds it becomes a pair cell of two widths with the same dummies, ring and
pins. On the third sizing it moved the mean by -0.17 to -0.40 mV, left the sigma at 0.50 to
0.56 mV, and failed the offset row at one point of six, ff and 85 C, with a mean and 3 sigma of
-2.15 mV against 2 mV. On the re-sized schematic (``signoff run signoff/lockin.toml``) it moves
the mean by -0.15 to -0.39 mV and leaves the sigma at 0.42 to 0.47 mV, so it fails no point, the
worst being -1.81 mV at ff and 85 C. This is the weak fault that the plan foresaw: a half-width
switch moves only its crossover on a hard-switched quad. It stood as a listed miss in
``signoff/pending`` while the rows were judged on the schematic, and the design was not weakened
to catch it. After extraction both of its entries catch it (Results after extraction). When the quad
was written as four bare devices, the faulted netlist also drew every sample's mismatch afresh,
which widened the sigma to 0.65 to 0.73 mV and failed the row at all six points (-2.42 to
-2.85 mV), so that catch came mostly from the redraw and not from the fault. With mismatch off
(``signoff sim signoff/lockin.toml offset --schematic --samples 0``) the fault reads -0.16 to
-0.40 mV at the input and the clean schematic under 0.01 mV.

The fault ``tests/faults/filter_cap_half.patch`` halves each follower's capacitor to 8 units. In
``signoff run signoff/lockin.toml`` on the schematic the cutoff row failed under it, as it must,
at 1631 to 2726 Hz, and after extraction at 1595 to 2594 Hz.
