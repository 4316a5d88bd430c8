Shared generator
================

The generator, adc10_ramp, makes the ramp bus, the comparator bias line and the buffered
count for every channel of an array. It holds a V_EB/R reference with its start-up branch,
the 8-bit trim DAC, the ramp integrator and the count bus buffers. ``menwil netlist`` writes
it from the sizing output; the sizes below are those of ``build/spice/adc10_ramp.spice``.

Reference
---------

Two equal nfet_01v8_lvt devices (W 10, L 2) share one gate. One has the pnp_05v5 emitter in
its source, the other the res_xhigh_po resistor (0.69 x 45.76 um, 144 kOhm), and a
pfet_01v8_lvt mirror (W 20, L 2) forces equal currents into both. With equal V_GS the
resistor carries V_EB, so I_ref = V_EB / R, 5 uA at tt. The loop is a positive-feedback loop
whose gain stayed at 0.13 or less at every corner and frequency in the run of the figures
below. It is stable as long as that gain stays below one at every frequency, so the
generator bench breaks it at the mirror gate and reports the margin of the largest gain
below one.

The start-up device pulls the reference line down while its gate is high. A stack of four
long pfet_01v8 (0.42 x 15 um) pulls that gate up, and an nfet on the loop's gate node pulls
it to ground once the loop runs, so the start-up device is then off.

Every current of the generator is a copy of I_ref on the reference line (pfet_01v8_lvt,
L 2, 0.25 uA/um). A 1 uA branch makes the n-side line that sinks a quarter of a comparator
tail through a quarter-width copy of the tail device, which gives the comparator bias line
``vbp``.

Trim and ramp
-------------

The ramp is an integrator. The two-stage amplifier (pfet_01v8_lvt pair W 8, L 2 on a 2.8 uA
tail, nfet_01v8_lvt mirror loads, nfet_01v8_lvt output sink of 52 um, PMOS source of 34 uA,
Miller capacitor 0.5 pF) holds node x at ``vstart``. C_ramp (two cap_mim_m3_1 of 28.91 um,
3.38 pF at tt) sits between x and the bus, with its bottom plate on the bus. The trim DAC
sinks the ramp current from x, so the bus rises at I_ramp / C_ramp from ``vstart``.

The DAC is built from nfet_01v8 units of W 2.5, L 8, at about 1.9 nA each in weak inversion:
167 fixed units and binary segments of 1 to 128 units, each switched between x (bit set) and
vddg (bit clear). A diode of 265 units sets the unit current from a copy of I_ref. The ramp
current is therefore I_unit (167 + code), and code 83 gives the sizing step's slope at tt.

While ``run`` is low the reset switch (nfet_01v8 W 2, L 0.15) shorts C_ramp, and the
amplifier is a unity-gain follower of ``vstart``. It holds the bus through sampling and the
hold and takes back the charge that the bottom plates bring onto the bus. Two more tails
(5.6 uA) are switched in while ``run`` is low to speed up the reset (design review R22).

The plan had a cascoded PMOS ramp source into C_ramp and a follower with a pfet_01v8_lvt
input pair. That pair follows the ramp to its top, and at slow_cold no width of it keeps its
tail 50 mV out of triode above about 1 V (R20). In the integrator the amplifier's inputs
never leave ``vstart``, and the DAC units keep one V_DS over the whole ramp. A fresh review
of the change is recorded as R26 to R32 in the design review.

The integrator's steady error, the lag S tau of a follower, now appears as a constant
offset of x, so it moves the start of the ramp and adds no INL. The bus leaves its settled
line by about twice that lag when ``run`` rises, because the boost turns off on the same
edge. The sizing step makes the lead long enough for that transient to decay to 0.1 LSB at
slow_hot.

Figures
-------

The figures below come from the sign-off run inside ``.ci/run`` on a clean clone of commit
bae8253, on the schematics (neither the generator nor the arrays has a layout yet).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Reference after a supply ramp, error against its operating point
     - 0.0004 %
     - 0.0004 %
     - 0.0001 %
     - 0.0001 %
   * - Reference loop gain margin
     - 18.8 dB
     - 17.7 dB
     - 18.7 dB
     - 18.9 dB
   * - Amplifier phase margin, least of both states and 8 or 16 channels
     - 48.4 deg
     - 52.1 deg
     - 50.3 deg
     - 45.5 deg
   * - Least V_DS - V_DSsat of the DAC units on x
     - 127 mV
     - 118 mV
     - 131 mV
     - 131 mV
   * - Least V_DS - V_DSsat of the amplifier (the output sink)
     - 67 mV
     - 59 mV
     - 79 mV
     - 68 mV
   * - Bus against its start when ``clear`` falls, 8 inputs at 1.0 V
     - 0.002 LSB
     - 0.042 LSB
     - 0.001 LSB
     - 0.001 LSB
   * - Bus against its settled line at the first count edge
     - 0.045 LSB
     - 0.108 LSB
     - 0.034 LSB
     - 0.036 LSB

The first-edge figure at slow_hot misses its 0.1 LSB row. The lead was set from a settle
run made before the trim units grew fivefold, which added capacitance at x, and it is listed
as pending.

The calibrated conversion of the 8-channel array at tt, on the same run, measured 139.8
mV/us at the default trim code 83 against 139.7 mV/us predicted, and kept code 83. Every
channel read the code that the behavioural loop predicts for its input (0, 1, 3, 511, 920,
512, 1023 and 1023). The DNL was 0.018 LSB and the INL 0.30 LSB, a 1.0 V input was done
after 960.5 cycles (6.00 us), each channel drew 12.8 uW with the count buffers included, the
generator drew 53.2 uA averaged over the conversion cycle, above the 50 uA stretch row, and
the bus was back within 0.1 LSB 135 ns after ``run`` fell. That run takes about 33 minutes
of one thread, so the other corners wait for the extracted array.

Count bus
---------

Each count bit is buffered once by a sky130_fd_sc_hd__buf_4 on vddd. The trim bits and
``run`` are inverted by sky130_fd_sc_hd__inv_1 cells on vddd.
