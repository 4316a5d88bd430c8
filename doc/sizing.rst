Sizing
======

``menwil size configs/adc10.toml`` derives the channel's front end and the shared generator
from the converter's figures, the budgets of the configuration and a committed study of the
kit. It prints every prediction with its equation and the values put into it, and writes
``build/sizing/adc10.json``, from which ``menwil netlist`` and ``menwil layout`` draw
``adc10_front``. The equations are held in sympy, so the printout shows them as used; numpy and
scipy solve. The sizes, currents and cycles in this note are what ``menwil size
configs/adc10.toml`` printed on the commit of this note; the kit figures are read from the
committed study files of the same commit.

Kit study
---------

Three generators of our own fit what the equations need from ngspice 45 on sky130A, each
writing a JSON file under ``src/menwil/data`` that says it is generated (``make kit`` runs all
three; they are not part of CI).

.. list-table::
   :header-rows: 1

   * - Command
     - Decks
     - Figures
   * - ``python3 -m menwil.kit_passives``
     - ``study/kit/passives``
     - V_EB of pnp_05v5 (3.40 um) at 5, 10 and 20 uA and its ideality, res_xhigh_po sheet
       and end resistance and its simulated temperature coefficient, cap_mim_m3_1 area and
       perimeter density, and the gain of the trim DAC's mirror chain at 3 to 6.5 uA of
       reference current, at every corner of ``signoff/adc10-pvt.toml`` (the four locked
       corners and the 40 points of the process grid)
   * - ``python3 -m menwil.kit_mos``
     - ``study/kit/mos``
     - threshold mismatch A_VT from 80 seeds of 8 pairs per geometry, an EKV fit, Early
       voltage, junction and overlap capacitance, white (gamma) and flicker (kf, af) noise
   * - ``python3 -m menwil.kit_table``
     - ``study/kit/table``
     - g_m/I_D, V_A, V_GS, vdsat and C_gg against current density at five lengths and two
       drain voltages, the lookup the comparator and buffer equations use

The study confirmed the plan's kit facts. ngspice applies no temperature coefficient to the
res_xhigh_po body (70.66 kOhm at 0 and 27 C, 70.64 kOhm at 100 C for 0.69 x 22.4 um), so
V_EB/R falls from 5.0 uA at tt to 3.50 uA at slow_hot for the resistor chosen below. The
pfet_01v8_lvt pair difference is 13.1 mV um (9.26 mV um per device) at the pair's density.
Two findings shaped the equations. The pair's white noise is about 0.52 x 2qI, half the
textbook value, and the one-slope EKV fit is 30% high in g_m/I_D at the load's inversion
level, which is why the comparator equations read the lookup tables.

Comparator
----------

The rules below fix what no budget decides. Each is a constant in ``src/menwil/sizing.py``
with its reason.

- The pair is pfet_01v8_lvt at L = 0.5 um, at the density where g_m/I_D is 80% of its
  weak-inversion value.
- The load is nfet_01v8 at L = 4 um, at the least density that keeps V_AZ at 0.85 V or more
  at every corner.
- The tail density gives the tail a V_DSsat 100 mV below what V_AZ and the pair's V_SG
  (with 0.1 V of body effect, its n-well being on vdda) leave at slow_cold.
- The source is half a tail, the sink a copy of the load, and the switches and logic keep
  the sizes of the configuration.

Three budgets then set the rest. The tail current makes the comparator's ramp delay,
a_1, the sum of its open-circuit time constants, equal to 60 ns at slow_hot. The hold
capacitor takes what the 0.2 LSB noise budget leaves beside the convert-state term at
slow_hot. The tail length is the shortest that keeps the offset sigma within 1 LSB at tt.

The convert-state noise is the input-referred white density of both pair and load devices
over the bandwidth 1/(4 a_1), plus their flicker noise from 100 Hz. The held term is
gamma_eff kT/C on the top plate with gamma_eff = 2 (gamma_p g_mp + gamma_n g_mn) / g_mp. The
offset is the spread of the voltage d2 must reach at the trip point against where auto-zero
left it, over the preamplifier gain, and the auto-zero charge mismatch. The second stage's
current error (source against tail) dominates it, as design review R15 expected. The wiring
of the first layout's extraction is added to each slow node.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Set by
   * - pair
     - 6 x 4.59 / 0.5 per side
     - g_m/I_D rule, 2.31 uA per side
   * - tail
     - 2 x 4.58 / 1.0
     - 4.61 uA from the delay budget, density from headroom
   * - source
     - 4.58 / 1.0
     - half the tail
   * - load, sink
     - 0.73 / 4.0
     - V_AZ of 0.85 V at fast_cold
   * - hold and reference capacitor
     - 19.37 x 19.37 MiM (0.77 pF)
     - noise budget at slow_hot

The equations predict a_1 of 49 to 60 ns over the corners, three times the plan's 20 ns. Most
of it is the d2 node (about 50 fF against 2.8 uS), and a quarter of that node is wiring. The
wiring matters as much as the devices: in runs of the noise bench at tt on the first layout's
extraction (the CI clone of commit 259df3f), deleting its wiring capacitors raised the
convert-state term from 0.111 to 0.142 LSB, while deleting the junction areas instead raised
it only to 0.117 LSB. The sizing step therefore adds the wiring that extraction found on each
slow node, and the Miller share of the d2-to-o2 and o2-to-out couplings.

Generator
---------

The sizing step sets what the plan asks of the generator and prints the trades. The netlist
of the generator is described in the generator note.

- Reference: 5 uA in each branch through 144.3 kOhm of res_xhigh_po (0.69 x 45.76 um).
  Solving V_EB(I) = I R gives 3.49 to 6.29 uA over the corners and the process grid.
- Ramp: C_ramp from kT/C within 0.05 LSB at 100 C, two MiM squares of 28.91 um (3.38 pF),
  and 0.476 uA at tt.
- Trim: I_ramp = I_unit (167 + code) with a 9-bit code, steps of at most 0.6 % and a span of
  4.06. The mirrors between the reference line and the units work at unequal drain voltages,
  and the gain that this adds, 1.37 to 1.71 over the grid at each point's own reference
  current, comes from the chain study. The grid then needs a span of 2.50. The tt code sits
  where both ends keep the same room, in codes: 190 at tt, 437 at slow_hot, 281 at slow_cold,
  74 at fast_cold, and 77 to 429 at the other grid points, at least 14.5 % of the span from
  an end.
- PTAT loop: delta V_EB of one pnp against 24, n V_T ln 24 = 85.2 mV at tt with the kit study's
  ideality of 1.037, across 85.2 kOhm of res_xhigh_po (27.02 um) for 1 uA. Over the grid it runs
  from 0.79 uA (0 C, high passives) to 1.47 uA (100 C, low passives).
- Amplifier bias: the tail and the output source take a share f of their current from the PTAT
  line and 1 - f from the reference line. The sizing tries f in steps of 0.01 and keeps the one
  whose amplifier current, (1 - f) I_ref / I_ref,tt + f I_p / I_p,tt, has the least ratio of its
  largest to its least value over the designed corners: f = 0.44, a spread of 1.36 against
  I_ref's 1.80. The scale is printed at every corner.
- Ramp amplifier: a two-stage Miller OTA with C_c = 0.5 pF and a 22.1 kOhm res_xhigh_po in
  series with it, 1/(2 g_m1), which puts a zero at twice the unity-gain frequency. The output
  sink is 0.75 um long; at 2 um its gate-drain capacitance, which grows as the bus nears the
  sink's saturation edge at the bottom of the ramp, bent the ramp (design review R42). The
  second-stage g_m keeps the second pole 2.2 times above the unity-gain frequency on a 2.9 pF
  bus. The current is sized at the point that draws the most (fs, 0 C, 1.71 V, low passives)
  for 47.5 uA, the target of the configuration, which keeps 2.5 uA below the row for the
  model's error at 1.89 V; the target holds a 2 uA allowance for the count buffers. The pair
  works near weak inversion, so its g_m/I_D follows 1/T, and the time constant C_c/g_m1 scales
  with C_c, with the amplifier's bias and with the absolute temperature: 22.1 ns at tt,
  35.4 ns at slow_hot, 26.0 ns at slow_cold and 15.1 ns at fast_cold. The generator draws
  40.1 uA at tt by the model.
- Amplifier offset: the pair (pfet_01v8, W 16, L 2) and the mirror loads (W 4, L 2) share an
  offset budget of 15 mV at three sigma. The sum of the pair's Pelgrom term and the loads'
  term through g_m3/g_m1 (1.14 at the loads' density) is 3.2 mV sigma. The width of the loads
  and their g_m depend on each other, so the sizing narrows them in passes until the width
  stops moving. For the sizes of the first review's netlist the same sum gives 5.28 mV against
  the 5.30 to 5.40 mV that its 40-seed runs measured (design review R49). The offset moves the
  whole ramp, so it is a cycle budget item and part of the low-end margin. The pair is 16 um
  rather than the 8 um that the offset alone needs, because the reset settles at g_m1 / C_c.
- Amplifier headroom: the inputs always sit at V_start, so the sizing checks the input pair
  over its mirror load and the output sink at V_start, at slow_cold and fast_cold, and the
  tail at slow_cold, where the pair's V_SG is greatest. The least is 83.6 mV, in the output
  sink at slow_cold. The slew boost runs only while the pair is steered and its loop open, so
  no linear state of the amplifier carries it.

Cycle budget
------------

The full-scale row counts from ``run`` rising, and the ramp leaves V_start on that edge, so
the ramp from V_start to 1.0 V, the slowest comparator delay and the slowest integrator lag
take the 1024 cycles with the margins. The lead is no item: the ramp climbs through it. The
plan's budget counted it, which left about 40 cycles unused (design review R41).

.. list-table::
   :header-rows: 1

   * - Item
     - Cycles
   * - Ramp from V_start (0.150 V) to 1.0 V
     - 971
   * - Comparator delay, slowest (60 ns at slow_hot)
     - 10
   * - Integrator lag, slowest (C_c/g_m1 at slow_hot)
     - 6
   * - Trim residual (0.3 %)
     - 3
   * - Done flag and latch
     - 1
   * - V_start source error, 3 sigma (2 mV)
     - 3
   * - Ramp amplifier offset, 3 sigma (9.6 mV)
     - 11
   * - Channel offset, 3 sigma
     - 3
   * - Spare
     - 16

The calibrated slope is 140.1 mV/us, so a code is 0.876 mV wide, 1.120 nominal LSB, and the
ramp ends at 1.079 V. The amplifier's offset takes 11 of those cycles, where the 2 mV that the
plan had carried for it would have taken 3.

The lead sets where count 0 starts. It is the comparator delay plus the time for the start of
the ramp to settle within 0.1 LSB at slow_hot. When ``run`` rises the amplifier takes up the
integrator's lag S C_c/g_m1, and the bus leaves its settled line by about twice that lag in the
tail of the transient (settle runs at slow_hot on the generator of this note), so the lead
holds ln(2 S tau / 0.1 LSB) = 4.84 time constants: 37 cycles. The trade against generator
current, at the grid point that draws the most:

.. list-table::
   :header-rows: 1

   * - tau at tt
     - Generator current
     - Lead
     - Highest first transition
   * - 10 ns
     - 93.0 uA
     - 20 cycles
     - 164.7 mV
   * - 15 ns
     - 63.5 uA
     - 27 cycles
     - 170.3 mV
   * - 20 ns
     - 51.0 uA
     - 34 cycles
     - 176.0 mV
   * - 30 ns
     - 39.4 uA
     - 50 cycles
     - 189.0 mV

The code 0 to 1 transition is worked out at every corner with that corner's time constant, one
cycle after the lead, where code 1 first shows. The delay that the calibration measures from the
bus crossing an input to done rising is 0.42 to 0.61 of the comparator's a_1 on the schematic
and about 0.7 on the extracted front end (trip bench), so the transition takes 0.4 a_1, which
puts it highest. A grid point takes the shortest delay of the locked corners, since the kit
table holds the comparator at those only, which is a bound rather than a prediction. The
transition lies at 176.8 mV at worst, 10.8 mV below 0.2 V after three sigma of the offsets at
release (the V_start source, the amplifier and the channel, 4.1 mV sigma together). A conversion cycle of 1 us sampling plus 40 + 35 + 1024 + 32
cycles serves 124 kHz per channel.

Against ngspice
---------------

The model bench prints the predictions at tt, and the sign-off run compares them with the
measured rows. The front-end figures below come from the sign-off run inside ``.ci/run`` on
a clean clone of commit 6c91140, on the extracted cell, whose offset bench runs on the sized
slope. The slope comes from the trim search of the schematic conversion at tt, and the trim
codes and first transitions from the calibration runs, of ``make pvt`` on commit b1099f9 with
the conversion at all 41 grid points (process grid note); the slope goal itself waits for the
extracted array.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Measured
     - Error
   * - Noise at tt
     - 0.187 LSB
     - 0.186 LSB
     - 0.7%
   * - Offset sigma at 0.6 V, 40 samples
     - 0.898 LSB
     - 0.933 LSB
     - 3.8%
   * - Noise at slow_hot (the budget's corner)
     - 0.200 LSB
     - 0.200 LSB
     -
   * - Slope at tt, default trim
     - 140.1 mV/us
     - 139.7 mV/us on the schematic
     - 0.3 % (schematic, not the goal)
   * - Calibrated trim code, the 41 grid points
     - 74 to 437
     - 75 to 437 on the schematic
     - 4 codes at most, 0.78 % of the span
   * - Code 0 to 1 transition, the 41 grid points
     - 175.0 to 178.4 mV
     - 173.7 to 178.8 mV on the schematic
     - 2.2 mV at most
   * - Ramp amplifier offset sigma, the first review's sizes (loads W 3.5, tail 4.5 uA)
     - 5.28 mV
     - 5.30 to 5.40 mV over 40 seeds at the four corners (design review R49)
     - 2 % at most

``tests/test_offset_study.py`` repeats the 40-sample offset run on the schematic with the
second stage repeated four times in parallel (design review R15). Run with the test's own
functions on commit 5fa1162, the Monte Carlo sigma fell from 1.083 to 0.828 LSB (ratio 0.76)
and the prediction from 0.898 to 0.683 LSB (ratio 0.76). On the schematic the prediction is
17% below the Monte Carlo, against 3.8% on the extracted cell (commit 6c91140). The test asks for both ratios below 0.9, within 0.15 of each other,
and each prediction within 25% of its Monte Carlo.
