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
       pair in two rows, the lvt switching quad as two pairs, the NMOS diode loads as a pair, a 1:18
       bleed sink on each load, and 2.5 pF of MiM across the outputs
   * - ``lockin_filter``
     - two bias units as split tails, the degeneration resistor between them, the 60/5 lvt input
       pair with split sources and its wells on VDD, two 48:1 NMOS division mirrors, a 1:1 PMOS
       mirror that folds side B onto the output, and 16 MiM units of 0.5 pF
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
     - 48 is used, set by the simulated cutoff
   * - mixer tail, bleed
     - 8.16 uA, 3.06 uA a side
     - bleed share 0.75, against 0.873 for a gain of 5
   * - conversion gain
     - 2.55
     - (2/pi) times the tail half over the load current
   * - MiM across the mixer outputs
     - 1.41 pF (3 units)
     - 5 units are used

The hand M + 1 is 10% above the 48 that centres the simulated cutoff, because the units run in
moderate inversion, where gm R of the core is about 1.2 rather than ln 4. The bleed share is
0.75 rather than the 0.873 that a gain of 5 asks for, for the reason given under the offset
attempts below. The capacitor across the mixer outputs follows review case R2.1. The input pair
and the front-end diodes give 2.93 mV sigma of chopped offset, which swings the bled loads by
0.67 at 3 sigma and -40 C at this gain. An attenuation of 1.35 at 2 MHz brings that to 0.5, which
needs 1.41 pF across the outputs, and 2.5 pF are drawn.

The same command sums the offset budget term by term, referred to the mixer input through the
gain. It gives 2.06 mV sigma against the 0.5 mV target.

.. list-table::
   :header-rows: 1

   * - Term
     - Sigma at the mixer input
   * - filter input pairs
     - 0.49 mV
   * - filter tails
     - 0.71 mV
   * - filter division mirrors
     - 0.91 mV
   * - filter top mirrors
     - 1.12 mV
   * - mixer loads
     - 0.66 mV
   * - mixer bleed sinks
     - 0.99 mV
   * - total
     - 2.06 mV

The division and top mirrors lead because each carries only a few nA a unit, in deep weak
inversion, while the follower refers their error through I/Gm of the degenerated pair (about
65 mV). Every filter term is then divided by the gain, which the bleed sets. The offset row is
open until the sizing is reworked against this budget.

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

Results on the schematic
------------------------

The figures below are from ``signoff run signoff/lockin.toml``, which holds every row on the
schematic until the layout exists. The offset is the mean and 3 sigma of 40 seeds at each point.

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
     - 1012 Hz
     - 932 Hz
     - 819 Hz
     - 767 Hz
     - 1263 Hz
     - 1152 Hz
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
     - 2.02
     - 1.92
     - 2.08
     - 1.98
     - 1.95
     - 1.84
     - 0.5 V/V
   * - tone
     - 62.5 dB
     - 51.7 dB
     - 64.7 dB
     - 53.4 dB
     - 60.2 dB
     - 50.0 dB
     - 40 dB
   * - offset, 3 sigma
     - 18.9 mV
     - 20.1 mV
     - 18.5 mV
     - 19.7 mV
     - 19.5 mV
     - 20.6 mV
     - 2 mV

The cutoff spans 767 to 1263 Hz, a ratio of 1.65, with 9.6% to spare at the low end and 10.9% at
the high end. The supply current is under a quarter of its limit. After a 1 us and a 1 ms supply
ramp from a dead circuit the block drew 10.4 to 13.6 uA at ss and ff, -40 and 85 C, the same as
its operating point, so the reference started every time. The gain meets its 0.5 V/V with 3.7
times to spare, below the hand figure of 2.55, which takes both the input pair and the loads as
in weak inversion. The tone row holds with 10 dB to spare. At tt and 27 C, in the first sizing,
the mixer's own beat was 7.3 mV against a 9.2 mV output for the same input at 2 MHz, and the
follower took it down by 51 dB more, 5 dB more than a single pole at its cutoff would.

The offset row is missed by a factor of about 10, with a sigma of 6 to 7 mV against the hand
budget of 2.06 mV.

Each bench's cost on the schematic, from ``signoff sim``: an ``ac`` run takes about 1 s of one
core, a ``supply`` run about 2.7 s, a ``startup`` run about 7.6 s, most of it the 1 ms ramp, and a
``gain``, ``offset`` or ``tone`` run 11 to 16 s. The 240 offset runs dominate. By these costs the
configuration needs about 50 minutes of one core, 25 minutes on two cores, which is the whole of
the plan's budget for it. The quad fault reruns the offset row on the patched design, which
doubles that. In CI on eight cores the whole configuration took 1337 s, 806 s of it for the
faults. With the first sizing and no quad fault it took 416 s. The primitives' netlists give each group of equal units
one instance with m, as LVS merges them, and a netlist with one line a unit took ten times as
long.

Outside CI, the ``ac`` and ``supply`` benches were run once at the crossings that the
specification's ranges allow, on the schematic. With ``--corner ss,ff --at vdd=1.62 --at
temp=-40,85`` the cutoff spanned 738 to 1196 Hz and the supply current 9.4 to 12.8 uA. With two
more corners in a scratch configuration, slow transistors with low R and C and fast transistors
with high R and C, at -40 and 85 C, the cutoff spanned 729 to 1318 Hz. Every point held its row.
The low supply lowers the cutoff by about 5% at ss, because the core's current moves with the
supply, and the fast transistors with high R and C at 85 C leave only 4% at the low end.

Offset attempts
---------------

Each attempt below was run with ``signoff run signoff/lockin.toml`` (the first) or with
``signoff sim signoff/lockin.toml offset --schematic --samples 40`` on a scratch copy of the
design (the second), on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Offset sigma
     - Gain
   * - 1
     - bleed 87.5% (1:21 sinks of 4/4 units), division units 2/4, top mirror 4/8
     - 8 to 22 mV, with samples whose gain spans 1.8 to 27 at ss and -40 C
     - 3.0 to 3.9
   * - 2 (committed)
     - bleed 75% (1:18 sinks of 4/8 units), tail reference 4/8, division units 4/8, top mirror 8/8
     - 6 to 7 mV
     - 1.8 to 2.1, with samples that span 1.5 to 3.6 at ss and -40 C

In the first attempt the loads kept only 0.5 uA each. A sink's or the tail's error of a few
percent moved that current by tens of percent, so the loads turned non-linear and a sample's gain
moved with its offset, which is the hazard of review finding DR6. The second attempt gives the
loads 1 uA and four times the mirror area, which narrows the spread of the gain but does not end
it. At tt and -40 C one of the 39 samples within 2 sigma of the mean offset has a gain of 3.43,
70% above the nominal 2.02, against the 15% that DR6 allows. A trial of the
second with a 4/16 top mirror (outside CI) latched one follower of one seed at VDD for the whole of
a 3 ms run with the LO held, and was dropped. The remaining gap of about a factor of 3 to the
hand budget is not explained yet, and the row stands in the pending list with these figures.

Review finding DR5 asks that the fast reading agree with a transient of 5 filter time constants
within 0.05 mV at the input. Outside CI, a scratch bench ran the LO at phase 0 for 800 us from the
held-LO operating point on seeds 1 to 3 at ss and -40 C, and averaged the output over 795 to
800 us and over 780 to 785 us. The output still moved by 0.03 to 0.07 mV between those windows,
because 5 time constants leave 0.7% of the step from the held-LO state. Extrapolated to its final
value, the settled output differs from the fast reading by 0.29, 0.51 and -0.60 mV, or 0.17, 0.32
and -0.23 mV at the input, four to seven times the tolerance. The fast reading is therefore not yet
good to DR5's 0.05 mV, and the finding stands in the pending list.

The own row ``gain_spread`` holds review finding DR6 in CI as a proxy: over 40 seeds at tt and
-40 C the gain's sigma over its mean must stay under 0.075, so that 2 sigma sits within 15% of the
mean. It measured 0.22 from the offset run's gains, and the row is in the pending list.

The fault ``tests/faults/quad_half_width.patch`` halves the quad device from QA to OUTA. With
mismatch off, ``signoff sim signoff/lockin.toml offset --schematic --samples 0`` on the patched
design gave -0.16 mV at -40 C and -0.32 mV at 85 C at every corner, against 0.0001 mV on the clean
design. A hard-switched quad only moves its crossover, as the plan expected, and the clean design
already misses the offset row, so the fault is not caught and stands in the pending list with
that effect.

The fault ``tests/faults/filter_cap_half.patch`` halves each follower's capacitor to 8 units. In
``signoff run signoff/lockin.toml`` the cutoff row failed under it, as it must.
