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
     - constant-gm core of two bias units (one, and four with the resistor in its source), an NMOS
       1:1 mirror, the resistor of res_xhigh_po in series with n-diffusion, and the start-up path
   * - ``lockin_mixer``
     - 8 uA tail (a bias unit, a 1:3 NMOS mirror and the 1:16 PMOS mirror), the 40/2 lvt input
       pair in two rows, the lvt switching quad as two pairs, the NMOS diode loads as a pair, a 1:21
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
     - 8.16 uA, 3.57 uA a side
     - bleed share 0.875, against 0.873 for a gain of 5
   * - conversion gain
     - 5.1
     - (2/pi) times the tail half over the load current
   * - MiM across the mixer outputs
     - 1.95 pF (4 units)
     - 5 units are used

The hand M + 1 is 10% above the 48 that centres the simulated cutoff, because the units run in
moderate inversion, where gm R of the core is about 1.2 rather than ln 4. The capacitor across
the mixer outputs follows review case R2.1. The input pair and the front-end diodes give 2.93 mV
sigma of chopped offset, which swings the bled loads by 1.35 at 3 sigma and -40 C. An attenuation
of 2.7 at 2 MHz brings that to 0.5, which needs 1.95 pF across the outputs.

The same command sums the offset budget term by term, referred to the mixer input through the
gain. It gives 2.1 mV sigma against the 0.5 mV target.

.. list-table::
   :header-rows: 1

   * - Term
     - Sigma at the mixer input
   * - filter input pairs
     - 0.25 mV
   * - filter tails
     - 0.36 mV
   * - filter division mirrors
     - 0.91 mV
   * - filter top mirrors
     - 0.79 mV
   * - mixer loads
     - 0.33 mV
   * - mixer bleed sinks
     - 1.63 mV
   * - total
     - 2.10 mV

The bleed sinks lead because a sink's current error reaches the output multiplied by the bleed
ratio (7 here), and the division and top mirrors because each carries only a few nA a unit, in
deep weak inversion, while the follower refers their error through I/Gm of the degenerated pair
(about 65 mV). The offset row is open until the sizing is reworked against this budget.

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

The figures below are from ``signoff run signoff/lockin.toml``, which holds the cutoff, supply and
start-up rows on the schematic until the layout exists. Mismatch was not drawn in these runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cutoff, -40 C
     - Cutoff, 85 C
     - Supply, -40 C
     - Supply, 85 C
   * - tt
     - 1007 Hz
     - 931 Hz
     - 11.4 uA
     - 12.4 uA
   * - ss (R and C high)
     - 816 Hz
     - 768 Hz
     - 10.4 uA
     - 11.4 uA
   * - ff (R and C low)
     - 1255 Hz
     - 1150 Hz
     - 12.6 uA
     - 13.7 uA

The cutoff spans 768 to 1255 Hz against the specification's 700 to 1400 Hz, a ratio of 1.63,
with 9.7% to spare at the low end and 11.6% at the high end. The supply current is under a
quarter of the 60 uA limit. After a 1 us and a 1 ms supply ramp from a dead circuit the block drew
10.4 to 13.7 uA at ss and ff, -40 and 85 C, the same as its operating point, so the reference
started every time.

Each bench's cost on the schematic, from ``signoff sim``: an ``ac`` run takes about 1 s, a
``supply`` run about 2.7 s of one core and a ``startup`` run about 7.6 s, most of it the 1 ms
ramp. The primitives' netlists give each group of equal units one instance with m, as LVS merges
them, and a netlist with one line a unit took ten times as long (26 s and 90 s). The whole
configuration took 130 s on eight cores with one line a unit.

Outside CI, the ``ac`` bench was run once at the crossings that the specification's ranges allow,
on the schematic. With ``--corner ss,ff --at vdd=1.62 --at temp=-40,85`` it gave 738 to 1187 Hz.
With two more corners in a scratch configuration, slow transistors with low R and C and fast
transistors with high R and C, at -40 and 85 C, it gave 730 to 1308 Hz. Every point held the
row. The low supply lowers the cutoff by about 5% at ss, because the core's current moves with
the supply, and the fast transistors with high R and C at 85 C leave only 4% at the low end.

The gain, tone and offset rows, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, -40 C
     - Gain, 85 C
     - Tone, -40 C
     - Tone, 85 C
     - Offset 3 sigma, -40 C
     - Offset 3 sigma, 85 C
   * - tt
     - 3.75
     - 3.19
     - 55.1 dB
     - 51.2 dB
     - 31 mV
     - 24 mV
   * - ss
     - 3.94
     - 3.34
     - 57.5 dB
     - 53.3 dB
     - 47 mV
     - 24 mV
   * - ff
     - 3.53
     - 3.02
     - 52.6 dB
     - 49.1 dB
     - 66 mV
     - 25 mV

The gain meets its 0.5 V/V with six times to spare, though it is below the hand figure of 5.1,
which takes both the input pair and the loads as in weak inversion. The tone row holds with 9 dB to spare. At tt
and 27 C the mixer's own beat is 7.3 mV against a 9.2 mV output for the same input at 2 MHz, and
the follower takes it down by 51 dB more, 5 dB more than a single pole at its cutoff would.

The offset row is missed by a factor of 12 to 33. The hand budget gives 2.1 mV sigma, and the
simulated sigma is 8 to 22 mV, because the loads, bled by 87.5%, leave only 0.5 uA in each diode.
A sink's or the tail's error of a few percent moves that current by tens of percent, so the
loads turn non-linear and the gain of a sample moves with its offset. Over 40 seeds at ss and
-40 C (``signoff sim signoff/lockin.toml offset --schematic --corner ss --at temp=-40 --samples
40``) the gain of a sample spanned 1.8 to 27. The sizing of the loads, the sinks and the filters'
mirrors must be reworked against the budget, and the row stands in the pending list until then.

The fault ``tests/faults/filter_cap_half.patch`` halves each follower's capacitor to 8 units. In
``signoff run signoff/lockin.toml`` the cutoff row failed under it, as it must.
