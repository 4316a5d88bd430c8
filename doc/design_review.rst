Design review
=============

The plan was reviewed before any design work (findings R1 to R10), and the parts that
the fixes changed were reviewed once more (R11 to R15). Figures quoted in the failing cases
of R1 to R15 come from the review's own runs, not from ours. R16 to R19 are the cases of a
second reading of the plan, each checked here with the shortest run that could show it.
R20 to R25 come from a review of the plan changes that the sizing step made, by a reviewer
given only the plan, the specification and the change; its numbers come from its own runs.
Our figures in R16 to R25 come from ``menwil size`` on commit fe96df0 and from the sign-off
run inside ``.ci/run`` on a clean clone of commit 41e1638. R26 to R32 come from a review of
the change of the ramp buffer into an integrator, by a reviewer given only the plan, the
specification and a description of the change. The reviewer built its own stand-in
generator, since the change gave no sizes, so its numbers are for that circuit. The review
ran while the integrator was first put into the netlist. R33 was found here while the
conversion bench was built. Our figures in R26 to R32 come from
the generator, settle and schematic_conversion benches in the sign-off run inside
``.ci/run`` on a clean clone of commit bae8253. R34 to R40 are the plan's third review, of the
integrator, the layout and tiling plan and the simulation budget, put here in our words. R41
to R45 were found here while the generator was repaired for every corner. R46 to R54 come from
a review of that repair by a reviewer given only the plan, the specification, a description of
the change and the generator's netlist; it modelled each channel's load on the bus as its whole
hold capacitor to ground, about five times what the channel presents, so its hold, lead and
reset figures are for a heavier bus than ours. R55 onwards come from a second review of the
repair as it stood after the first, given the channel's netlists as well. Our figures in R33 to
R61 come from the sign-off run inside ``.ci/run`` on a clean clone of commit 15016cf, on the
schematics at the four corners, except where a row names a study run of the bench scripts on
an earlier commit. R62 to R68 are a fourth review, of the generator over the kit's whole
process grid, put here in our words; R63 to R65 are repaired with the generator's reset and
current, after the grid. Our figures in R62 to R68 come from ``make pvt`` on commit 37f239e
(generator note, Process grid) and, for the design before the repair, from the generator and
channel headroom benches run at the same 40 points on commit ab7b194 outside CI. R70 to R75
come from a review of the generator's reset and current repair by a reviewer given only the
plan, the specification, a description of the change and the changed netlist, without the
PTAT loop; its numbers come from its own runs of the generator alone on a 2.9 pF bus. R75 was
found here. Our figures in R63 to R65 and R70 to R75 come from the conversion, settle,
generator and bow benches on the schematics at the four corners, in the sign-off run inside
``.ci/run`` on a clean clone of the repair's commit (generator note, Figures). The table
keeps each finding with the test or run that covers it, and whether that test exists in the
project yet.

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
     - Calibration at the four corners (row ``trim_margin``) and the three crossings
       (``make crossings``), chosen code 3 % inside both ends; full-scale rows at every corner.
       The sizing step works the span and the codes out at all seven corners from the kit
       study (``tests/test_sizing.py``).
     - yes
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
     - ``headroom`` bench, row ``comparator_headroom`` (comparator part); ``generator``
       bench, rows ``ramp_source_headroom`` and ``ramp_amplifier_headroom``, on the
       schematic of the generator at four corners.
     - yes
   * - R5
     - Codes 0 to 3 have no crossing, and an input below V_start fires during hold.
     - serious
     - A lead with the count held at 0, count resting at 0, underflow reads 0, overrange
       1023 with done low.
     - ``schematic_conversion`` with the code-0 and code-1 inputs at four corners; underflow
       rows.
     - yes
   * - R6
     - The full-scale margin was spent twice: trim steps and a V_start taken from a V_GS.
     - serious
     - V_start is a buffered reference pin; a written cycle budget with spare cycles.
     - Calibrated 1.0 V conversion at four corners and at ff, 100 C, 1.71 V
       (``make crossings``); a 0.200 V input reads the loop's code at every corner. The sizing
       step writes the cycle budget.
     - yes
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
     - Settle bench: loop code widths over codes 0 to 30 at slow_hot. The sizing step sets
       the lead from the delay and tau at slow_hot.
     - partly
   * - R13
     - Overrange and codes 1020 to 1022 never appeared.
     - serious
     - The count runs a full 1024 cycles after the lead; open latches close on 1023.
     - ``schematic_conversion`` with the code-1022 and code-1023 inputs at four corners.
     - yes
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
     - ``tests/test_offset_study.py``: 40 samples with the second stage repeated four
       times; prediction and Monte Carlo both fall to 0.76 of their base. ``model`` bench
       and the goal offset_model_error_pct.
     - yes
   * - R16
     - The count returns to 0 on the edge where ``run`` falls. Gray 1023 and 0 differ in one
       bit, so an overrange channel whose latches are still open can close on 0, an error
       of 1023 codes, depending on whether ``run`` or the count arrives first. The sizing
       review found the same case.
     - serious
     - The count stays at 1023 for at least one full cycle after ``run`` falls, a rule of the
       array's pin table (``doc/pins.rst``).
     - A project row at every corner on adc10_array16 with the ``run`` and count edges
       placed together (pending ``menwil:row:count_hold``).
     - no
   * - R17
     - A decision was said to push about 1 fC through C_hold onto the bus, so 15 channels
       deciding one code before a victim would move it about 3 LSB. The decision bench on
       the extracted front end measured 0.004 fC net and a load step below 0.5 fF, about a
       hundredth of the case, so the case does not hold for this front end.
     - minor
     - Rows ``decision_charge`` and ``decision_load`` hold the front end to what the sizing
       step allows (0.015 fC and 2.5 fF). The crosstalk bench also gets cases with the
       other channels 1, 2 and 4 LSB below the victim.
     - ``decision`` bench at four corners; crosstalk cases (pending ``menwil:bench:crosstalk``).
     - partly
   * - R18
     - The ramp buffer's offset was in no budget, so a 0.2 V input could read code 0. It
       held: with V_start at 0.19 V the sizing step put the first transition within three
       sigma of 0.2 V. The channel's own offset eats the same margin.
     - serious
     - The sizing step budgets three sigma of the V_start buffer, the ramp buffer and the
       channel offset at the low end, corner by corner, and at the top in cycles. V_start
       is 0.173 V, which leaves 2.4 mV.
     - ``tests/test_sizing.py`` (first transition in both orders, the 0.19 V case fails);
       a seeded generator row for the bus at ``run`` (pending ``menwil:row:bus_at_run``).
     - partly
   * - R19
     - No bench starts the reference from an unpowered state, so a start-up branch that is
       too weak or turns off too early would pass every row.
     - serious
     - A project row at every corner: vddg ramped from 0 V, fast and slow, all nodes
       discharged; I_ref reaches its running value and the start-up branch turns off.
     - ``generator`` bench, rows ``reference_start`` and ``startup_off``, on the schematic
       at four corners, with vddg and vddd ramped in 100 ns and in 100 us.
     - yes
   * - R20
     - At slow_cold the ramp buffer's pfet_01v8_lvt input pair has no headroom at the top
       of the ramp. The reviewer found -34 mV for W 20 and +16 mV for W 100 at 1.063 V;
       the sizing now puts the top at 1.087 V, where no density keeps 50 mV. A one-off run of
       our own, on a schematic of the planned follower that the project does not keep, gave
       -81 mV at 1.03 V and -103 mV at 1.087 V at slow_cold.
     - serious
     - The ramp buffer is an integrator whose inputs stay at V_start, with the trim DAC
       sinking the ramp current from its virtual ground (generator note). The sizing step
       checks the pair and the output sink at V_start.
     - ``generator`` bench, row ``ramp_amplifier_headroom`` at V_start, 1.03 V and the top
       of the ramp, integrating and following.
     - yes
   * - R21
     - The second-stage g_m of the ramp buffer ignored its own gate on the first stage's
       output. With it, 0.57 to 1.95 pF there cost 13 to 28 degrees of phase margin and up
       to 0.34 LSB of first-code DNL, and the current was not budgeted at fast_cold.
     - major
     - The sizing step takes the gate from the kit table, searches the density for the
       least current and prints the generator current at every corner: 50 uA at tt and
       62.6 uA at fast_cold, past the 50 uA stretch row.
     - ``tests/test_sizing.py`` (second-stage equation); ``conversion.generator_ua``
       (pending).
     - partly
   * - R22
     - The ramp reset misses 200 ns: the first stage slews at I_tail / C_c, and the reset
       took 218 to 273 ns in the reviewer's model at a tau of 18 ns.
     - major (stretch row)
     - Two more first-stage tails are switched in while ``run`` is low.
     - ``schematic_conversion.reset_ns`` at tt; ``conversion.reset_ns`` at slow_hot waits
       for the extracted array (pending ``menwil:stretch:ramp_reset``).
     - partly
   * - R23
     - The settle row compares the bus with C_ramp, but a follower lags a ramp by S tau,
       about 3 LSB, so the row would fail on a sound buffer.
     - minor
     - With the integrator, C_ramp floats between x and the bus, so the settle bench
       compares the bus with its own settled line, fitted over codes 10 to 60.
     - ``settle`` bench, rows ``lead_settle`` and ``first_codes``, on the schematic at four
       corners.
     - yes
   * - R24
     - The first-transition margin mixed corners: tau from one, the comparator delay from
       another. At fast_cold tau is shorter, and the margin fell from 2.0 to 0.5 mV.
     - minor
     - The sizing step works the transition out at every corner with that corner's delay
       and tau.
     - ``tests/test_sizing.py`` (first transition in both orders).
     - yes
   * - R25
     - Found while sizing: the comparator's ramp delay is 49 to 60 ns, not 20 ns, and the
       buffers' bias follows V_EB/R, which ngspice lowers to 0.70 of tt at slow_hot. The
       lead grows from 9 to 35 cycles, and the ramp ends at 1.087 V instead of 1.03 V.
     - serious
     - The budget absorbs it (spare 16 cycles, 958 for the ramp). The generator should bias
       its buffers from a source that does not follow V_EB/R, or release the count from a
       replica comparator (R20).
     - ``menwil size`` prints the cycle budget; ``tests/test_sizing.py``.
     - partly
   * - R26
     - The bottom plates kick the bus by 364 to 377 mV on 8 channels and 498 to 515 mV on
       16 when they leave 1.0 V inputs. The follower needs 114 to 181 ns (8 channels) and
       184 to 263 ns (16 channels) to return within 0.1 LSB, against an 8-cycle hold, and
       the residue becomes a ramp offset that depends on the other channels' inputs (+2.8
       LSB on 8 channels at slow_hot).
     - serious
     - A 32-cycle (200 ns) hold. Our settle bench on 8 channels finds at most 0.042 LSB left
       when ``clear`` falls, at slow_hot.
     - ``settle`` bench, row ``hold_settle``; 16 channels outside CI (pending
       ``menwil:run:settle16``); the crosstalk bench (pending).
     - partly
   * - R27
     - The reset misses 200 ns on 16 channels (229 to 305 ns with the tail raised four
       times and a 20 uA output stage), raising the tail lowers the follower's phase margin
       to 41 to 45 degrees, and the bus undershoots vstart by 19 to 35 mV, which could take
       a top plate below 0 V.
     - major
     - The tail is raised three times and the output stage carries 34 uA. The generator
       bench finds at least 45.5 degrees of follower phase margin with 16 channels of bus,
       at fast_cold.
     - ``generator`` bench, row ``integrator_loop``; ``schematic_conversion.reset_ns`` at
       tt; the top plate during the reset and 16 channels are pending
       (``menwil:row:reset_top_plate``, ``menwil:stretch:ramp_reset``).
     - partly
   * - R28
     - With the common mode fixed at V_start the input pair's drain sits at the mirror
       load's V_GS. The pair keeps -67 to -76 mV at fast_cold and slow_hot with an
       nfet_01v8 W 2, L 2 load, and the raised tail makes it worse.
     - major
     - nfet_01v8_lvt mirror loads. The sizing step checks the pair and the sink at V_start,
       and the generator bench judges both amplifier states. The least is in the output
       sink, 59 to 79 mV over the four corners.
     - ``generator`` bench, row ``ramp_amplifier_headroom``, integrating and following.
     - yes
   * - R29
     - vstart is in the signal path for the whole ramp. The tail step at ``run`` rising left
       0.12 to 0.27 LSB at code 0, and vstart fed through 20 kOhm and 10 pF gave 0.62 LSB
       of INL at slow_hot.
     - major
     - The lead now covers a start transient of twice the lag (the sizing step's
       ``n_tau``). The pin rules ask for a low-impedance, quiet vstart.
     - ``settle`` bench, row ``lead_settle``; the source-impedance case is pending
       (``menwil:row:vstart_source``).
     - partly
   * - R30
     - The trim DAC units (W 1, L 4) have 5.2 % current sigma; 2000 modelled DACs give a
       median largest step of 0.73 % against 0.6 %, and 17 % are not monotonic.
     - major
     - Units of W 2.5, L 8, five times the area.
     - A seeded trim bench (pending ``menwil:row:trim_mismatch``).
     - no
   * - R31
     - Plan items the change breaks: the cascode fault has no target; the 1 GOhm line
       becomes a gain requirement; the two buffer offsets become one amplifier offset,
       3.4 to 6.5 mV sigma over 40 seeds in the reviewer's sizes; the reset switch adds a
       pedestal of 0.44 to 0.68 mV; the settle figure against C_ramp has no meaning.
     - minor
     - The sizing step divides the DAC's output resistance requirement by the amplifier's
       gain; the settle bench fits the bus's own line (R23). The fault and the offset are
       open.
     - ``tests/test_sizing.py``; pending ``menwil:fault:ramp_cascode_bypassed`` and
       ``menwil:row:bus_at_run``.
     - partly
   * - R32
     - The DAC's gate line needs 5.4 us to settle to 1 % and 6.4 us to 0.1 % after power-on,
       so an early calibration picks the wrong code.
     - minor
     - None. The pin note's 10 us rule is withdrawn (R76).
     - A power-up calibration bench (not written).
     - no
   * - R33
     - Found while building the conversion bench: at slow_hot the default-code slope of the
       schematic asks for trim code 250, outside the 8 to 247 that the 3 % margin leaves, so
       the calibration stops (the sizing predicted 234). The bench also counts the margin in
       codes, the sizing as a current ratio. The inputs for the six code channels scale the
       whole settled rise, including a fixed step at ``run`` rising, so they land 1 to 1.4
       codes low at fast_cold, and at tt the 1022 input reads 1023.
     - major
     - A ninth trim bit (R44). The conversion bench calibrates with the count still at the
       chosen code, and each code input is the bus one comparator delay before the middle of
       its count on that ramp.
     - ``schematic_conversion`` rows ``trim_margin``, ``trim_prediction`` and
       ``schematic_loop_agreement`` at four corners; the crossings in ``make crossings``.
     - yes
   * - R34
     - Under a layout fault signoff lets a bench probe only the nets labelled in the top cell.
       The conversion bench reads the ramp bus, which the tiler would not label, so the
       swapped-input fault would crash the bench on every run instead of failing a row.
     - serious
     - ``ramp`` becomes an analog monitor pin of every array, in the netlist and the layout.
     - Each fault entry run once with ``signoff run`` before the arrays' bench set is fixed
       (the tiler, not built).
     - no
   * - R35
     - The CI budget closes only if the extracted arrays cost at most about 1.35 times the
       schematic per microsecond and per count cycle, which nothing has measured.
     - serious
     - Measure the extracted 8-channel array's cost once before its bench set is fixed; take
       ramp figures from count-still runs; run faults at tt.
     - ``.ci/run`` prints each bench's thread time and the 2-core projection of the whole run,
       gated at 60 minutes (``src/menwil/walltime.py``, ``tests/test_walltime.py``). The
       extracted cost is measured with the tiler.
     - partly
   * - R36
     - A count bit coupled into x is integrated on C_ramp and holds the bus down while it is
       high, so Gray 682 (all bits high) bows the INL of the full count, which a short form
       with the count in windows never shows; the multi-bit edge into a window also books
       several bits' kicks as one code.
     - major
     - The locked DNL and INL are judged on the count-still ramp with each bit's measured
       response added over the whole Gray sequence; each window opens 41 cycles or more early
       and the code that holds its entry edge is left out of the short form's DNL.
     - The short form against the full-count run at tt, recorded in the generator note; the
       count coupling bench, not built (pending ``menwil:bench:count_coupling``).
     - partly
   * - R37
     - ``clear`` fell a cycle before ``run`` rose, so an input already below the bus set done
       with the latches still closed and kept the previous event's code (682 from a fresh
       operating point).
     - major
     - ``clear`` is released one cycle after ``run`` rises.
     - Rows ``underflow_code`` and ``underflow_done`` (a 0.15 V input, its latches started on
       Gray 682, reads code 0 with done high) and ``outputs_at_clear`` (settle bench), at four
       corners.
     - yes
   * - R38
     - The latches' supply current moves every comparator's trip point as other channels
       decide (33 uA through 12 ohm of shared vss is 0.5 LSB), which a crosstalk bench with the
       count still cannot see.
     - major
     - The latch row gets its own vss track, joined to the comparators' vss at the array pin;
       the crosstalk bench runs the count on the extracted supplies.
     - Crosstalk rows on the extracted 16-channel array (not built).
     - no
   * - R39
     - In the first fault, the DAC at minimum length alone moves the INL by about 0.05 LSB,
       because the integrator's gain holds x; only a gain below about 300 fails the INL row.
     - minor
     - The fault states its residual gain (the second stage alone) and prints that gain and
       the swing of x.
     - The fault entry (not built).
     - no
   * - R40
     - A bus cut at a tile edge stops the tiler's own track check, and a cut right of channel
       3's tap leaves adc10_array4 passing LVS. The dummy's schematic has only vss while its
       layout carries every track.
     - minor
     - The cut lies inside tile 3, left of channel 3's tap, and fails LVS of adc10_array8; the
       dummy's schematic carries the tracks as pass-through ports.
     - The fault entry and LVS of adc10_dummy (not built).
     - no
   * - R41
     - Found here: the cycle budget put the lead in series with the ramp, but the ramp leaves
       V_start when ``run`` rises and climbs through the lead, so about 40 of the 1024 cycles
       were never used. A 1.0 V input was done after 960 cycles.
     - minor
     - The lead leaves the full-scale budget; the slowest comparator delay and the slowest
       integrator lag enter it. The code is 1.127 nominal LSB wide after the amplifier's offset
       (R49) takes its share.
     - ``tests/test_sizing.py`` (budget items); ``schematic_fullscale_cycles`` at four corners.
     - yes
   * - R42
     - Found here: the ramp bowed by 0.54 LSB of INL at ff, 100 C, 1.71 V and 0.30 at tt (bow
       bench on the generator of commit a5ac041, outside CI). The
       currents into x were flat; x itself moved. Near the bottom of the ramp the output sink
       (L 2) sat near its saturation edge and its gate-drain capacitance added to the Miller
       capacitor, so the integrator's lag C S / g_m1 fell by about a tenth as the bus rose.
     - serious
     - Output sink at L 0.75 um, a fifth of the bow.
     - ``bow`` bench (every current into x and x itself, in LSB of INL) at four corners, row
       ``ramp_bow`` at 0.3 LSB; the crossings in ``make crossings``; before and after in the
       generator note.
     - yes
   * - R43
     - Found here: in the sign-off run of commit bae8253 the bus was 0.1075 LSB off its
       settled line at the first count edge at
       slow_hot. The reset boost turned off on the edge where the ramp starts, and its kick
       decayed through the lead.
     - major
     - A latch keeps the boost on from ``run`` falling until the next ``sample`` rises; two
       load pairs switch in with the two tails so that the follower keeps its offset.
     - ``settle`` bench, row ``lead_settle``, at four corners.
     - yes
   * - R44
     - Found here: the 8-bit trim could not hold the 3 % margins. The default-code slope spread
       2.39:1 over the locked corners (conversion runs outside CI on commit a5ac041) against a
       span of 2.53, and the DAC's reference mirror, at a V_SD near 1.4 V against 0.6 V in its
       diode, adds a gain (1.30 to 1.90 in the chain study of commit 466016e) that moves
       with the corner.
     - serious
     - A ninth bit (span 4.06 at the same step); the sizing takes the chain's gain from a kit
       study at every corner and reference current.
     - Rows ``trim_margin`` and ``trim_prediction`` at four corners; the crossings in
       ``make crossings``; ``tests/test_sizing.py`` and ``tests/test_kit.py``.
     - yes
   * - R45
     - Found here: at fast_cold a code-511 input latched 480 (a conversion run outside CI on
       the repair before commit 466016e). One latch of the channel flipped
       while it held, because its enable fell inside a 0.6 ns time step of the default
       truncation control; the comparator and the count were right.
     - major (bench)
     - The conversion bench runs with ``trtol=1``, which costs about a fifth more time.
     - ``schematic_loop_agreement`` at four corners.
     - yes
   * - R46
     - With a bus of 16 hold capacitors to ground, the bottom plates' kick had not settled when
       ``run`` rose (up to 19 LSB at slow_hot) and the phase margin fell to 27 to 31 degrees
       with the boost on. Our channel loads the bus with about 150 fF, not 0.77 pF; on our
       arrays (settle bench runs outside CI before the hold was lengthened) the kick left
       0.110 LSB on 8 channels and 0.128 LSB on 16 at slow_hot after a
       32-cycle hold, and the follower kept 38 degrees with the boost on.
     - serious
     - A 40-cycle hold, and a 20 kOhm resistor in series with C_c, which the reviewer also
       tried; phase margins are now 63 degrees or more in every state at every corner.
     - ``settle`` bench, row ``hold_settle``; ``generator`` bench, row ``integrator_loop`` in
       the following, resetting and integrating states; 16 channels in a study run.
     - yes
   * - R47
     - The 27-cycle lead left 0.23 LSB at the first edge at slow_hot on the reviewer's bus, and
       the lag C_c/g_m1 of the sizing was a third short of the simulated shift of x.
     - major
     - The lead now holds ln(2 S tau / 0.1 LSB) time constants at slow_hot at the current the
       generator is sized for (35 cycles); the start transient no longer carries the boost.
     - ``settle`` bench, row ``lead_settle``, at four corners.
     - yes
   * - R48
     - The reset missed 200 ns on the heavy bus, and with the boost on the follower rested 1.4
       to 2.2 mV below its start (6.6 mV at one crossing), so it never came within 0.1 LSB.
     - major (stretch row)
     - Load pairs switch in with the boost, which brings the rest level within 0.27 mV of the
       start; the reset figure is taken against that rest level and the offset is printed
       beside it. The boost turns off at the next ``sample``, more than 1 us before the hold.
     - ``schematic_reset`` and ``reset_rest_mv`` at four corners; pending
       ``menwil:stretch:ramp_reset`` for the extracted array.
     - partly
   * - R49
     - The amplifier's offset is 5.3 mV sigma over 40 seeds, six times its budget item, which
       could put a 0.2 V input into code 0 on the tail of dies.
     - major
     - The sizing computes the amplifier's offset from the pair and the loads (4.8 mV sigma)
       and budgets 15 mV at three sigma in the cycle budget and the low-end margin; V_start
       becomes 0.150 V.
     - Row ``first_transition_margin`` at four corners; the seeded row on the bus at ``run``,
       not built (pending ``menwil:row:bus_at_run``).
     - partly
   * - R50
     - The generator drew 52.6 uA at tt and 66.4 uA at fast_cold against the 50 uA stretch row.
     - minor (stretch row)
     - The sizing holds 50 uA at the corner of the largest reference current.
     - ``schematic_generator_current`` at four corners.
     - yes
   * - R51
     - With unit mismatch, the 3-sigma trim steps reach 0.76 % at the 63 to 64 carry at
       slow_cold, and the kit scales a device's mismatch by its ``mult`` parameter, not by m,
       so a seeded run of the netlist overstates the segments' mismatch.
     - minor
     - A seeded trim bench gives the units ``mult``; unary top segments if its steps miss.
     - Pending ``menwil:row:trim_mismatch``.
     - no
   * - R52
     - The slope moves 0.09 % per 10 mV of vddg, through the V_SD of the DAC's reference
       mirror.
     - minor
     - A quiet vddg in the pin rules; a cascode or a matched V_SD on that mirror if a supply
       row asks for more.
     - Pending ``menwil:row:slope_supply``.
     - no
   * - R53
     - The boost latch is set by ``run`` and cleared by ``sample``, so a ``run`` without a
       ``sample`` before it would start with the boost turning off again.
     - minor
     - The pin rules ask for a ``sample`` before every ``run``.
     - The pin table.
     - yes
   * - R54
     - The input pair keeps 18 mV of V_SD - V_DSsat with the boost on at ff, 100 C, 1.71 V, low
       passives, on the reviewer's netlist without the load pairs.
     - minor
     - The load pairs keep the mirror at its own density with the boost on.
     - ``generator`` bench, row ``ramp_amplifier_headroom``, in ``make crossings``.
     - partly
   * - R55
     - With the boost on, the follower rests 0.26 to 0.35 LSB above the level the bus had
       before ``run``, at every corner, because the first stage's own imbalance (o1 against
       o1m) is referred through a pair that runs at three times the current. Judged against
       the start level, the reset then misses 200 ns at slow_cold and fast_cold.
     - major (stretch row)
     - Taken as the behaviour of the reset state: the boost turns off when ``sample`` rises,
       more than 1.2 us before the hold, and conversions never see the rest level. The reset
       figure is the settling to that level, with the level's distance from the start printed
       beside it. Matching the output sink's V_GS to the load diode's would remove the
       imbalance; not done.
     - ``schematic_reset`` and ``reset_rest_mv`` at four corners; pending
       ``menwil:stretch:ramp_reset``.
     - partly
   * - R56
     - The boost stays on from ``run`` falling until the next ``sample``, most of the idle time
       between events. At fast_cold the generator draws 60 uA with it on, and a cycle average
       at 60 kHz comes to about 57.6 uA, against the 50 uA stretch row; the count buffers add
       5 uA while counting.
     - major (stretch row)
     - Open. Ending the boost after the reset needs a signal after the reset that the pins do
       not give; a boost input or a count-driven end are the candidates.
     - ``schematic_generator_current`` (the bench's cycle, at the highest event rate); pending
       ``menwil:stretch:generator_current``.
     - no
   * - R57
     - The underflow input of 0.15 V now sits at V_start, so it fires during the lead (28.8
       cycles after ``run`` at slow_hot with the amplifier's offset at -15 mV) and no longer
       tests an input already below the bus when ``clear`` falls.
     - minor
     - A second underflow channel at 0.10 V, whose done must rise within two cycles of
       ``clear`` falling or the bench fails; both channels start on a stale code. Run once at
       tt with ``clear`` released a cycle before ``run`` (a copy of the bench's timing, on
       the netlists of commit 15016cf), the 0.10 V channel kept the stale 682 and the 0.15 V
       channel read 0, so the row catches R37 only through the lower input.
     - Rows ``underflow_code`` and ``underflow_done`` at four corners.
     - yes
   * - R58
     - The integrator's time constant from the loop gain is 1.45 to 1.7 times the sizing's
       C_c/g_m1 (29, 54, 33 and 20 ns at tt, slow_hot, slow_cold and fast_cold), so the lag
       item (6 cycles) is short by about 3 cycles at slow_hot. No row fails: the comparator
       delay item is 10 cycles against an effective delay of about 5.
     - minor
     - Open: fit the time constant to the generator bench's loop gain and take the lag item
       and the first transition from it.
     - ``schematic_fullscale_cycles`` at four corners (967 to 979 cycles); pending
       ``menwil:model:integrator_tau``.
     - partly
   * - R59
     - 40 seeded samples at tt gave an amplifier offset of 5.6 mV sigma (95 % interval 4.6 to
       7.2 mV) against 4.8 mV predicted; three sigma would take 19 cycles of the budget
       instead of 17, and the low-end margin still holds.
     - minor
     - The prediction lies inside the interval; the seeded row on the bus at ``run`` will hold
       the offset.
     - Pending ``menwil:row:bus_at_run``.
     - no
   * - R60
     - On the reviewer's decks KLU took far more time points than the default solver (17.8 s
       against 2.2 s for 30 ns of two channels).
     - minor
     - Every transient of the project keeps KLU, as the project requires; on our settle deck
       at tt the two solvers were timed against each other (generator note).
     - The settle deck run with and without KLU once.
     - yes
   * - R61
     - The generator netlist's comment on the boost said it turns off while the bus is idle,
       which read as the boost being off between events.
     - minor
     - The comment now says the boost stays on between events and turns off when sampling
       starts.
     - The netlist template.
     - yes
   * - R62
     - A grid that pairs 1.71 V with high passives and 1.89 V with low leaves out the points
       where each figure is worst. The amplifier kept 10.3 mV of V_SD - V_DSsat in
       Xbuffer_plus at fs, 100 C, 1.71 V, low passives, and the longest resets lay at 1.89 V
       with high passives, all off that grid.
     - serious
     - ``make pvt`` crosses supply and passives: the generator, bow, settle and channel
       headroom benches at all 40 points, then the conversion at the 20 paired points and at
       the worst point of every short-bench figure. The points this review names are run by
       hand with the same command.
     - ``make pvt`` on commit 37f239e (generator note, Process grid). Before the repair the
       generator bench at the 40 points on commit ab7b194 gave the 10.3 mV.
     - yes
   * - R63
     - Every current is a copy of V_EB/R, which spans 3.49 to 6.29 uA over the grid, so at
       0 C, 1.89 V, low passives the generator draws about 51 uA with the boost off. Ending
       the boost alone can't meet 50 uA, and with the boost held on until ``sample`` the
       average rises as events grow rarer, so idle is the worst case.
     - serious
     - The amplifier's tail and output source take a mix of I_ref and a PTAT loop's current,
       whose spread over the grid is 1.36 against 1.80, and the boost is a slew boost that
       ends by itself (R70). The current row is held as the average over an event period at
       60 kHz, the count buffers included, and at idle, whichever is greater.
     - ``schematic_generator_current`` at the four corners in CI (``generator_event_ua``,
       ``generator_idle_ua``), and ``make pvt`` at every point of the grid (process grid note).
     - yes
   * - R64
     - A boost that simply ends after the reset throws the bus by about 22 LSB, because its
       tail and its load pairs switch at different instants, and the bus then needs about
       160 ns more, 296 to 371 ns in all.
     - serious
     - A timed fade was tried and threw the bus by 1 to 20 mV for fades of 100 to 600 ns, with
       or without the load pairs fading beside the tail, because a changing tail current
       reaches the bus through the mirror's time constant. The boost is now a function of x
       alone (R70), so no transition happens while the loop is linear.
     - ``schematic_reset`` by the row's own words at the four corners in CI, and ``make pvt``.
     - yes
   * - R65
     - The reset figure runs to the level the boost holds the bus at, 0.22 to 0.35 LSB above
       the start, while the stretch row asks for the bus within 0.1 LSB of its start.
     - major
     - The reset figure runs from ``run`` falling until the bus stays within 0.1 LSB of its
       level when ``run`` last rose, every boost transition included; the bench prints the old
       figure as ``reset_rest_ns`` beside it.
     - ``schematic_reset`` (``conversion.reset_time``, ``tests/test_conversion.py``); the
       extracted conversion waits for the array layout.
     - yes
   * - R66
     - Taking the trim prediction of a studied corner for a mixed one is 11 to 72 codes off,
       against 15 codes that the prediction row allows.
     - major
     - A run's corners are the ``[[corner]]`` entries of its sign-off configuration. The sizing
       designs over the 41 corners of ``signoff/adc10-pvt.toml``, whose passive decks the kit
       study runs and commits, and a bench at a corner that no file names runs those decks
       there and sizes again with that corner as an extra, failing if the design moves.
       Nothing is borrowed. Off the kit table's corners the comparator delay is the shortest
       locked one, which the sizing states as a bound.
     - ``tests/test_corners.py``; the trim prediction row at the conversion points of
       ``make pvt``; the conversion at a corner of 50 C, 1.75 V (``tests/cases/corners_warm.toml``)
       on commit e888d9e predicted code 295 and calibrated 297. ``menwil size`` on commit 37f239e gives 427 at sf,
       100 C, 1.71 V, high passives and 369 at fs, 100 C, 1.71 V, high passives, where the
       review found 429 and 368.
     - yes
   * - R67
     - The resetting-state decks rely on the boost being on, and an operating point of the
       plain netlist can land with it off. Our resetting decks printed an error line in
       dynamic gmin stepping at fs, 100 C, 1.89 V, high passives on commit ab7b194.
     - minor
     - Every loop and headroom deck prints the level of the boost switch's gate and fails when
       the boost is not in the state the deck intends. The generator's decks, and the bow,
       settle and conversion decks, start their operating points from the levels a power-up
       of the same netlist and state leaves, solved to a tight tolerance; the resetting decks
       use the copy with the latch tied on. The reference's own operating point keeps no
       start levels, so that the start-up transients are compared with an independent
       solution.
     - ``tests/test_generator_states.py``; every deck of ``make pvt`` on commit 37f239e ran
       without an error line.
     - yes
   * - R68
     - At the same point the minus input kept 49.3 mV, x sits a few millivolts higher at the
       fs, 100 C points, and the channel headroom bench was off the grid.
     - minor
     - The pair is a regular-threshold pfet_01v8, which lifts both inputs by about 0.5 V; the
       room moves to the tail and the boost tail at sf and ss, 0 C, 1.71 V, low passives, where
       a 4 um boost switch keeps them clear. The channel headroom bench runs on the grid, and
       the conversion runs at the fs, 100 C points.
     - ``make pvt`` on commit 37f239e: both inputs keep 572 mV or more at fs, 100 C, 1.71 V,
       low passives, the boost tail 60.8 mV at sf, 0 C, 1.71 V, low passives.
     - yes
   * - R70
     - The slew boost ends while the bus is still 130 to 170 mV high, and the rest of the reset
       settles at the unboosted g_m1 / C_c: on the reviewer's generator 202, 256, 276 and
       141 ns at tt, slow_hot, slow_cold and fast_cold against 133, 208, 196 and 96 ns for the
       first build measured the same way, and the row missed at 21 grid points against 10.
       A boost of x alone can't speed the linear part without drawing current at rest. The
       rest level matched the start within 0.3 uV at all 41 points, which the first build's
       boosted offset never did under mismatch.
     - major
     - Not repaired. The reset stays listed as a stretch miss with its best figure and the
       attempts in the generator note (a wider sense device, a shorter zero resistor, a
       smaller C_c and a doubled tail); a faster linear reset needs more g_m1 at rest than
       the current row leaves.
     - ``schematic_reset`` in CI; pending ``menwil:stretch:ramp_reset``.
     - yes
   * - R71
     - The boost's current limit hung on the n-side line that makes ``vbp``: at each reset
       ``vbp`` moved by -52 and +16 mV at fs, 100 C, 1.89 V, low passives, and by 11 mV at
       slow_hot in the hold just after auto-zero, against about 5 and 0.3 mV in the first
       build.
     - minor
     - The limit takes its gate from a 0.5 uA bias leg of its own.
     - The netlist; no bench reports the excursion of ``vbp`` yet (pending
       ``menwil:row:vbp_kick``).
     - no
   * - R72
     - A 3 pC charge put onto the bus during the ramp lifts x by 0.77 V, turns the boost on
       and leaves a bus step of -0.60 mV at tt (first build -0.08 mV); 80 fC makes no
       difference.
     - minor
     - A decision kick is tens of femtocoulombs; the crosstalk bench on the 16-channel array
       is to confirm it.
     - Pending ``menwil:bench:crosstalk``.
     - no
   * - R73
     - After a 100 ns supply ramp the DAC's gate line needs 55 to 106 us to settle to 0.1 %, and
       at 10 us it sits at 0.10 V instead of 0.37 V.
     - minor
     - The first build has it too; it is the power-up bench of R32.
     - Pending ``menwil:row:calibration_start``.
     - no
   * - R74
     - ngspice applies no temperature coefficient to res_xhigh_po, and both lines divide by the
       same resistor, so a blend that is flat in simulation would rise by about 0.25 %/K in
       silicon if the card's tc1 holds there.
     - minor
     - The share is fitted to what the kit's models simulate; a fit with the card's tc1 as a
       second case is pending.
     - Pending ``menwil:model:ptat_tc``.
     - no
   * - R75
     - With 8 pnp in its second branch the PTAT loop's gain was 0.52, 5.7 dB below one at tt,
       under the 6 dB of the reference row, because in weak inversion that gain is
       (n + 1) / (n + 1 + ln N) whatever the current.
     - major
     - 24 pnp in the second branch: 7.2 to 7.8 dB at the four corners and at least 7.1 dB
       over the grid. The generator bench breaks both loops and reports the lesser margin.
     - ``reference_loop`` in CI and in ``make pvt``.
     - yes
   * - R76
     - On bfa55be a code calibrated at 27 C misses 6.4 us at 60 and 100 C, a calibration 10 us
       after fast power-up fails, and 16 drawn channels leave 0.19 LSB at slow_hot.
     - major
     - Notes corrected.
     - Pending ``menwil:row:calibration_start``.
     - no
