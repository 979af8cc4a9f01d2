Lock-in demodulator
===================

The block ``lockin`` turns the 2 MHz modulated photocurrent of one pixel into a filtered DC output.
A PMOS Gilbert mixer multiplies the front end's voltage by the square LO, and each mixer output
is filtered by its own first-order OTA-C follower. A constant-gm bias sets every current and the
followers' Gm. Every size, unit count and current is in ``designs/lockin.toml``, and
``python -m jacketcells.blocks.lockin designs/lockin.toml --out cells`` writes the netlists, one
cell a file. The block is drawn on the schematic only so far, and the layout follows.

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
     - complementary square LO, 0 to 1.8 V, 2 MHz
   * - OUTP, OUTN
     - out
     - filtered differential output
   * - VDD, VSS
     - supply
     - 1.8 V and ground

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
       1.32/20 fingers a side) as a pair, two 1:18 bleed sinks on one reference fed by two bias
       units, and 2.5 pF of MiM across the outputs
   * - ``lockin_filter``
     - two bias units as split tails, the degeneration resistor between them, the 60/5 lvt input
       pair with split sources and its wells on VDD, two 48:1 NMOS division mirrors of 4/16 units,
       a 1:1 PMOS mirror of 16/16 units that folds side B onto the output, and 16 MiM units of
       0.5 pF
   * - ``lockin``
     - the bias, the mixer and two followers

Pairs and mirrors are the pair and mirror primitives' own cells, so the layout can place the same
cells. Every PMOS bias unit is the filter's input device (twelve 5/5 fingers) at the bias
current, so the reference runs at the filter pair's current density.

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
while X is high. Once the core runs, X sits within 50 mV of ground and the kick device is off.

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
     - 49.0 nS
     - 2 pi x 975 Hz x 8.0 pF
   * - division M + 1
     - 52.9
     - 51 is used, set by the simulated cutoff
   * - mixer tail, bleed
     - 8.16 uA, 3.06 uA a side
     - bleed share 0.75
   * - conversion gain
     - 2.55
     - (2/pi) times the tail half over the load current, for loads in weak inversion
   * - MiM across the mixer outputs
     - 1.41 pF (3 units)
     - 5 units are used

The hand M + 1 is 4% above the 51 that centres the simulated cutoff, because the units run in
moderate inversion, where gm R of the core is about 1.2 rather than ln 4. The hand gain takes the
loads in weak inversion. The loads are nfet_01v8_lvt devices of 1.32/20 um a finger, which at
1 uA run near strong inversion, with gm/I of 8.9 per volt against 23.5 for a 2/2 nfet_01v8 (one
device at -40 C and tt in ngspice), so the simulated gain is 4.4 to 5.2. The mixer outputs sit
about 60 mV higher with these loads, and the stack keeps its headroom: at ss and -40 C the on quad
device still has 0.15 V across it and the input pair 0.55 V. The capacitor across the mixer
outputs follows review case R2.1. The input pair and the front-end diodes give 2.93 mV sigma of chopped offset, which would
swing weak-inversion loads by 0.67 at 3 sigma and -40 C. An attenuation of 1.35 at 2 MHz brings
that to 0.5, which needs 1.41 pF across the outputs, and 2.5 pF are drawn. The loads near strong
inversion have a wider linear range than that rule assumes.

Offset budget
-------------

The same command sums the offset budget term by term at the row's coldest point, -40 C, and refers
it to the mixer input through the hand gain, or through a simulated gain given with ``--gain``.
The table sets each term, referred through the simulated 5.06, beside the offset that the
schematic's offset bench measured at tt and -40 C with only that term's devices mismatched
(``python -m jacketcells.blocks.terms``, 40 samples each). The study keeps each device's mismatch
by giving every other device a mult of 10^8, which scales the kit's mismatch draw and nothing
else.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget, mV sigma
     - Measured, mV sigma
   * - filter input pairs
     - 0.249
     - 0.224
   * - filter tails
     - 0.111
     - 0.112
   * - filter division mirrors
     - 0.348
     - 0.368
   * - filter top mirrors
     - 0.200
     - 0.186
   * - mixer loads
     - 0.210
     - 0.212
   * - mixer bleed sinks
     - 0.233
     - 0.286
   * - mixer bleed units
     - 0, on one reference
     - 0.0001
   * - front-end diodes
     - 0, chopped
     - 0.079
   * - mixer input pair
     - 0, chopped
     - 0.043
   * - mixer quad
     - 0, chopped
     - 0.046
   * - mixer tail, bias, filter resistors
     - 0, common to both sides
     - under 0.001
   * - root sum of squares
     - 0.578
     - 0.608
   * - all mismatched at once
     - not summed
     - 0.551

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
measured under 0.08 mV each.

Every term that the budget counts is within 11% of its measurement, the spread of a 40-sample
sigma, except the bleed sinks, which measure 23% more. The budget takes the input pair's I/gm as
n Vt. The second sizing, with weak-inversion loads, gave 0.8 of the hand gain, which puts the pair
in moderate inversion, where I/gm is about 1.25 times larger. The terms added one at a time come to 0.608 mV,
within 10% of the 0.551 mV that the offset bench measured with everything mismatched. The study
took about 40 minutes on eight cores beside other runs.

Benches
-------

The benches share the stimulus in ``benches/lockin_stimulus.inc``: an nfet_01v8 2/2 diode on each
input, 99 nA into each with a 10 nA, 2 MHz sine on INP, and the complementary LO, which a bench
can hold in its first state (LOP low) by delaying it past the end of the run.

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
     - average VDD current from 5 to 10 us, ten whole LO periods
   * - ``startup``
     - ``benches/lockin_startup.sp``
     - supply ramped from zero in 1 us and in 1 ms from a dead circuit (``uic``), then the average
       VDD current over 10 us, 40 us after the ramp
   * - ``gain``
     - ``benches/lockin_gain.sp``
     - the four-phase reading below, then (I, Q) over the input amplitude
   * - ``offset``
     - ``benches/lockin_offset.sp``
     - the same reading, the mean of the four phases referred through the sample's own gain
   * - ``tone``
     - ``benches/lockin_tone.sp``
     - the same reading, then 14 us with the modulation at 2.2 MHz, and the 200 kHz beat at the
       output fitted by least squares over the last two beat periods

The DC reading is written once, in ``benches/lockin_reading.inc``, and the gain, offset and tone
benches include it. For each LO phase of 0, 90, 180 and 270 degrees against the input, the run
starts from the operating point with the LO held (LOP low), switches the LO for 16 periods and
averages OUTA - OUTB over the last 8. The followers' own offsets, (OUTP - OUTA) - (OUTN - OUTB),
are taken from that operating point, which is exact for a linear first-order follower, so no run
waits for the filters' 160 us time constant. The same periods give the input amplitude at 2 MHz by
projection on the LO frequency. ``jacketcells.measure.lockin`` then forms I = (D0 - D180)/2 and
Q = (D90 - D270)/2, the gain sqrt(I^2 + Q^2) over the amplitude, and the offset as the mean of the
four readings over that gain, because the front end lags the photocurrent by 50 to 59 degrees.
It fails on a missing, garbled or non-finite reading, and the include refuses a run that does not
hold whole LO periods. Its tests run the same include on a behavioural stand-in with a known gain
of 2.5 and offsets of +2.0 and -2.0 mV at input lags of 0 and 60 degrees, and get them back.

The filter's degeneration resistor gives the operating point a false root. Its xhigh_po body has a
voltage coefficient that turns the resistance negative some hundreds of volts across it, and the
solver can settle where the split sources sit at -13 kV and the follower's output at VDD. ngspice
then runs on from that root without an error. Direct Newton iteration, gmin stepping and source
stepping each settled there for some sample, and no one method was free of it. The stimulus
therefore sets OUTP and OUTN near 0.65 V as a first guess, leaves gmin stepping out and sets
reltol to 1e-4. The reading runs a phase again, by source stepping alone and then by gmin
stepping, when a follower's output starts more than 0.1 V from its input, and it fails after the
third attempt. ``jacketcells.measure.lockin`` also refuses a run whose accepted initial solution
puts any node more than 0.5 V beyond either rail. The tighter reltol is needed because the
followers' offsets are read from the operating point, and at the default of 1e-3 two converged
solutions of one sample differed by 0.05 mV at the output.

The ``settled`` deck (``benches/lockin_settled.sp``) takes the same reading and then runs the LO at
phase 0 for 1 ms, over five filter time constants at ss and -40 C, and averages the output over the
last eight periods. It is slow, so it is not a sign-off bench. ``python -m
jacketcells.blocks.settled SAMPLE`` runs it on the deck that ``signoff sim`` wrote for one sample
of the offset bench, so that it draws the same mismatch, and prints the settled output's difference
from the fast reading at phase 0, referred to the input.

Results on the schematic
------------------------

The figures below are from ``signoff run signoff/lockin.toml``, which holds every row on the
schematic until the layout exists. The offset is the mean and 3 sigma of 40 seeds at each point,
and its sigma is given below it.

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
     - 1024 Hz
     - 946 Hz
     - 823 Hz
     - 774 Hz
     - 1287 Hz
     - 1176 Hz
     - 700 to 1400 Hz
   * - supply
     - 11.4 uA
     - 12.3 uA
     - 10.4 uA
     - 11.3 uA
     - 12.5 uA
     - 13.6 uA
     - 60 uA
   * - gain
     - 5.07
     - 4.77
     - 5.16
     - 4.98
     - 4.88
     - 4.38
     - 0.5 V/V
   * - tone
     - 61.3 dB
     - 52.1 dB
     - 63.7 dB
     - 54.5 dB
     - 58.8 dB
     - 49.6 dB
     - 40 dB
   * - offset, mean and 3 sigma
     - -1.70 to 1.61 mV
     - -1.60 to 1.51 mV
     - -1.67 to 1.58 mV
     - -1.54 to 1.46 mV
     - -1.75 to 1.65 mV
     - -1.70 to 1.61 mV
     - 2 mV
   * - offset sigma
     - 0.551 mV
     - 0.518 mV
     - 0.541 mV
     - 0.501 mV
     - 0.567 mV
     - 0.552 mV
     -

The offset row holds at every point with 12% to spare at ff and -40 C, and the mean stays within
0.05 mV of zero. The cutoff spans 774 to 1287 Hz, a ratio of 1.66, with 10.6% to spare at the low
end and 8.8% at the high end. The supply current is under a quarter of its limit. After a 1 us and
a 1 ms supply ramp from a dead circuit the block drew 10.4 to 13.6 uA at ss and ff, -40 and 85 C,
the same as its operating point, so the reference started every time. The gain meets its 0.5 V/V
nearly nine times over. The tone row holds with 9.6 dB to spare. At tt and 27 C, in the first
sizing, the mixer's own beat was 7.3 mV against a 9.2 mV output for the same input at 2 MHz, and
the follower took it down by 51 dB more, 5 dB more than a single pole at its cutoff would. In 2 of
the 240 offset runs the reading ran a phase again because the first operating point was the false
root.

Each bench's cost on the schematic of the committed sizing, one run on one core of this machine
with nothing else running (``ngspice -b`` on the decks that ``signoff run`` wrote): an ``offset``
run takes 14.6 s, a ``gain`` run 12.7 s, a ``tone`` run 18.4 s, an ``ac`` run 0.6 s and a
``supply`` run 2.8 s, and a ``startup`` run about 8 s, most of it the 1 ms ramp. The 240 offset
runs and the gain row's 40 come to about 67 minutes of one core, and with the other benches the
configuration needs about 71. The quad fault reruns the offset row on the patched design, which
adds 58 minutes, so lockin needs about 130 minutes of one core, 65 minutes on two cores, against
the 25 minutes that the plan gives it. The tightened reltol costs about 30% of that. The
primitives' netlists give each group of equal units one instance with m and mult, as LVS merges
them, and a netlist with one line a unit took ten times as long.

Outside CI, the ``ac`` and ``supply`` benches were run once at the crossings that the
specification's ranges allow, on the schematic of the third offset sizing. With ``--corner ss,ff
--at vdd=1.62 --at temp=-40,85`` the cutoff spanned 739 to 1206 Hz and the supply current 9.4 to
12.8 uA. With two more corners in a scratch configuration, slow transistors with low R and C and
fast transistors with high R and C, at -40 and 85 C, the cutoff spanned 738 to 1335 Hz. Every
point held its row. The low supply lowers the cutoff by about 5% at ss, because the core's current
moves with the supply, and slow transistors with low R and C at -40 C leave 4.6% at the high end.

Offset attempts
---------------

The offset row took three sizings. The first two were measured with a netlist fault: the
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
   * - 3 (committed)
     - loads 1.32/20 nfet_01v8_lvt near strong inversion, both sinks on one reference,
       division units 4/16 at 50:1, top mirror 16/16
     - 0.551 mV, and 0.50 to 0.57 mV at the six points
     - 4.4 to 5.2

The study by term (``python -m jacketcells.blocks.terms``) on the second sizing found that the
budget had missed three things. The bias units that feed the bleed sinks were not in it, and
gave 1.30 mV at the input, second only to the sinks' own 1.61 mV. The budget took the mirrors'
weak-inversion slope at 27 C and a factor of 1.3, where the row is coldest at -40 C and the kit's
long pfet has n Vt of 47.5 mV there. And it referred the tails' mismatch through I/gm of the pair
instead of gm R/2, three times too high. The third sizing follows from that study. Putting both
sinks on one reference makes the bias units and the reference common to both sides. Loads near
strong inversion raise the gain without more bleed, so every term after the mixer is divided by
2.5 more, and larger mirror units take the rest.

In the first attempt the loads kept only 0.5 uA each, and a sample's gain moved with its offset,
which is the hazard of review finding DR6. The third keeps the loads at 1 uA. A trial of the second
with a 4/16 top mirror latched one follower of one seed at VDD for a 3 ms run with the LO held. That
was the false root of the operating point described under Benches, since the run started from it.

Review finding DR5 asks that the fast reading agree with a transient of 5 filter time constants
within 0.05 mV at the input, on the seed with the largest quad mismatch at ss and -40 C. With
only the quad mismatched (``python -m jacketcells.blocks.terms --corner ss --temp -40 --term
"mixer quad"``) seed 35 moved the offset most, by 0.158 mV. ``python -m
jacketcells.blocks.settled`` ran that sample of the committed design's offset run for 1 ms at
phase 0. Its output moved by only 0.003 mV at the input over the last 40 us, and it differs from
the fast reading by -0.064 mV at the input, against 0.05 mV. The second sizing's scratch run gave
0.17 to 0.32 mV on seeds 1 to 3, at the default reltol and with the grouping fault. The remaining difference is not explained
yet. A likely cause is the followers' response to the 2 MHz ripple at their inputs, which the
held-LO operating point does not see. The offset row keeps 0.25 mV to spare at its worst point,
four times this difference, and the finding stands in the pending list.

The own row ``gain_spread`` holds review finding DR6 in CI as a proxy: over 40 seeds at tt and
-40 C the gain's sigma over its mean must stay under 0.075, so that 2 sigma sits within 15% of the
mean. It reads 0.057 on the third sizing, against 0.22 on the second with the grouping fault. The finding itself asks
that no sample within 2 sigma of the offset sit more than 15% above the nominal gain, and one
misses: of the 37 samples of the gain bench within 2 sigma at tt and -40 C, seed 13 reads 5.90,
16.5% above the nominal 5.07. Its offset is only 0.09 mV, so the high gain is not the hazard that
the finding names, an offset that drives the loads out of their linear range. The miss stands in
the pending list.

The fault ``tests/faults/quad_half_width.patch`` halves the quad device from QA to OUTA. In
``signoff run signoff/lockin.toml`` it failed the offset row at all six points: the mean moved by
-0.32 to -0.57 mV, the sigma widened from 0.50 to 0.57 mV to 0.66 to 0.75 mV, and the mean and
3 sigma reached -2.43 to -2.85 mV against 2 mV. On the second sizing the same fault moved the
offset by only -0.16 to -0.32 mV with mismatch off, and the clean row already failed, so it could
not be caught. The design was not changed to catch it.

The fault ``tests/faults/filter_cap_half.patch`` halves each follower's capacitor to 8 units. In
``signoff run signoff/lockin.toml`` the cutoff row failed under it, as it must.
