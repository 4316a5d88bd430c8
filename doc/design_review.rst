Design review
=============

The plan was reviewed before any design work (findings R1 to R10), and the parts that
the fixes changed were reviewed once more (R11 to R15). The table keeps each finding
with the test or run that covers it, and whether that test exists in the project yet.
Figures quoted in the failing cases come from the review's own runs, not from ours.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 26 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - The trim spans 0.72 to 1.44, but the simulated slope needs 1.57 at slow_hot and
       0.71 at fast_cold, so 1.0 V lands near cycle 1100. ngspice applies no temperature
       coefficient to the res_xhigh_po body.
     - serious
     - Trim span at least 0.65 to 1.75 in steps of at most 0.6 %; the sizing model fits
       what ngspice does.
     - Calibration at the four corners and three crossings, chosen code 3 % inside both
       ends; full-scale rows at slow_hot.
     - no
   * - R2
     - A decided channel loads the ramp with its gate capacitance, so the slope depends on
       the other channels' inputs (INL 3 to 25 LSB on 8 channels).
     - serious
     - A low-impedance ramp buffer drives the bus; C_ramp never sees the channels.
     - Crosstalk bench on the 8-channel array at tt and slow_cold; 16 channels outside CI.
     - no
   * - R3
     - The floating hold node is dragged by the comparator's gate charge; the trip point
       sits 20 to 231 mV above the input.
     - serious
     - Auto-zeroed comparator whose input capacitor is C_hold, ramp on the bottom plate.
     - ``trip`` bench: nine inputs, trip-curve INL within 0.25 LSB at every corner
       (row ``trip_inl``).
     - yes
   * - R4
     - The comparator stack needs about 1.85 V at slow_cold against 1.71 V.
     - serious
     - Auto-zero fixes the comparator common mode near V_AZ; the pair n-well is on vdda.
     - ``headroom`` bench, row ``comparator_headroom`` (comparator part); ramp source and
       buffer parts come with the generator.
     - partly
   * - R5
     - Codes 0 to 3 have no crossing, and an input below V_start fires during hold.
     - serious
     - A lead with the count held at 0, count resting at 0, underflow reads 0, overrange
       1023 with done low.
     - Conversion bench with the code-0 and code-1 inputs at slow_hot and fast_cold.
     - no
   * - R6
     - The full-scale margin was spent twice: trim steps and a V_start taken from a V_GS.
     - serious
     - V_start is a buffered reference pin; a written cycle budget with spare cycles.
     - Calibrated 1.0 V conversion at slow_hot and at ff, 100 C, 1.71 V; a 0.200 V input
       at slow_cold reads its predicted code.
     - no
   * - R7
     - The 200 ns reset can't be met by followers that sink only their bias.
     - minor
     - A reset-only sink of about 100 uA in the ramp and V_start buffers.
     - Reset transient at slow_cold and fast_cold, and the generator current.
     - no
   * - R8
     - The sign-off run does not fit in 60 minutes with transistor-level latches at four
       corners.
     - serious
     - Conversion benches on the 8-channel array only, faults at tt, every bench timed.
     - CI prints each bench's wall time (``python3 -m menwil.walltime``); the whole run
       stays under 45 minutes.
     - partly
   * - R9
     - The swapped-input fault could pass silently when the swapped channel holds the 1023
       input.
     - major
     - The count rests at 0 and the swapped channel gets a mid-scale input.
     - The fault entry itself.
     - no
   * - R10
     - With V_AZ near 0.45 V the top plate reaches -0.37 V when the bottom plate moves to
       V_start, and forward-biases the auto-zero switch junction.
     - serious
     - V_AZ at least 0.8 V at every corner; the top plate stays above 0 V.
     - ``headroom`` bench, row ``top_plate_low`` (lowest top plate for a 1.0 V input).
     - yes
   * - R11
     - Moving the bottom plates from vin to the ramp kicks the shared bus by 0.31 to 0.40 V.
     - serious
     - An 8-cycle hold with the sinks on; ``clear`` is released once the bus is within
       0.1 LSB of V_start.
     - Settle bench, and a crosstalk victim at the code-1 input.
     - no
   * - R12
     - The lead ignored the ramp buffer's lag, which bends the first codes (INL 0.31 LSB at
       tau = 8 ns, 8.9 LSB at 70 ns).
     - serious
     - The sizing step sets tau; the lead is the comparator delay plus 4 tau at slow_hot.
     - Settle bench: loop code widths over codes 0 to 30 at slow_hot.
     - no
   * - R13
     - Overrange and codes 1020 to 1022 never appeared.
     - serious
     - The count runs a full 1024 cycles after the lead; open latches close on 1023.
     - Conversions of the code-1022 and code-1023 inputs at slow_hot and fast_cold.
     - no
   * - R14
     - The convert-state noise bench misses the noise frozen at auto-zero (0.19 LSB with
       1 pF), so 0.25 LSB is really about 0.32 LSB.
     - serious
     - The noise figure is the root sum of the convert-state and held terms; C_hold is
       sized from it.
     - ``noise`` bench; ``tests/test_noise_hand.py`` compares both terms with a hand
       calculation and checks that the held variance halves with twice C_hold.
     - yes
   * - R15
     - The offset model left out the second stage and the mirror load, and would predict
       about 0.4 of the Monte Carlo sigma.
     - major
     - The model holds the pair, the load, the second stage, the switch charge and the
       attenuation.
     - A 40-sample run with a second stage four times larger moves prediction and
       Monte Carlo together (``model`` bench, with the sizing step).
     - no
