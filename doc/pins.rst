Array pins and timing
=====================

An array of N channels shares one generator. This note holds the pins of adc10_array4,
adc10_array8 and adc10_array16 and the timing that the chip's digital core must keep. The
arrays are not built yet; the rules below are what their benches will check. V_start, the
trim law and the lead are the sizing step's (``menwil size`` on commit fe96df0).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vin[N-1:0]
     - analog in
     - channel inputs, 0.2 to 1.0 V
   * - vstart
     - analog in
     - ramp start reference, 0.173 V (the sizing step's low-end margin)
   * - sample, az
     - in
     - sample and auto-zero, shared
   * - clear
     - in
     - resets the done flags
   * - run
     - in
     - ramp runs when high, resets when low
   * - trim[7:0]
     - in
     - ramp current trim, I_ramp = I_unit (167 + code)
   * - count[9:0]
     - in
     - Gray count, buffered once at the generator end
   * - code<i>[9:0]
     - out
     - latched Gray code of channel i
   * - done[N-1:0]
     - out
     - conversion finished
   * - vddg, vdda, vddd
     - supply
     - generator, channel analog, latches and bus buffers
   * - vss
     - ground
     - one ground for everything

Conversion timing
-----------------

After ``sample`` and ``az`` fall (``az`` first), the hold lasts 8 cycles and ``clear`` is
released once the bus is within 0.1 LSB of V_start. ``run`` then rises. The count stays at
0 for the lead of 35 cycles and then runs from 0 to 1023, one Gray step per cycle.

The count must stay at 1023 for at least one full cycle after ``run`` falls, and only then
return to 0. A channel whose input lies above the top of the ramp never fires, so its
latches are still open when ``run`` falls. Gray 1023 and Gray 0 differ in the top bit alone,
so a count that returned to 0 on the same edge would race the latch enable. The latch would
then close on 0, an error of 1023 codes (design review R16). The hold time is checked at
every corner on adc10_array16 once the latches exist.
