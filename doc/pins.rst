Array pins and timing
=====================

An array of N channels shares one generator. This note holds the pins of adc10_array4,
adc10_array8 and adc10_array16 and the timing that the chip's digital core must keep. The
netlists of the arrays exist; their layouts do not yet. V_start, the trim law, the hold
and the lead are the sizing step's and the configuration's (``menwil size`` on the commit of
this note). In the SPICE netlists a bus bit is a separate pin, for example ``count3``,
``trim8``, ``vin5``, ``done5`` and ``code5_9`` for bit 9 of channel 5, and the pins come in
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
     - ramp start reference, 0.150 V (the sizing step's low-end margin)
   * - sample, az
     - in
     - sample and auto-zero, shared
   * - clear
     - in
     - resets the done flags
   * - run
     - in
     - ramp runs when high, resets when low
   * - trim[8:0]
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

After ``sample`` and ``az`` fall (``az`` first), the hold lasts 40 cycles and ``run`` rises. The
count stays at 0 for the lead of 37 cycles and then runs from 0 to 1023, one Gray step per
cycle. ``clear`` is released one cycle after ``run`` rises. By then ``run`` has opened every
channel's latches onto the resting count, so an input that already lies below the bus sets done
at once and latches code 0 (underflow). Released before ``run``, such a channel would set done
with its latches still closed and keep the previous event's code (design review R37).

The hold is for the kick that the bottom plates give the bus when they leave their inputs. At
slow_hot the bus needs more than 32 cycles to return within 0.1 LSB of its start on 8 channels
and 16 channels. What is left when ``run`` rises after the 40 cycles is given in the generator
note (Reset and boost). The generator does not take ``sample``. Its reset boost follows the
integrator's summing node and is off whenever the loop is linear, so it needs no phase to end.

vstart sits in the signal path for the whole ramp, because the amplifier holds C_ramp's
other plate at vstart while it integrates. The pin must be driven from a low-impedance
reference and kept quiet through the conversion. A design review found 0.62 LSB of INL at
slow_hot with vstart fed through 20 kOhm and 10 pF (design review R29). vddg must be as quiet:
the DAC's reference mirror works at a V_SD that follows vddg, and a review of the 9-bit
generator found the slope moving 0.09 % per 10 mV of vddg (R52).

The trim code holds the full-scale row only near the temperature at which it was calibrated.
A code calibrated at 27 C fails to convert 1.0 V within 6.4 us at 60 C and at 100 C (design
review R76). The calibration must therefore run at the operating temperature, and again
whenever the die temperature moves.

A calibration started 10 us after a fast supply ramp fails, because the DAC's gate line is then
still far from settled and the DAC carries almost none of its current, so the search picks a
wrong code (R73, R76). The wait that the 9-bit DAC needs after power-up is not measured yet.

The count must stay at 1023 for at least one full cycle after ``run`` falls, and only then
return to 0. A channel whose input lies above the top of the ramp never fires, so its
latches are still open when ``run`` falls. Gray 1023 and Gray 0 differ in the top bit alone,
so a count that returned to 0 on the same edge would race the latch enable. The latch would
then close on 0, an error of 1023 codes (design review R16). The hold of 1023 is not yet
checked on adc10_array16 at every corner.
