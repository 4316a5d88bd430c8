Array pins and timing
=====================

An array of N channels shares one generator. This note holds the pins of adc10_array4,
adc10_array8 and adc10_array16 and the timing that the chip's digital core must keep. The
netlists of the arrays exist; their layouts do not yet. V_start, the trim law, the hold
and the lead are the sizing step's and the configuration's (``menwil size`` on the commit of
this note). In the SPICE netlists a bus bit is a separate pin, for example ``count3``,
``trim7``, ``vin5``, ``done5`` and ``code5_9`` for bit 9 of channel 5, and the pins come in
the order of the table.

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
     - ramp start reference, 0.168 V (the sizing step's low-end margin)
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

After ``sample`` and ``az`` fall (``az`` first), the hold lasts 32 cycles and ``clear`` is
released once the bus is within 0.1 LSB of V_start. ``run`` then rises. The count stays at
0 for the lead of 40 cycles and then runs from 0 to 1023, one Gray step per cycle.

The hold is longer than the plan's 8 cycles because the generator's amplifier, not a
separate sink, takes back the charge of the bottom plates, and a comparator that the kick
has tripped needs its own delay to recover. The review of the integrator found 114 to 181 ns
of settling on 8 channels and 184 to 263 ns on 16 in its own circuit (design review R26).
The settle bench checks the bus when ``clear`` falls; in the sign-off run on a clean clone of
commit bae8253 it was at most 0.042 LSB from its start on 8 channels, at slow_hot.

vstart sits in the signal path for the whole ramp, because the amplifier holds C_ramp's
other plate at vstart while it integrates. The pin must be driven from a low-impedance
reference and kept quiet through the conversion. A design review found 0.62 LSB of INL at
slow_hot with vstart fed through 20 kOhm and 10 pF (design review R29). The trim
calibration must start at least 10 us after the supplies and the reference are up, because
the DAC's gate line needs about 6.4 us to settle to 0.1 % (R32).

The count must stay at 1023 for at least one full cycle after ``run`` falls, and only then
return to 0. A channel whose input lies above the top of the ramp never fires, so its
latches are still open when ``run`` falls. Gray 1023 and Gray 0 differ in the top bit alone,
so a count that returned to 0 on the same edge would race the latch enable. The latch would
then close on 0, an error of 1023 codes (design review R16). The hold time is checked at
every corner on adc10_array16 once the latches exist.
