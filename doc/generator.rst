Shared generator
================

The generator, adc10_ramp, makes the ramp bus, the comparator bias line and the buffered
count for every channel of an array. It holds a V_EB/R reference with its start-up branch, a
PTAT loop, the 9-bit trim DAC, the ramp integrator with its slew boost and the count bus
buffers.
``menwil netlist`` writes it from the sizing output; the sizes below are those of
``build/spice/adc10_ramp.spice``.

Reference
---------

Two equal nfet_01v8_lvt devices (W 10, L 2) share one gate. One has the pnp_05v5 emitter in
its source, the other the res_xhigh_po resistor (0.69 x 45.76 um, 144 kOhm), and a
pfet_01v8_lvt mirror (W 20, L 2) forces equal currents into both. With equal V_GS the
resistor carries V_EB, so I_ref = V_EB / R, 5 uA at tt. The loop is a positive-feedback loop
whose gain must stay below one at every frequency, so the generator bench breaks it at the
mirror gate and reports the margin of the largest gain below one.

The start-up device pulls the reference line down while its gate is high. A stack of four
long pfet_01v8 (0.42 x 15 um) pulls that gate up, and an nfet on the loop's gate node pulls
it to ground once the loop runs, so the start-up device is then off.

The DAC, the comparator bias and the slew boost's limit take copies of I_ref on the reference
line (pfet_01v8_lvt, L 2, 0.25 uA/um). A 1 uA branch makes the n-side line that sinks a quarter
of a comparator tail through a quarter-width copy of the tail device, which gives the
comparator bias line ``vbp``. The amplifier takes a mix of I_ref and the PTAT loop's current.

PTAT loop
---------

I_ref falls with temperature and with the resistor's sheet, and over the process grid it spans
1.80 (3.49 uA at sf, 100 C, 1.71 V, high passives to 6.29 uA at fs, 0 C, 1.89 V, low passives).
The amplifier drew its whole current from it, so the generator current peaked at the cold,
low-passives points and the reset was slowest at the hot, high-passives ones (design review
R63). A second loop of the same form puts delta V_EB across its resistor: one pnp_05v5 in the
first branch, 24 in parallel in the second, with 27.02 um of res_xhigh_po (85 kOhm), 1 uA in each
branch at tt and proportional to absolute temperature over the resistor. It has a start-up
branch of its own, the same as the reference's, and the generator bench reports its start-up
and the margin of its loop gain beside the reference's.

The loop gain of a delta-V_EB loop whose nfets are in weak inversion is (n + 1) / (n + 1 + ln N).
With 8 pnp in the second branch it was 0.52, 5.7 dB below one at tt, under the 6 dB of the
reference row (generator bench on the working tree before commit b1099f9); 24 pnp give 7.2 to
7.8 dB at the four corners and at least 7.1 dB over the grid (``make pvt`` on commit b1099f9).

Each source of the amplifier, the tail and the output source, is split into a device on the
reference line and one on the PTAT line at the same density. The sizing step chooses the PTAT
share for the least ratio of the amplifier current's largest to least value over the designed
corners and prints the mix at every corner. The share is 0.44, which narrows the amplifier
current's spread over the 41 corners from 1.80 to 1.36; ``menwil size`` prints the PTAT current
and the amplifier's scale against tt at each corner, and the generator bench prints the PTAT
loop's simulated current beside the prediction.

Trim DAC
--------

The DAC is built from nfet_01v8 units of W 2.5, L 8, at about 1.3 nA each in weak inversion:
167 fixed units and binary segments of 1 to 256 units, each switched between x (bit set) and
vddg (bit clear). A diode of 288 units, fed from the reference line through a pfet_01v8_lvt
mirror (W 1, L 2), sets the unit current. The ramp current is therefore I_unit (167 + code),
with steps of at most 1/167 = 0.6 % and a span of 4.06.

The DAC's reference mirror works at a V_SD near 1.4 V against about 0.6 V in the reference
diode, and its drain-induced barrier lowering adds a gain of 1.30 to 1.90 that moves with
the corner, the temperature and the reference current. The 8-bit DAC of the first build could
not absorb it with 3 % left at both ends (design review R44). The kit study simulates this
chain (``study/kit/passives/chain.sp``) at every corner at 3 to 6.5 uA, and the sizing step
takes its gain at each corner's own reference current. It then predicts the calibrated code
within 7 codes (1.4 % of the span) at the four corners.

At a held code the ramp current follows V_EB/R, so the slope falls as the die warms, and the
code holds the full-scale row only near the temperature at which it was calibrated. The
calibration must be repeated whenever the die temperature moves (pin note, Conversion timing).
Every bench calibrates at the corner where it converts, so none of them holds a code while the
temperature moves.

Integrator
----------

The ramp is an integrator. The two-stage amplifier holds node x at ``vstart``: a
pfet_01v8 pair (W 16, L 2) on a 3.2 uA tail, nfet_01v8_lvt mirror loads (W 4, L 2),
an nfet_01v8_lvt output sink (W 29.8, L 0.75) against a 19.4 uA PMOS source, and a 0.5 pF
Miller MiM in series with a 22 kOhm res_xhigh_po. The tail and the source are each split
between the reference line and the PTAT line. C_ramp (two cap_mim_m3_1 of 28.91 um,
3.38 pF at tt) sits between x and the bus, with its bottom plate on the bus. The trim DAC
sinks the ramp current from x, so the bus rises at I_ramp / C_ramp from ``vstart``.

The amplifier's lag, C_c S / g_m1, sits on x as a few millivolts below ``vstart`` and adds
nothing to the INL while it is constant. With a 2 um output sink it was not: near the bottom
of the ramp the sink works close to its saturation edge, its gate-drain capacitance grows and
adds to the Miller capacitor, and the lag shrank by about a tenth over the first microsecond.
That bent the ramp by 0.54 LSB of INL at ff, 100 C, 1.71 V (the bow bench on commit a5ac041, in
the table below; design review R42). The sink is
now 0.75 um long. The ``bow`` bench runs the generator alone on eight channels' bus with the
count still, records the current of every terminal on x, and splits the ramp's INL into the
part of each current (its charge through C_ramp) and the part of x itself. The parts add up
to the bus INL within 1e-5 LSB.

.. list-table::
   :header-rows: 1

   * - Corner
     - INL before
     - of which x
     - INL after
     - of which x
   * - tt
     - 0.293
     - 0.291
     - 0.049
     - 0.062
   * - slow_hot
     - 0.317
     - 0.247
     - 0.132
     - 0.087
   * - slow_cold
     - 0.225
     - 0.250
     - 0.054
     - 0.043
   * - fast_cold
     - 0.227
     - 0.223
     - 0.032
     - 0.039
   * - ff, 100 C, 1.71 V, low passives
     - 0.532
     - 0.423
     - 0.102
     - 0.092

The figures are in LSB. "Before" is the generator of commit a5ac041, run with
``benches/bow.py`` outside CI, and "after" the sign-off run of commit 15016cf (the crossing
from ``make crossings`` on commit 466016e). The DAC's own part stays below 0.05 LSB at the locked corners, and
the reset switch and the amplifier's input carry less than 0.005 LSB, so the currents into x
were never the cause.

The pair's inputs never leave ``vstart``, so the pair's V_SG and the loads' V_GS must fit
between 0.150 V and the supply at every point of the process grid. The first build's
pfet_01v8_lvt pair kept only 10 mV of V_SD - V_DSsat at fs, 100 C, 1.71 V, low passives,
where the pfet's V_SG is least and the nfet's V_GS greatest (generator bench at the 40 points
on commit ab7b194; design review R62, R68). The regular-threshold pfet sits higher, and both
inputs keep 572 mV or more there (``make pvt`` on commit 37f239e). The room then goes to the
tail at the other end of the grid (sf and ss, 0 C, 1.71 V, low passives), where the pair's
V_SG is greatest. The pair is 16 um wide so that it works nearer weak inversion: the reset's
last part settles at g_m1 / C_c, and on a 2.9 pF bus at slow_hot the reset took 210 ns with a
16 um pair against 252 ns with an 8 um one on the same tail current (generator-alone reset
transients outside CI, not kept).

The series resistor puts a zero at twice the unity-gain frequency. It was sized for the first
build's boosted reset state, whose tripled g_m1 left 38 to 49 degrees of phase margin without
it (generator bench runs outside CI on the repair before the resistor went in). No state of
the amplifier is boosted now while its loop is linear, and the zero costs speed on a light
bus (see Reset and boost).

Reset and boost
---------------

While ``run`` is low the reset switch (nfet_01v8 W 2, L 0.15) shorts C_ramp, and the
amplifier is a unity-gain follower of ``vstart``. It holds the bus through sampling and the
hold and takes back the charge that the bottom plates bring onto the bus.

When ``run`` falls, x is shorted to the bus, about 0.9 V above ``vstart``, and the pair is
steered fully to one side; the tail current then slews C_c. The slew boost shortens this: an
nfet_01v8_lvt (W 20, L 0.5) with its gate on x conducts while x is well above ``vstart``, up to
the 4 uA that its series device takes from a 0.5 uA bias leg of its own, and a pfet_01v8_lvt
mirror (L 0.5) adds three times that to the tail. As x comes back towards ``vstart`` the sense
device turns off, so the boost ends by itself before the loop is linear again. It needs no
latch, no switch and no pin, and the generator no longer takes ``sample``.

The first build kept two more tails and two more load pairs on from ``run`` falling until the
next ``sample``, set and cleared by a latch (design review R22, R43). That boost held the bus
0.22 to 0.35 LSB off its start while it was on, and at idle it never ended, which put the
generator over 50 uA at the cold, low-passives points (R55, R63). Ending it by a timed fade
was tried first: any fade of a first-stage tail current moves the bus by about the rate of
change of the current times the mirror's time constant over g_m1, and fades of 100 to 600 ns
threw the bus by 1 to 20 mV, against the 78 uV of 0.1 LSB, with or without the load pairs
fading beside the tail (generator-alone reset transients at slow_hot, tt and fast_cold
outside CI, not kept). With a boost that depends on x alone there is no state whose offset
differs, and the bus returns to its start level; the review of the change found the rest level of
the generator alone within 0.3 uV of the start at all 41 points of the grid (design review R70).

The reset figure now follows the stretch row's own words: the time from ``run`` falling until
the bus stays within 0.1 LSB of the level it held when ``run`` last rose. The conversion bench
prints it as ``reset_ns`` and, once more, the old figure to the bus's own rest level as
``reset_rest_ns``; with no boost left on after the reset the two differ by at most 10.4 ns over
the grid (``make pvt`` on commit b1099f9).

The slew boost does not speed the linear part of the reset, which runs at the unboosted
g_m1 / C_c, so the reset misses its 200 ns stretch row at three of the four corners (Figures
below). On the 8-channel bus the follower is slower than on the 16-channel one, because the
compensation zero at twice the unity-gain frequency pulls its closed-loop pole down to about
two thirds of that frequency when the second pole is far. Three attempts are recorded against
the row:

- A sense device of 80 um, which keeps the boost on closer to ``vstart``: 221, 296, 305 and
  156 ns at tt, slow_hot, slow_cold and fast_cold on the 8-channel array (conversion bench on
  the schematics, outside CI, on the working tree before commit b1099f9), against 235,
  323, 337 and 166 ns at 20 um. It leaked 11.5 % of the tail current at slow_hot at rest, so
  the 20 um device stays.
- A shorter zero resistor (about 9.5 kOhm), tried on the generator with the 80 um sense device:
  193 ns on an 8-channel bus at slow_hot but 264 ns on the 16-channel bus, where the follower
  rings by 6 mV (generator-alone reset transients outside CI, not kept).
- The review's own trials on its stand-in generator: C_c cut to 0.55 times rings at slow_hot
  (272 ns), and a doubled tail reaches 222 ns at slow_hot but puts fast_cold at 55.5 uA
  (design review R70).

The reset row therefore stays listed with its best figure. The generator current row, by its
own words, is met at the four corners: the average over an event period at 60 kHz, count
buffers included, and the idle current, whichever is greater.

The hold is 40 cycles. Without a boost the bottom plates' kick left 0.110 LSB on 8
channels and 0.128 LSB on 16 at slow_hot after 32 cycles (settle bench runs outside CI on the
repair before the hold was lengthened). After 40 cycles the 8-channel schematic leaves at most
0.041 LSB at the four corners (``make pvt`` on commit b1099f9, Figures below), and the settle
row binds that array alone. With the drawn front end in every channel, 16 channels at slow_hot
with every input at 1.0 V are not within 0.1 LSB when ``run`` rises (design review R76).

Start of the ramp
-----------------

When ``run`` rises the amplifier must take up the lag, and the bus leaves its settled line for
a few time constants. No boost changes state on this edge, so the transient is the lag alone. The
sizing step makes the lead long enough for twice the lag to decay to 0.1 LSB at slow_hot
(37 cycles). The ramp starts from V_start at 0.150 V, which leaves the code 0 to 1 transition
three sigma of the offsets below 0.2 V. The amplifier's offset (about 4 mV sigma) moves the
whole ramp, so it is the largest of them.

Figures
-------

The figures below come from ``make pvt`` on commit b1099f9, at the four locked corners, on the
schematics (neither the generator nor the arrays has a layout yet). The same benches run in the
sign-off run inside ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Reference and PTAT loop gain margin, the lesser
     - 7.6 dB
     - 7.8 dB
     - 7.2 dB
     - 7.5 dB
   * - Amplifier phase margin, least of two states and 8 or 16 channels
     - 73.2 deg
     - 76.3 deg
     - 78.3 deg
     - 68.1 deg
   * - Least V_DS - V_DSsat of the DAC units on x
     - 111 mV
     - 102 mV
     - 115 mV
     - 115 mV
   * - Least V_DS - V_DSsat of the amplifier (the output sink)
     - 78 mV
     - 65 mV
     - 88 mV
     - 81 mV
   * - Ramp bow, INL of the count-still ramp
     - 0.036 LSB
     - 0.094 LSB
     - 0.073 LSB
     - 0.027 LSB
   * - Bus against its start when ``run`` rises, 8 inputs at 1.0 V
     - 0.003 LSB
     - 0.041 LSB
     - 0.009 LSB
     - 0.001 LSB
   * - Bus against its settled line at the first count edge
     - 0.007 LSB
     - 0.036 LSB
     - 0.008 LSB
     - 0.006 LSB
   * - Trim code, calibrated (predicted)
     - 191 (190)
     - 437 (437)
     - 285 (281)
     - 75 (74)
   * - Code 0 to 1 transition (predicted)
     - 176.7 mV (177.2)
     - 173.7 mV (175.0)
     - 174.8 mV (176.8)
     - 178.6 mV (178.4)
   * - DNL, INL of the calibrated ramp
     - 0.015, 0.043 LSB
     - 0.010, 0.053 LSB
     - 0.015, 0.073 LSB
     - 0.013, 0.032 LSB
   * - Code width
     - 1.121 LSB
     - 1.119 LSB
     - 1.120 LSB
     - 1.121 LSB
   * - Full scale (1.0 V input)
     - 978.4 cycles
     - 983.0 cycles
     - 980.9 cycles
     - 975.7 cycles
   * - Power per channel, count buffers included
     - 13.0 uW
     - 9.6 uW
     - 10.3 uW
     - 17.7 uW
   * - Generator current, idle
     - 38.5 uA
     - 31.6 uA
     - 32.8 uA
     - 46.9 uA
   * - Generator current over an event period at 60 kHz
     - 39.6 uA
     - 32.7 uA
     - 33.8 uA
     - 48.1 uA
   * - Reset, to within 0.1 LSB of the start
     - 235 ns
     - 324 ns
     - 325 ns
     - 166 ns
   * - Reset to the rest level (the first build's figure)
     - 235 ns
     - 313 ns
     - 323 ns
     - 166 ns

Every code channel of the conversion read the code that the behavioural loop predicts for its
input at every corner; the 1.0 V input read one code above the loop at slow_hot (946 against
945), inside its offset. Inputs of 0.10 V and 0.15 V, their latches started on a stale Gray 682,
read code 0 with done high. The reset misses its 200 ns stretch row at tt, slow_hot and
slow_cold (Reset and boost). The generator current holds its 50 uA stretch row, at most
48.1 uA at fast_cold over an event period at 60 kHz.

The event-period figure was worked again by hand from the bench's own phase currents at tt:
38.544 uA for 1.02 us of sample, 38.527 uA for the 0.25 us hold, 38.464 uA for the 6.631 us run
and 40.581 uA for the 0.2 us reset give 312.1 pC, the 865 count edges that the short run held
still add 21.1 fC each, and the idle current of 38.549 uA fills the rest of the 16.667 us
period; the sum over the period is 39.633 uA against the bench's 39.634 uA
(``tests/test_supply.py`` repeats it from the printed lines). The reset was read by hand off
the slow_hot waveform of the same run: the bus was 79.2 uV above its level at ``run`` rising
323 ns after ``run`` fell and 77.4 uV at 324 ns, so it entered the 78.1 uV band at 323.6 ns,
against the bench's 323.6 ns. Measured to the bus's own rest level, 22 uV above the start, the
figure is 313 ns, so the two definitions are told apart there.

The sizing's PTAT current and the PTAT loop's simulated current (generator bench) agree within
2.4 % at tt (0.976 against 1.000 uA), slow_hot and fast_cold, and within 7.6 % at slow_cold
(0.730 against 0.790 uA).

Short form against the full count
---------------------------------

In CI the conversion bench runs the count only in windows around the codes it latches and
holds it still in between (``MENWIL_COUNT=short``, the default). ``make fullcount`` runs the
same bench with the whole count. At tt, on commit 466016e (the short form with the bench's
script on the schematic, the full count through ``make fullcount``'s command at tt alone):

.. list-table::
   :header-rows: 1

   * - Figure
     - Short form
     - Full count
   * - Codes of the eight channels
     - 0, 1, 28, 511, 937, 512, 1022, 1023
     - the same
   * - DNL, INL of the run's own bus
     - 0.0136, 0.0509 LSB
     - 0.0136, 0.0510 LSB
   * - Full scale
     - 972.70 cycles
     - 972.70 cycles
   * - Power per channel
     - 12.94 uW
     - 12.74 uW
   * - Reset
     - 158.9 ns
     - 158.9 ns
   * - Time of the conversion run
     - 373 s
     - 1479 s

The short form's power adds the count edges it held still at the charge per edge measured in
its second window, which comes out 1.6 % high. On the schematic the count does not reach the
bus, so the two buses agree; the count's coupling after extraction is the count coupling
bench's (design review R36), which is not built.

Every transient of the benches runs with KLU. On the settle bench's deck at tt (commit 466016e,
8 channels, 0.6 us) ngspice took 105 s with KLU and 142 s without, one thread each, side by
side on the same machine.

Crossings
---------

``make crossings`` runs the generator, settle, bow and conversion benches at the three
crossings through ``signoff/adc10-crossings.toml``. The crossings are points of the process
grid as well, and the grid's run below supersedes this table for the present design, which
it predates. On commit 466016e (the three corners run
side by side with the target's command) every row held but the reset's stretch row at ff,
100 C, 1.89 V, high passives:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 100 C, 1.71 V, low passives
     - ss, 0 C, low passives
     - ff, 100 C, 1.89 V, high passives
   * - Trim code, calibrated (predicted)
     - 160 (159)
     - 115 (110)
     - 351 (352)
   * - Code 0 to 1 transition (predicted)
     - 176.1 mV (176.3)
     - 175.6 mV (176.9)
     - 173.3 mV (174.4)
   * - Margin below 0.2 V after three sigma
     - 9.2 mV
     - 9.7 mV
     - 12.0 mV
   * - DNL, INL of the calibrated ramp
     - 0.007, 0.098 LSB
     - 0.012, 0.043 LSB
     - 0.010, 0.049 LSB
   * - Ramp bow (bow bench)
     - 0.102 LSB
     - 0.036 LSB
     - 0.061 LSB
   * - Bus at the first count edge
     - 0.021 LSB
     - 0.008 LSB
     - 0.028 LSB
   * - Amplifier phase margin, least
     - 58.0 deg
     - 62.2 deg
     - 68.1 deg
   * - Least amplifier headroom
     - 62 mV
     - 78 mV
     - 69 mV
   * - Full scale
     - 971.1 cycles
     - 969.9 cycles
     - 976.5 cycles
   * - Generator current
     - 38.6 uA
     - 49.4 uA
     - 29.3 uA
   * - Reset to the rest level
     - 121 ns
     - 118 ns
     - 216 ns

Every channel read the loop's code and the underflow input read code 0 with done high at each
crossing. Before the repair, a run of the same bench outside CI on commit a5ac041 gave an INL of
0.54 LSB at ff, 100 C, 1.71 V, with the code 0 to 1 transition at 0.1997 V.

Process grid
------------

The kit has five process corners, and a mixed one (sf, fs) moves the n and p devices apart,
which no locked corner does. ``make pvt`` crosses them with 0 and 100 C, 1.71 and 1.89 V and low
and high passives. The run on commit b1099f9 is recorded point by point in the process grid
note; the conversion, which gives the reset and the generator current, ran there at all 41
points. It held every binding row at every point it ran:

- Generator: loop margin of the reference and the PTAT loop at least 7.1 dB (sf, 0 C, 1.71 V,
  low passives), amplifier phase margin at least 65.6 deg (fs, 100 C, 1.71 V, low passives),
  DAC headroom at least 101.9 mV, amplifier headroom at least 54.5 mV (the output sink at
  V_start, fs, 100 C, 1.89 V, low passives).
- Bow at most 0.105 LSB (ss, 100 C, 1.71 V, low passives), bus at ``run`` at most 0.041 LSB and
  at the first count edge at most 0.036 LSB (slow_hot).
- Channel headroom at least 94.2 mV (fs, 100 C, 1.71 V), lowest top plate 18 mV above ground
  (sf, 0 C, 1.71 V, high passives).
- Conversion at all 41 points: every code channel read the loop's code, DNL at most 0.016 LSB
  and INL at most 0.107 LSB (ss, 100 C, 1.71 V, low passives), full scale at most 983.1 cycles,
  power per channel at most 21.6 uW, the calibrated code at least 14.5 % of the span from an
  end and within 0.78 % of the span of its prediction, and the code 0 to 1 transition at least
  11.2 mV below 0.2 V after three sigma (fs, 0 C, 1.89 V, low passives).

The generator current holds its stretch row at every point, at most 48.3 uA at fs, 0 C, 1.89 V,
low passives (the greater of its event-period average at 60 kHz and its idle current). The reset
splits by the passives corner. At low passives it is 158 to 183 ns at all 20 points, inside the
row; at high passives and at tt it is 235 to 325 ns at all 21, outside. The amplifier's bias
follows 1/R and C_c follows the MiM corner, so its time constant follows R C, and the
high-passives points have both the least bias and the largest capacitor. The stretch row stays
listed with its best figure (Reset and boost).

No deck of the run printed an error line. The reference's own operating point, which keeps no
start levels so that the start-up transients are compared with an independent solution, went
through gmin stepping at 37 of the 41 points; every other generator deck starts from the levels
a power-up leaves.

A corner that no file of the package names runs as well. ``tests/cases/corners_warm.toml``
adds fs, 50 C, 1.75 V, high passives to the locked corners; the conversion there on commit
e888d9e (the same design) ran the kit study's passive decks at that corner, predicted trim code
295, calibrated 297, and held every binding row, with a reset of 207 ns. The generator bench
there, on commit 37f239e, held its rows (amplifier headroom 75.0 mV, phase margin 72.4 deg)
without an error line.

Count bus
---------

Each count bit is buffered once by a sky130_fd_sc_hd__buf_4 on vddd. The trim bits and ``run``
are inverted by sky130_fd_sc_hd__inv_1 cells on vddd.
