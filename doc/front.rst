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

The preamplifier is a pfet_01v8_lvt pair (W 40, L 0.5 in eight fingers) with its n-well on
vdda, on a 5 uA tail and a mirror load of long nfet_01v8 devices (W 0.8, L 4). The second
stage is a copy of the mirror device on half the tail current, so it trips when the mirror
output returns to V_AZ. An inverter buffers its output.

Design choices
--------------

- V_AZ is one long NMOS diode near its zero-temperature point. It stays between 0.87 and
  0.95 V over the corners, so the top plate keeps above 0 V when a 1.0 V input moves to
  V_start, and the tail keeps its headroom at slow_cold. A stacked diode load gave 1.2 to
  1.5 V and left the tail no room at 1.71 V.
- The pair runs in weak inversion. Its V_SG at slow_cold is 0.52 V with W 40, L 0.5, against
  0.65 V with W 20, L 1.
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
e8a7702, on the extracted cell (Magic, capacitance only).
Rows with samples ran at tt only; the other rows ran at the four locked corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Noise, root sum of convert-state and held terms
     - at most 0.3 LSB
     - 0.182 LSB
     - slow_hot (0.169 LSB at tt: 0.111 convert-state, 0.127 held)
   * - Offset sigma at 0.2, 0.6 and 1.0 V
     - at most 3 LSB
     - 1.03 LSB
     - tt, 40 samples
   * - Trip-curve INL, nine inputs
     - at most 0.25 LSB
     - 0.023 LSB
     - slow_cold
   * - Least V_DS - V_DSsat of the comparator
     - at least 50 mV
     - 119 mV
     - slow_cold, tail device
   * - Lowest top plate, 1.0 V input
     - at least 0 V
     - 0.107 V
     - fast_cold

The cell is 52.5 um by 41.2 um (2165 um2) with 249 fF of extracted wiring capacitance. The
trip error itself, a fixed shift of 5.7 to 7.6 LSB from the comparator delay on the 131 mV/us
bench ramp, was read from the trip bench's logs of the same run; it moves with the corner, not
with the input.

On the schematic, which carries no junction areas, the convert-state term reads about
0.157 LSB at tt (``signoff sim signoff/adc10.toml noise --schematic --corner tt``) instead of
0.111 LSB. The extracted netlist adds junction and wiring capacitance on the comparator's
internal nodes, which should narrow its bandwidth; no run has isolated that cause.

Bench wall times
----------------

Wall times of the benches in the same CI run (8 cores, printed by
``python3 -m menwil.walltime build/signoff/adc10``): headroom 2.5 s, noise 0.8 s, offset 14.2 s
(98.6 s summed over its 40 runs) and trip 14.3 s. The whole ``make test`` took 32 s.
