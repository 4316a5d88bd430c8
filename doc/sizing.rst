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
       perimeter density, at the four corners and the three crossings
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
  Solving V_EB(I) = I R gives 3.50 to 6.28 uA over the corners and crossings.
- Ramp: C_ramp from kT/C within 0.05 LSB at 100 C, two MiM squares of 28.91 um (3.38 pF),
  and 0.472 uA at tt. The ramp is an integrator, so the trim DAC at x sees only the swing of
  the bus divided by the amplifier's gain (6035 at slow_cold), and 162 kOhm of output
  resistance keeps the bow within 0.3 LSB.
- Trim: I_ramp = I_unit (167 + code) with an 8-bit code, steps of at most 0.6% and a span of
  2.53 against the 2.42 the corners need. The codes are 83 at tt, 234 at slow_hot and 9 at
  fast_cold, each at least 3% inside both ends.
- Ramp amplifier: a two-stage Miller OTA with C_c = 0.5 pF on a 2.9 pF bus. The second-stage
  g_m keeps the second pole 2.2 times above the unity-gain frequency, with the output
  device's own gate on the first stage's output. Its density is searched for the least
  current. The time constant is 24 ns at tt, where the generator draws 50 uA. Its bias and
  the reference follow V_EB/R, so the time constant is 38.5 ns and the current 35 uA at
  slow_hot, and 16.9 ns and 62.6 uA at fast_cold.
- Amplifier headroom: the inputs always sit at V_start, so the sizing checks the input pair
  over its mirror load and the output sink at V_start, at slow_cold and fast_cold. The least
  is 79 mV, in the sink.

Cycle budget
------------

The lead is the comparator delay plus the time for the start of the ramp to settle within
0.1 LSB at slow_hot. When ``run`` rises the bus leaves its settled line by about twice the
lag S tau, because the amplifier's reset boost turns off on that edge (a settle run at
slow_hot on the netlists just before commit 82cbbe7, with a 35-cycle lead), so the lead holds
ln(2 S tau / 0.1 LSB) = 4.9 time constants. The ramp takes what the other items leave of
1024 cycles.

.. list-table::
   :header-rows: 1

   * - Item
     - Cycles
   * - Lead (60 ns + 4.9 x 38.5 ns)
     - 40
   * - Ramp from V_start (0.168 V) to 1.0 V
     - 953
   * - Comparator delay spread
     - 2
   * - Trim residual (0.3%)
     - 3
   * - Done flag and latch
     - 1
   * - V_start buffer error, 3 sigma (2 mV)
     - 3
   * - Ramp buffer offset, 3 sigma
     - 3
   * - Channel offset, 3 sigma
     - 3
   * - Spare
     - 16

The calibrated slope is 139.7 mV/us and the ramp ends at 1.097 V. The code 0 to 1
transition is worked out at every corner with that corner's delay and time constant, one
cycle after the lead, where code 1 first shows. It lies at 0.195 V at worst, 1.9 mV below
0.2 V after three sigma of the bus error at release
(the two amplifier items and the channel offset together, 1.18 mV). A conversion cycle of
1 us sampling plus 32 + 40 + 1024 + 32 cycles serves 124 kHz per channel.

The two amplifier items of the budget date from the plan's two buffers and hold 2 mV at
three sigma each. The integrator has one amplifier, but a review found 3.4 to 6.5 mV of
offset sigma for amplifiers of its size (design review R31), so the budget is not yet
shown to hold. The seeded row that would show it is pending.

Against ngspice
---------------

The model bench prints the predictions at tt, and the sign-off run compares them with the
measured rows. The front-end figures below come from the sign-off run inside ``.ci/run`` on
a clean clone of commit 41e1638, on the extracted cell. The slope comes from the calibration
of the schematic conversion at tt in the run on commit bae8253; the goal itself waits for the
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
     - 0.931 LSB
     - 3.6%
   * - Noise at slow_hot (the budget's corner)
     - 0.200 LSB
     - 0.200 LSB
     -
   * - Slope at tt, default trim
     - 139.7 mV/us
     - 139.8 mV/us on the schematic
     - 0.07 % (schematic, not the goal)

``tests/test_offset_study.py`` repeats the 40-sample offset run on the schematic with the
second stage repeated four times in parallel (design review R15). Run with the test's own
functions on commit 5fa1162, the Monte Carlo sigma fell from 1.083 to 0.828 LSB (ratio 0.76)
and the prediction from 0.898 to 0.683 LSB (ratio 0.76). On the schematic the prediction is
17% below the Monte Carlo, against 3.6% on the extracted cell. The test asks for both ratios below 0.9, within 0.15 of each other,
and each prediction within 25% of its Monte Carlo.
