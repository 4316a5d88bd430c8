adc10_front
===========

The front end is the channel's hold capacitor and its auto-zeroed comparator. The hold
capacitor is also the comparator's input capacitor, so the comparator always trips at the
same gate voltage whatever the input, and the comparator common mode never follows the
input range.

Circuit
-------

While ``sample`` and ``az`` are high, the bottom plate of C_hold follows ``vin`` and both pair
gates are shorted to their drains. The top plate then holds V_AZ, the diode voltage of the
mirror load, and the reference side holds V_AZ plus the comparator's own offset on a matched
capacitor to vss. ``az`` falls first and ``sample`` second, so the sample is taken on the top
plate. ``convert`` then moves the bottom plate onto the ramp. The top plate follows as
V_AZ + a (V_ramp - V_in), where a is the attenuation from the bottom plate to the gate, and
``out`` rises when the ramp crosses the held input.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vin
     - analog in
     - channel input, 0.2 to 1.0 V
   * - ramp
     - analog in
     - ramp bus
   * - vbp
     - bias
     - tail bias line from the generator's diode (5 uA in the benches)
   * - sample
     - in
     - bottom plate on ``vin`` while high
   * - az
     - in
     - auto-zero while high
   * - convert
     - in
     - bottom plate on ``ramp`` while high; never high together with ``sample``
   * - out
     - out
     - high once the ramp has crossed the held input
   * - vdda, vss
     - supply
     - analog supply and the one ground

The preamplifier is a pfet_01v8_lvt pair (W 27.5, L 0.5 in six fingers per side) with its
n-well on vdda, on a 4.6 uA tail (W 9.2, L 1) and a mirror load of long nfet_01v8 devices
(W 0.73, L 4). The second stage is a copy of the mirror device on half the tail current, so
it trips when the mirror output returns to V_AZ. An inverter buffers its output. The hold and
reference capacitors are 19.37 um squares of cap_mim_m3_1 (0.77 pF). These sizes come from
the sizing step (``doc/sizing.rst``); the switches and the logic keep the sizes of the
configuration.

Design choices
--------------

- V_AZ is one long NMOS diode near its zero-temperature point, sized to stay at 0.85 V or
  more at every corner, so the top plate keeps above 0 V when a 1.0 V input moves to
  V_start, and the tail keeps its headroom at slow_cold. A stacked diode load gave 1.2 to
  1.5 V and left the tail no room at 1.71 V.
- The pair runs near weak inversion, where its g_m/I_D is 80% of the weak-inversion value.
  A longer pair (W 20, L 1 in the first trials) needed 0.65 V of V_SG at slow_cold.
- The bottom-plate gates use lvt devices. With a regular pfet_01v8 both halves of the gate
  were weak near 0.9 V at slow_cold, the bottom plate lagged the ramp, and the trip-curve INL
  reached 0.40 LSB.
- The held noise is read as top plate minus bottom plate minus the reference side, because
  the frozen error is the charge on the top plate. Read on the top plate alone, the bottom
  switch's wideband noise adds about 250 uV that is not frozen.
- The held term is integrated from 25 kHz, as in design review R14, because flicker noise
  below the auto-zero rate is removed by the auto-zero itself. The convert-state term keeps
  the full 100 Hz to 10 GHz band.
- The auto-zero switches are single lvt pfets. The held noise hardly changed between widths of
  0.42 and 8 um, so they are kept small for their charge.

Measured
--------

The figures below come from the sign-off run inside ``.ci/run`` on a clean clone of commit
6c91140, on the extracted cell (Magic, capacitance only). Rows with samples ran at tt only;
the other rows ran at the four locked corners. The trip, offset, decision and headroom benches
drive the bottom plate with a ramp of the sized slope (140.9 mV/us), which the netlister writes
into ``adc10_params.spice`` from the sizing output.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Noise, root sum of convert-state and held terms
     - at most 0.3 LSB
     - 0.200 LSB
     - slow_hot (0.186 LSB at tt: 0.117 convert-state, 0.145 held)
   * - Offset sigma at 0.2, 0.6 and 1.0 V
     - at most 3 LSB
     - 0.933 LSB
     - tt, 40 samples
   * - Trip-curve INL, nine inputs
     - at most 0.25 LSB
     - 0.023 LSB
     - slow_cold
   * - Least V_DS - V_DSsat of the comparator
     - at least 50 mV
     - 102 mV
     - slow_cold, tail device
   * - Lowest top plate, 1.0 V input
     - at least 0 V
     - 0.078 V
     - fast_cold
   * - Net charge of one decision on the ramp bus
     - at most 0.015 fC
     - 0.0050 fC
     - slow_hot
   * - Load step of one decision on the ramp bus
     - at most 2.5 fF
     - 0.20 fF
     - tt

In the same run the cell is 1801 um2 with 210 fF of extracted wiring capacitance. The trip error itself, a
fixed shift of 6.0 to 8.0 LSB from the comparator delay on the sized bench ramp, was read
from the trip bench's logs of the same run; it moves with the corner, not with the input.

The lowest top plate is a dip of a few nanoseconds when the bottom plate moves onto the ramp,
while the tail node catches up with the pair. Just before the ramp starts the top plate has
settled 7 to 31 mV higher (0.106 V at fast_cold, ``top_settled_v`` of the headroom bench in the
same run), where it follows V_AZ less the attenuation times the step. On the schematic at
slow_cold the settled level lies about 1 mV from that hand figure and the dip 26.5 mV below it
(``tests/test_headroom.py``; the dip is the listed miss ``menwil:miss:top_plate_dip``).

Bench wall times
----------------

Thread times of the benches in the same CI run (8 cores, printed by
``python3 -m menwil.walltime build/signoff/adc10``), summed over their runs: decision 10.6 s,
headroom 4.7 s, model 0.1 s, noise 1.6 s, offset 105.3 s over its 40 runs and trip 57.3 s.
