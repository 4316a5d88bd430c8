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
whose gain stays near 0.1. It is stable as long as that gain stays below one at every
frequency, so the generator bench breaks it at the mirror gate and reports the margin of
the largest gain below one.

The start-up device pulls the reference line down while its gate is high. A stack of four
long pfet_01v8 (0.42 x 15 um) pulls that gate up, and an nfet on the loop's gate node pulls
it to ground once the loop runs, so the branch then carries about 0.15 uA and the start-up
device is off.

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

Count bus
---------

Each count bit is buffered once by a sky130_fd_sc_hd__buf_4 on vddd. The trim bits and
``run`` are inverted by sky130_fd_sc_hd__inv_1 cells on vddd.
