Design notes
============

Each failure met while the first converter was built, with its cause and the fix. Figures are from
schematic simulation at the corner named.

Switches and array
------------------

Bottom-plate gate too resistive at ss_cold
   The first transmission gate (lvt, 4/0.15 and 8/0.35) measured 2.6 kOhm at 0.9 V at ss_cold in
   the ``switch`` bench. With its source at 0.9 V the lvt NMOS has enough body effect to be almost
   off at -40 C and 1.62 V, so the PMOS carries the whole budget. The PMOS was widened to 20/0.35
   (24/0.35 on the mid-scale DAC gate), giving 1.14 kOhm and 0.96 kOhm.

OTA and bias
------------

Common-mode correction of the wrong sign
   A passive switched-capacitor CMFB that acts on the first stage directly is inverted by the second
   stage. ``cmfb_ctrl`` now drives a PMOS into the diode of the first-stage load mirror, so a rising
   control voltage lowers the output common mode.

Bias current half its design value
   ``res_high_po`` came out near 330 Ohm a square in the kit models and the core ran partly in weak
   inversion, giving 5.3 uA. The degeneration resistor was shortened to 25.5 squares and the VCMI
   resistor resized to 138 squares.

Gain short of 66 dB
   A regular-Vt second-stage NMOS held the first-stage output at 0.76 V and left the input pair
   0.3 V of drain-source voltage (64.7 dB at tt). An lvt NMOS at L = 2 gives 67.6 dB at ff_hot, the
   worst corner.

Gain bench at the wrong common mode
   The gain bench first held the inputs at 0.45 V, but VCMI is 0.69 V at ff_hot and 0.45 V pushed the
   pair near triode (52.7 dB). The bench now takes the bias's own VCMI.

Common-mode phase margin of 21 to 31 degrees
   A pole near 35 MHz at the load-mirror gate and a common-mode feedback factor of about 0.7. The CMFB
   diode current was doubled and 0.8 pF was added from ``cmfb_ctrl`` to avdd (62 to 68 degrees).

Differential crossover low at ss_cold
   16.2 MHz at ss_cold with 0.8 pF of Miller capacitance, and 59.4 degrees at ff_hot. Cc went to
   0.65 pF and the zero resistor to 4.6 kOhm (20.6 MHz, 68 to 75 degrees).

Operating point of a switched-capacitor circuit
   The DC solution failed or left ``cmfb_ctrl`` and the summing nodes where leakage put them, and the
   transients started with the outputs near 0 V. The AC benches hold these nodes through 1 MH
   inductors from bench sources, which stay out of the loops, print the operating point and void the
   run when it is not the working state. The transient benches first set ``.ic`` on the outputs and
   on ``cmfb_ctrl``. They now start from the operating point with the converter's reset asserted
   (see Reset below).

Benches and logic
-----------------

Comparisons in ngspice control blocks
   ``<`` and ``>`` in a ``.control`` expression are taken as file redirection, so a test silently
   wrote a file instead of comparing. Use ``lt`` and ``gt``.

Co-simulation image not found
   signoff links an Icarus image into the run folder only when its ``sim_args`` path starts with
   ``$ROOT``. A relative path gave "Unable to open input file".

Icarus crash on a queue in an automatic task
   Icarus 13 crashes when ``.size()`` is taken of a queue declared inside an automatic task. The
   queue moved to module scope.

Two processes writing one vector
   Idle and amplify bits of a role word were written from two ``always_ff`` blocks, which the
   language forbids. They are now separate registers joined at the output.

Flow output delays timed to the wrong latch (2026-12-21)
   The first flow constraints gave every sequencer output an output delay of a quarter period.
   Outputs launched on the rising edge (idle role bits, ota_rst) feed latches transparent in ph1,
   which close about 4 ns after the falling edge, so they were allowed three quarters of a period
   where they have half; those launched on the falling edge (amplify role bits, cmp_sel) feed the
   ph2 latches and were held to a quarter period where they have half. ``flow/constraint.sdc`` now
   gives the rising-edge outputs half a period of output delay and times the falling-edge ones to
   the next rising edge. The worst setup slack moved from 79.6 ns to 157.7 ns (now an input path,
   coef_shift into the shadow set); 79.6 ns is what a falling-edge output's quarter-period budget
   leaves, though that report was not kept. Both are met.

Supply rejection that followed the solver's path (2026-12-22)
   The ``psrr`` figure is the difference of two transient runs, with and without ripple, and the
   response is a few microvolts on a held residue of 0.76 V. Rerun at tighter tolerances it moved by
   up to 7 dB, but not in order: at tt it read 61.6 dB at reltol 1e-5 and 68.9 dB at 1e-6, and one
   mismatch sample read 64.6 dB at 1e-6 and 70.9 dB at 1e-7 and 1e-8 while the other seven moved by
   under 0.1 dB. Each jump came with the operating point. The gates started low, so the summing
   nodes and set A's top plates floated in it. Newton's method left them at 0.05 V, and at tighter
   tolerances, where Newton failed and ngspice fell back to a transient operating point, they sat at
   1.36 V. The first idle half joined them to vcmi, which took their charge, and the held state
   followed. Every gate now starts in its first idle half, so the operating point holds those nodes
   at vcmi, Newton converges at every tolerance, and the figure no longer depends on how the point was
   found. The same start was given to the ``settle`` bench.

   The tolerance still matters, because ngspice accepts a Newton step when each node moves by less
   than reltol times its voltage, about 9 uV at 1e-5. The bench runs at reltol 1e-6 with abstol
   1e-14 and vntol 1e-8. The runs below were made with the bench's deck through ``signoff sim ...
   --at tolerance=...`` (2026-12-22, working tree after commit 4899e52), in dB:

   ======== ====== ======= ====== ===============
   reltol   tt     ss_cold ff_hot 8 samples at tt
   ======== ====== ======= ====== ===============
   1e-4     67.00  70.08   65.45
   1e-5     67.87  69.70   64.44
   1e-6     67.90  69.68   64.44  65.47 to 70.12
   1e-8     67.90  69.69   64.44  65.47 to 70.12
   ======== ====== ======= ====== ===============

   Every sample moved by at most 0.0011 dB from 1e-6 to 1e-8. Doubling the ripple to 20 mV gave
   2.0008, 2.0000 and 2.0018 times the response at tt (reltol 1e-7), ss_cold and ff_hot (1e-6), and
   2.0002 to 2.0014 times on the eight samples (1e-7, against 1e-6), so the response is linear and
   the figure does not depend on the ripple. With the old start the default tolerance had given
   2.39 times (Design review, Review of the drawn core and the model's first cut, D13). With two runs at once, a run at tt took 55 CPU-seconds at 1e-5 and 90 at 1e-7.

Options lost at reset (2026-12-22)
   ``reset`` between the two ``psrr`` runs re-reads the circuit and drops every option set with
   ``option`` in the control block, so the quiet run went back to the default tolerance while the
   rippled run used the tight one. The deck sets the options again after ``reset``.

Sub-ADC load in the drawn core's own configuration (2026-12-22)
   With the sub-ADC as the ``settle`` bench's load, ``signoff/laiqor_mdac.toml`` failed its
   residue_settling row with "laiqor_sub_adc_mux, laiqor_comparator has no layout yet; met on the
   schematic", because a configuration of kind analog signs off drawn cells only, and
   ``layout = ""`` on those cells did not change that. The drawn core's configuration now runs
   ``benches/settle_core.sp``, the same drive (``benches/settle_drive.inc``) with two MIM
   capacitors of about 65 fF for the sub-ADC's input (mux hold capacitor, wiring and two comparator
   gates, as the design review counts them). ``signoff/laiqor.toml`` runs ``benches/settle.sp``
   with the sub-ADC itself. The lumped load stays until the sub-ADC is drawn.

Sub-ADC select latch in a static bench (2026-12-22)
   With the sub-ADC added to the ``loop`` bench and both phases held still, its select latch, open
   only while ph2 is high, never opened, and the first run had the mux tracking VIN instead of the
   outputs. The bench holds the sub-ADC's ph2 high, which reaches nothing else in it, and voids the
   margins unless the mux tracks the outputs.

Coefficient banks clocked every period (2026-12-22)
   The routed sequencer held the 54 coefficients twice in 1,329 reset flip-flops with 1,302 hold
   multiplexers, all clocked at 3 MHz: 69,538 um2, and 0.333 and 0.612 mW at the slow and fast
   corners in the flow's power report, as much as the whole analog macro. Each bank is now clocked
   through the kit's clock gate, the shadow bank while coef_shift is high and the working bank only
   at the copy, and the multiplexers are gone (4 mux2 cells remain). The routed sequencer takes
   59,855 um2 in a 380 um die, and 0.070 and 0.187 mW while converting with the coefficient pins
   still, against 0.301 and 0.563 mW before (``flow`` bench in ``.ci/run`` on commit 532f9fd; the
   ungated figures from the flow on commit c763c4d). The banks keep their asynchronous reset flip-
   flops, which hold most of the remaining area. The flow's default activity, which takes
   coef_shift high half the time, still reads 0.287 and 0.527 mW.

Clock gate with an unknown enable (2026-12-22)
   With the coefficient banks clocked through the kit's clock gate, the gate's behaviour for an
   unknown enable became a simulation choice. The behavioural gate in ``rtl/laiqor_clock_gate.sv``
   takes an unknown enable as low, as the replaced ``if`` statement did, so the reset test's copy
   with open coefficient pins keeps its reset values (0 unknown outputs). Compiled with the kit's
   own model of the cell, that copy reads 2012 unknown outputs, because the kit's latch passes an
   unknown enable on, and a floating coef_shift or coef_load would clock a bank at random on silicon
   too. The datasheet requires those pins to be driven or tied.

Slowest gate edge read the time step (2026-12-22)
   The ``phase_driver`` bench printed slowest 10 to 90% gate edges of 0.62 to 0.82 ns, with tt
   slower than ss_cold once the core was its load. ngspice had taken single 0.5 ns steps across the
   edges, so the figure interpolated between two time points. The bench now sets trtol to 1 before
   its transient. The slowest edge (a_vin_b, on about 300 fF of PMOS gate) reads 0.224, 0.307 and
   0.210 ns at tt, ss_cold and ff_hot, within 0.001 ns of a run with a 25 ps maximum step, for about
   30% more CPU time.

Clock benches loaded with estimates (2026-12-22)
   The ``clocks`` and ``phase_driver`` benches loaded every gate net of the array with a 150 fF MIM
   capacitor and the OTA's phases with 34 fF, where the extraction gives 25 to 40 fF on the NMOS
   gate nets, 110 to 300 fF on the PMOS ones and about 8 fF on the phases. Both benches now drive the
   extracted core itself, with its bias, references and the sub-ADC. The phase figures moved by less
   than 0.07 ns, the gate non-overlap by up to 0.16 ns, and the clock path's supply current fell
   from 25.9 to 13.2 uA at tt (``signoff sim`` at each corner and at ff -40 C, 2026-12-22, working
   tree after commit c763c4d).

Clock wire loads from the core's size (2026-12-22)
   The clock generator's wire loads were 10 fF on ph1 and ph2 and 5 fF on the early phases, light
   for nets that cross the core (2.07 ns of non-overlap at ff -40 C against the 2 ns row). They are
   now sized from the drawn core (116.5 x 228.2 um) and the kit's nominal metal2 capacitance in
   Magic's tech file (0.16 fF/um for a 0.3 um wire beside a neighbour): ph1 and ph2 70 fF for about
   450 um each, ph1e and ph2e 35 fF, the strobe 10 fF. The plan places no block of the clock path,
   so the lengths assume a phase driver along each side of the array and the clock generator west
   of the OTA. The heavier loads raised every non-overlap a little, because the gap delays start
   from the loaded phases (2.14 ns at ff -40 C, 2.20 ns with the core as load).

Whole converter
---------------

Staircase run lost to a floating common-mode node
   The OTA's common-mode control node is held only by capacitors, so the operating point leaves it
   wherever leakage puts it. Started 80 mV high at ss_cold, it drove both outputs to ground, every
   decision read -1 and the first three levels read 0, 64 and 368. The switched-capacitor refresh
   moves it by about 8% of its error a period, so it took about 12 us to recover. An operating point
   followed by a reset would find the right value, but the co-simulated sequencer can't be restarted
   in one ngspice run. The deck starts the node at the bias diode voltage of its corner.

Decision lost when the strobe fell
   The first conversion at tt read 0 for -0.76 V. At the end of P2 the lower comparator decided
   correctly on -0.64 V, but its strobe stayed high through ph2 while the OTA reset pulled its input
   to about -0.03 V, past the threshold the other way. As the strobe fell, the weakened latch flipped,
   the SR latch followed, and the flip reached the phase drivers 0.3 ns before their decision latches
   closed. Whether it got through depended on the time step, so the same level passed in one run and
   failed in the next. The sub-ADC input switches now track only in ph1 and hold in ph2, so the input
   keeps its sign until the strobe has fallen. ``laiqor_sub_adc`` gained a ``ph1`` port for this.

Role latch flipped on a coarse time step
   At ss_cold set A's input switch stayed on through P1, so the DAC fought the input source and the
   first residue came out 66 mV short. The amplify-group latch for the track bit held 0 correctly
   until ph2 fell, then read 1. ngspice had taken one step of 0.8 ns across the closing edge, in
   which the input gate turned off and the clocked keeper turned on, and the solution settled the
   loop in its other state. The role and select latches now have no keeper. They hold for half a
   period at most, which their gate capacitance does at ff_hot (``phase_driver`` bench, which
   disturbs each input while its latch is closed).

Time reversal in the co-simulation
   ngspice rejects time points by up to about 0.1 ns after Icarus has already moved on, and the
   Icarus shim reports each one as an error when the Verilog tick is 1 ps. The sequencer and its
   wrapper now use a 1 ns tick, which the rejected points never reach back across.

Reset
-----

Outputs not held in reset
   The first reset held outp and outn at vcm through 4/0.15 and 16/0.35 switches and ``cmfb_ctrl``
   at ibias. With the control node forced, the first stage has no common-mode feedback and its
   outputs went to the upper rail, so the output devices sank far more than the 80 uA load and pulled
   both outputs to about 0.16 V through the whole reset. The sense capacitors stored that level, and
   after release the output common mode read 0.80 V at 985 ns (``settle`` at tt, schematic) and the
   supply rejection fell from 68.4 to 60.9 dB. Smaller hold switches (1/0.15 and 4/0.35) made it worse
   (0.68 V and 44.0 dB). Two 0.42/0.15 devices now pull the first-stage outputs to avss in reset, so
   the output devices are off and the hold switches (2/0.15 and 8/0.35) meet only the load current.
   The common mode then reads 0.916 V and the rejection 70.3 dB at tt, 62.8 dB at ss_cold.

First conversion at an end of the fit line (2026-12-22)
   The first conversion after reset sampled -0.76 V, the lowest level and so one end of the
   endpoint fit, whose error reads 0.00 LSB whatever the code. A reset state that left the first
   code 3 LSB off would have read 2.75 LSB at the next level instead. The staircase now samples
   -0.5 V first and -0.76 V second, and the post script refuses a deck whose first level is an end
   of the line and prints the first conversion's own error (``first_conversion_error_lsb``). It reads
   -0.434 LSB at tt, ss_cold and ff_hot, the same code (192) that -0.5 V gave later in the run
   before (``signoff sim`` on the staircase at each corner, 2026-12-22, working tree after commit
   c763c4d).

vcmi after reset and while converting (2026-12-22)
   vcmi is 10 uA into a poly resistor held by 7.2 pF. The staircase now prints its range while
   converting (2 to 33 us) and the summing nodes' common mode 5 ns before the end of each amplify
   half, where the input pair settles (same runs):

   ======== ================= =============== ======================================
   Corner   vcmi in reset     vcmi converting summing nodes at the end of amplify
   ======== ================= =============== ======================================
   tt       0.451 V           0.463 to 0.480  0.392 to 0.481 V
   ss_cold  0.326 V           0.331 to 0.350  0.270 to 0.350 V
   ff_hot   0.400 V (rising)  0.694 to 0.718  0.622 to 0.716 V
   ======== ================= =============== ======================================

   While converting vcmi moves by 25 mV at most, so its level is the one the OTA was sized and
   measured at, and it gets neither a larger capacitor nor a buffer. The summing nodes end the
   amplify half up to about 80 mV below vcmi; the cause was not traced. A trial outside
   the project on a copy of the ``ota_gain`` deck, with the inputs moved from vcmi in 25 mV steps,
   kept 66 dB at every output level from 175 mV below to 150 mV above vcmi at tt, and from 100 mV
   below (66.2 dB) at ff_hot, where 80 mV below reads about 66.7 dB against 68.4 dB at vcmi. That
   is inside the gain's budget line, with little to spare at ff_hot. At ss_cold the trial's operating
   points above vcmi failed, and it read at least 69.4 dB from 200 mV below to 50 mV above.

   In reset the summing nodes join vcmi from wherever the operating point left them (0.06 V in the
   staircase) and pull it down by charge sharing. At ff_hot a trial on a copy of the staircase's
   run deck (first 3 us) read vcmi 0.71 V at the operating point, 0.16 V at 0.18 us, 0.41 V at
   reset release (0.43 us), 0.68 V at 1.5 us and 0.70 V at 2 us, the first amplify half. The first
   conversion's code is right at every corner, although this bench releases reset after 0.43 us
   and vcmi is still recovering when the first input is sampled (1.83 us). The datasheet asks for
   rst_n to be held low at least 2 us after power-up, so that vcmi has recovered by the first sample.

Lowest clock read on a coarse time step (2026-12-22)
   The ``latch_hold`` bench stops the clock high or low, swaps every driver input and reads when
   each latch output first passes half supply. At ff_hot it read 0.283 us, and the datasheet gave
   the matching 1.77 MHz as the lowest clock. A second input pattern, in which only the latches that
   close on 0 see their input rise to the supply and every other input stays low, read 0.241 us.
   Neither figure was a bound. The held node leaks slowly, and the output stays low until the node
   nears half supply and then rises from 10 to 90% in about 16 ns. The bench runs 2 ms with steps
   of up to 2 us, and in the second pattern's run ngspice took one step of 77 ns across that edge,
   so the first time point past half supply can come that late. With steps held to 0.5 ns over the
   first 3 us the bench's own pattern reads 0.236 us and the second 0.240 us. The two patterns lose
   their state at about the same time, and the bench's 0.283 us was 47 ns late. At tt the bench
   reads 247 us and at ss_cold every latch holds to the end of its 2 ms, both late by a step of at
   most 2 us. The datasheet now specifies the clock at 3 MHz only, whose half period (0.167 us)
   every latch holds at each corner, and a stopped clock needs a reset. The bench itself is
   unchanged and still reads on its coarse step. Runs: ``signoff sim signoff/laiqor.toml latch_hold
   --corner C`` on the tree of commit a9cd639 (tt and ss_cold on that of 273ce0b, whose circuits are
   the same), schematic, then the ff_hot run folder's deck with the second pattern and with the
   shorter step, outside the project.

Layout
------

Supply rejection lost to the drawn array
   With the array extracted, the ``psrr`` bench read 52.7 dB at tt and 50.1 dB on the worst
   mismatch sample, against 63.9 dB with the array's schematic and the other cells extracted. The
   p top plates of each set are the outer columns, so their metal5 join was longer and ran over the
   substrate tap: 16.5 fF to avss against 13.1 fF on the n side, which turns common-mode ripple on
   the summing nodes into a differential error. The n join was lengthened and widened and both joins
   were moved clear of the tap (15.8 and 15.5 fF). The rejection is now 65.7 dB at tt and 56.1 dB on
   the worst sample (README, Results).

False operating points in the AC benches
   With the drawn cells extracted, the DC solutions of the ``loop`` and ``ota_gain`` benches
   settled in a state with ibias about 2.1 V, above the supply, and the outputs near 1.1 V. The
   benches' own checks voided the runs as they should, but ``ota_gain`` did so at ss_cold in a whole
   CI run. Both benches hold ``cmfb_ctrl`` with a servo source set from ibias, and the off reset
   switch between ``cmfb_sense`` and ibias closes a loop through its junctions once the servo goes
   above the supply. The ``ota_gain`` servo is now clamped 0.3 V below the supply, which finds the
   working state at every locked corner. The ``loop`` bench goes straight to gmin stepping
   (``option noopiter``), which finds it at every locked corner. At ss_cold_rc_low neither bench
   finds it yet.

Matching that nothing checked (2026-12-22)
   One column of the array changed from S F F S to S F S F keeps four units of each kind, passes
   LVS and every simulation, and moves the p-side Cs and Cf centroids 4.75 um apart. The same held
   for an A A B B input pair or a missing dummy. ``scripts/layout_matching.py`` now reads the device
   records of the flat extraction that ``make extracted`` writes of the built GDS, and classifies
   every MIM unit and input-pair finger by the nets it reaches (summing node through the set's
   top-plate switch, bottom plate through the set's Cs or Cf output switch, both plates on avss for
   a dummy). ``make test`` runs it on the built cells and on copies of the layout scripts with a
   deliberate defect from ``tests/cases/layout_*.patch``, each rebuilt and extracted with Magic
   (``python3 -m pytest tests/test_layout_matching.py``, 2026-12-22):

   ======================================== ==========================================================
   Layout                                   Check
   ======================================== ==========================================================
   as drawn                                 every item passes, every centroid distance 0.000 um
   column S F F S drawn S F S F             set A p and set B p fail, Cs-Cf centroids 4.750 um apart
   input pair A A B B                       input pair fails, inp-inn centroids 8.000 um apart
   one dummy of set A's west column removed array count and dummy ring fail, 27 of 28 dummies
   set B's p roles swapped                  mirror fails, 8 of 16 set A units without their image
   ======================================== ==========================================================

   The tolerance is 0.010 um, two steps of Magic's 5 nm grid. The OTA's mirrored groups (loads,
   output devices, Miller capacitors, zero resistors) and the bias are not checked yet.

Straps from a hierarchical extraction (2026-12-22)
   The ``loop`` bench joins the OTA and the array itself, so it needs the straps between them. Magic's
   hierarchical extraction of the core gave negative capacitances to avss at its top level (-13.3 fF
   on outp, -1.96 fF on sump) that do not add up with the leaves to the flat result.
   ``scripts/strap_caps.py`` takes the core's flat extraction less its two leaves' instead, and
   ``make extracted`` writes the result. The old constants matched on the summing nodes (0.40 and
   0.402 fF between them) but were light on the outputs (0.10 and 0.08 fF against 0.438 and 0.663 fF
   to avss, with 2.25 fF from outn to vcm that they lacked). The straps moved the phase margin by
   0.02 degrees at tt, the sub-ADC load by 0.5 degrees.

Error model
-----------

The figures of the first seven entries come from the model on the planted cases of its tests
(``python3 -m pytest -s tests/test_model_*.py``, 2026-12-21) unless they name another run. Those of
the later entries come from the model bench's block runs on the extracted core, OTA and bias
(``signoff sim signoff/laiqor.toml model``, 2026-12-21), which are transistor runs.

Settling error that cancelled
   The first model added the settling error as a constant to each side's output, so it reached the
   differential residue only as the difference between the sides: with 1 mV on every side, no code
   of 20,001 changed. Linear settling leaves a fraction of each cycle's output step, so each side's
   output now settles from the level where the OTA starts the amplify half, by the fraction that the
   core run reads at 150 ns. With the fraction at 1e-3 on every side, 4,960 of 16,384 sums of a test
   record change (``tests/test_model_converter.py``).

Ten frequencies that added no rank
   A memoryless error gives the same harmonics at every coherent frequency, so the twenty training
   records added rank only through the sample-and-hold's dynamics and the two levels: rank 27 of 44
   free unknowns, and on a converter with planted per-pattern offsets and slopes the harmonics alone
   recovered the coefficients only to 2.1 LSB of D. The fit now adds the continuity of the corrected
   transfer at each edge between two patterns that meet along the input, weighted at half a record
   length. With these rows the planted case reaches rank 44 of 44 and the coefficients come back
   within 0.11 LSB of D (the floor fit against the known input, 0.05 LSB). The cut-off went from 1e-2
   to 3e-3 of the largest singular value, because 1e-2 dropped two directions that the continuity
   rows had made reliable (0.22 LSB).

Pattern edges read from the last code
   The continuity rows need the value of D at each edge to a fraction of a code. Taken as the last
   code that a pattern reaches, each edge was up to half a code out, and the errors added up along
   the edges to 1.5 to 2 LSB of D in the coefficients. Each edge is now read from how full the
   pattern's last code is, against a line through its next eight codes.

Floor slopes on short patterns
   The floor fits each test record by least squares against its own input. At -12 dBFS a pattern
   that spans two codes got a slope of -0.157, past the register's range, and the saturated slope
   dragged that floor to 47.8 dBc. A pattern spanning fewer than 16 codes of D now keeps no slope in
   the floor fit. The floor also fits a free gain, offset and input-slope term, because the
   sample-and-hold delays the input by its time constant, which no memoryless correction can or
   should undo.

Test seed shared with a training record
   The test record's noise seed was 20, which a training record also used, so the test tone was
   scored on noise that the fit had seen. The test seed is now 100.

Compensation below the uncompensated figure
   On a near-ideal converter the fit returns tiny coefficients (c within 0.2 LSB of D, s within
   3e-4), yet the test tone's SFDR falls from 83.5 to 74.1 dBc (the ideal converter's parameters
   through ``fit.fit`` and ``spectrum.score``, 2026-12-21). D has one bit more than the output,
   so every odd D is an exact half code, and a correction of a hundredth of an LSB decides which
   way a whole pattern rounds. The floor of the basis and format shows the same loss (76.2 dBc), so
   it is the format's and not the fit's. It is left as it is, because the rounding is the logic's
   own, and the model prints the floor beside every score.

A fit that moved the fundamental stopped the run
   With the sub-ADC's thresholds set to ±0.5 V in the model, the fit moved a fundamental by 4.5 dB
   and raised an error, so a model bench run on such a circuit would stop without a figure, and a
   planted fault there could not be told from a crash. The bench now fits without that limit,
   prints the largest move as ``fit_fundamental_move_db`` and judges it by rows of its own (at most
   0.1 dB at every corner and sample), and the fit command still refuses such a fit.

False operating points in the model's OTA run
   The OTA run holds the inputs through inductors from the outputs, as ``ota_gain`` does. At tt the
   level of -0.4 V, and at mismatch sample 1 four levels, solved to a state with both outputs at the
   supply and the input pair off. The fed-back input is now clamped 0.25 V above vcmi, each level
   starts from node sets at that level, and the run fails when an output level, output common mode
   or input common mode is off its working state.

Feedback capacitors read low at the held outputs
   With the outputs held at vcm by the reset switches, the current through Cf was read at the vcm
   source, but the output stage's own conductance took about a fifth of it (Cf read 424 fF at tt).
   Cf is now the track configuration's reading (Cs and Cf both on the inputs) less Cs.

OTA offset from another instance
   The OTA run simulates an OTA of its own, whose mismatch draw is not the core's: at mismatch
   sample 1 it read +0.98 mV while the core's residues showed about -4 mV at the OTA input. The
   offset is now read from the core's own OTA in a DC loop closed only in the core run's operating
   point, and the OTA run's figure is printed as ``ota_alone_offset_mv``. Reading it from two
   amplify configurations instead (Cf alone, then Cs and Cf both in feedback) cannot work: both
   read the same island charge, the injected charge plus the offset times the total capacitance,
   so the two equations differ only in their finite-gain terms.

Agreement cycles in the parameter run
   The first model bench ran the agreement cycles in the same transient as the parameter cycles,
   one level every two periods, so each first residue followed the previous level's residue
   directly, which never happens in the converter. The agreement is now a run of its own, of the
   same deck with the same devices and seed, so its mismatch draw is the same (the bench compares
   the two runs' capacitor and offset readings and fails if they differ), and each level follows
   P10, P11 and P0 as in the converter. At tt the worst agreement went from 0.57 to 0.25 LSB.

Top-plate switch read at half its resistance
   The model's switch run drives a test current into both summing nodes and divided the voltage by
   twice the current, taking the top-plate switch at 149 Ohm at tt. The current splits over the p
   and n sides, each a topcm and a topsum switch in series, so the voltage over the current is
   already one switch (298 Ohm with the n side disconnected, a trial on a copy of the run's deck at
   tt). The run no longer halves it, so the sampling path a side is about 150 Ohm higher than the
   first model bench took it.

Cycle-to-cycle memory
   A zero-input amplify half with d = 0 read 1.12 mV differential after a half whose residue was
   +0.8 V, and -1.12 mV after -0.8 V (model bench at tt, extracted core): about 1.4e-3 of the
   previous residue, whatever the decision. Trials on scratch copies of the core run at tt traced
   it to the OTA's first stage, whose differential output (-8.5 mV at the end of a +0.8 V residue)
   the idle-half reset does not clear, because that reset shorts only the OTA's outputs. Shorting
   the first-stage outputs in the idle half took the memory to 0.02 mV; resetting the summing nodes
   alone left 0.95 mV; the references, vcm, the DAC switches and the CMFB were ruled out. How that
   state reaches the summing-node charge is not resolved (the extracted coupling between the two is
   2.5 fF). The circuit is unchanged. The model carries the measured share into every residue from
   the second on, and the zero-input cycles from which the injected charge is derived follow a reset
   or a zero residue.

Planted faults on the threshold ladder (2026-12-21)
   The first fault aimed at a model figure took the sub-ADC's upper tap from vrefp. Its comparator
   then never tripped below 0.8 V, a bisection has no threshold to give, and the model bench stopped,
   which is no catch. The lower tap taken from vrefn moved both trip points only to ±204 mV, which
   redundancy absorbs. Both were dropped for a capacitor fault (one feedback unit of set B, p side,
   on the sampling net), which the model reads from the array's capacitance and which takes SFDR
   after compensation to 48.4 dBc at tt (``signoff sim signoff/laiqor.toml model --corner tt`` on a
   patched copy of commit 2fc6228). The threshold bisection now spans 0 to ±0.6 V, past the ±0.4 V that redundancy
   absorbs, so that a threshold out of place is still read.

Staircase CPU time
------------------

The staircase took about 24 CPU-minutes at ss_cold against a budget of 4. Four fifths of its time
points fall in the 10 ns after each clock edge, where the clock generator, both phase drivers, the
comparators and the bridges switch in turn. Each attempt below was measured on the first 8 us of
the run (reset and the first conversion, 24 periods), from ngspice's ``rusage``, with two or three
runs at once.

Supply ringing
   Without on-chip decoupling avdd rang by 160 mV at every clock edge, and the first converter's
   run took 38,476 time points over its first 10 us at tt. With 100 pF of MOS capacitance on avdd and
   20 pF on dvdd the first 8 us take 12,450 points, and the whole run at tt 54,096 (schematic leaves,
   trtol of 1), with a bounce of 7.5 mV on avdd and 1.3 mV on dvdd after the first conversion.

trtol of 3
   XSPICE devices cut ngspice's trtol to 1. With a trtol of 7 (``set xtrtol=7``), steps of about
   1 ns across the logic edges settled latches in their wrong state at ss_cold, and a relative
   tolerance of 3e-3 or a trtol of 15 gave wrong codes too. With the decoupling, a trtol of 3 took
   the first 8 us from 12,450 to 8,124 time points and 133 to 106 CPU-seconds at tt, and from 12,393
   to 7,848 points and 184 to 133 CPU-seconds at ss_cold. The codes it gives are compared with a
   trtol of 1 in the README (Bench CPU time).

Two driver stages fewer
   Each gate driver of the phase driver went from a gate and three tapered inverters to a gate and
   one output inverter, whose complement is taken from the output, so a phase driver has 164
   transistors instead of 204. At ss_cold the first 8 us took 7,710 time points and 132
   CPU-seconds, against 7,848 and 133. Device evaluation per Newton iteration did not fall with the
   device count, so the gain is within the scatter of a shared machine.

Device bypass
   ``option bypass=1`` made the run slower. It was stopped after 5 CPU-minutes on a window that
   takes about 2 without it.

Extracted core
   With the drawn core extracted by signoff, the whole staircase at ss_cold took 36,185 time points
   and 1125 CPU-seconds alone. Magic extracts each finger of a multi-finger device as a transistor
   of its own, so the core has 324 transistors instead of 126, and its coupling capacitances take
   the circuit from 4,047 to 5,092 equations.

Fingers joined (2026-12-21)
   ``make extracted`` now extracts the drawn core flat with Magic (``scripts/extract_flat.tcl``,
   the same capacitance as signoff's own extraction, 1821 fF in 847 capacitors) and joins the
   fingers of each device (``scripts/fold_fingers.py``), and the ``laiqor_mdac`` cell names that
   netlist in its ``extracted`` key, which signoff matches against the schematic. The core has 127
   transistors again and the circuit 4,107 equations. On the first 8 us at ss_cold, three runs at
   once, a run took 254 CPU-seconds against 344 with signoff's extraction and 229 with every cell
   on its schematic (extracted core in both joined runs with total width and ``nf``, the first form
   below). The whole staircase alone took 1046 CPU-seconds at ss_cold (against 1125), and 1082 at
   tt and 1062 at ff_hot (two runs at once), with 208,050 Newton iterations at 3.8 ms each at
   ss_cold, all with that first form. On the first 4 us at tt the first and the final form took
   142 CPU-seconds each, two runs at once. The gain is smaller than the device count suggests, because the phase drivers, clock
   generator, sub-ADC and buffers (about 610 transistors) are unchanged.

   The joined device first took the fingers' total width with ``nf``, as the schematic writes it.
   The extracted supply rejection at tt then read 68.6 dB against 65.7 dB with one device a finger
   (the psrr deck rerun in ngspice on each netlist). The
   kit's model subcircuits compute terms from the instance's ``w`` (threshold corrections, and the
   default ``nrd`` and ``nrs``), and in the extraction that is the finger's width; which of these
   moved the figure was not traced. A joined device is therefore written as one finger with
   ``m`` for the count and ``mult`` for the kit's mismatch, which takes ``1/sqrt(w*l*mult)``; the
   extracted rejection reads 66.5 dB with it, in the same deck rerun and in ``.ci/run`` (commit
   223f0ac).

KLU in the core benches (2026-12-21)
   ``settle``, ``psrr`` and ``startup`` now use ngspice's KLU solver, as the staircase does. At
   tt, on the first form of the joined core, settle went from 161 to 121 CPU-seconds and psrr from
   135 to 94, with the same extracted figures to the last printed digit (error 0.0109 mV, rejection
   68.5681 dB), each deck rerun in ngspice with two staircase runs beside it.

Longer steps between edges (2026-12-21)
   The staircase's largest step went from 5 to 20 ns. The three corners then took 32,681, 32,662
   and 33,432 time points (tt, ss_cold, ff_hot) and 5 to 6% fewer Newton iterations (187,969
   against 199,082 at tt), and read the same eight codes. Their CPU times (1167 to 1211 s, three
   runs at once) are no guide: the same 3 us deck took 97 CPU-seconds alone at one hour and 110 at
   another on this shared machine.

trtol of 5 (2026-12-21)
   On the first 4 us at tt a trtol of 5 took 16,136 Newton iterations against 20,725 with 3. In a
   whole ``.ci/run`` (commit 571a56b) it read 998 instead of 999 for the top level at tt and
   ss_cold, and 494 instead of 493 for the fourth level of the first mismatch sample, so the
   staircase stays at 3.

Runs at once (2026-12-21)
   Eight copies of the first 3 us of the staircase at ss_cold took 111 to 113 CPU-seconds each,
   run together, against 97 for one alone, and eleven copies 116 to 121 each: about 1.15 times
   slower. What set the CI time was the packing: eleven staircase
   runs of about 18 CPU-minutes each on eight cores, with one run a core, take two staircases end to
   end. With four runs a core (commit d94a54c) every staircase started within the first minute, but
   each had used 20.8 CPU-minutes at 38.8 minutes and was still running, against 17.4 to 18.0
   with one or two runs at once, and ``.ci/run`` took 42.2 minutes and 311 CPU-minutes. ``.ci/run`` now gives each configuration five runs more than the cores on eight cores or more, and one run a core below that.

Where the time points go (2026-12-21)
   The staircase deck at tt (commit 0d44450, joined core), rerun in ngspice over 2 to 3 us with
   every node written, took 1017 time points for three clock periods: about 170 an edge, and
   almost none between edges. At each edge the steps follow a chain of about twenty stages that
   switch one after another over 8 to 10 ns: the clock generator's three RC delays (late, strobe
   wait and gap, each a slow ramp into an inverter, 100 ps steps for 3 to 6 ns), the phase
   drivers' latches and gates, the comparators' decision and latch, the bridge buffers and the
   supply's recovery through the package.

   Two bounds were measured on the first 4 us at tt, each against the unchanged deck run beside
   it (three to five ngspice runs at once), neither of them a design that may land:

   - With the five package inductors at 1 fF instead of 2 nH, the run took 2285 time points
     against 3554, 15,769 Newton iterations against 20,485, and 19% less CPU time. The package
     is the plan's (10 Ohm and 2 nH a pin), so this stays.
   - With the clock generator replaced by ideal pulses at its own measured edges (ph1, ph1e, ph2,
     ph2e and strobe, 0.2 ns edges), the run took 17,314 iterations against 20,485 and 76
     CPU-seconds against 102: 25% less. A redesigned clock generator can take part of this, not all of it.

   The kit's transistor models set ``rbodymod=1``, so each transistor brings its own body network:
   the staircase solves 4107 equations for about 740 transistors, and a Newton iteration costs
   3.6 to 5.4 ms by the load on the machine.

Smooth clock edges (2026-12-21)
   The staircase's clock comes from a pulse source with 1 ns linear edges, whose four corners a
   period are breakpoints; after each one ngspice restarts the step at a few picoseconds. A
   behavioural source with tanh-shaped edges (10 to 90% in 0.8 ns, crossing mid-supply at the same
   instants) took 27% and 31% fewer time points in whole runs at tt and ff_hot (23,828 against
   32,689 at tt), and on the first 4 us at tt 17,056 Newton iterations against 20,485. But both
   whole runs read wrong codes (code error 328 LSB at tt, 232 at ff_hot; the run at ss_cold was
   stopped): with no breakpoints a step could cross a whole edge. Over the first 6 us at tt the
   clock node's mid-supply crossings, read from the run's own time points, fell up to 4.4 ns from
   the source's instants (0.01 ns with the pulse source), and the comparators' decisions changed
   40 times against 12. The time points saved were edges left unresolved, so the pulse source
   stays.

Schmitt triggers after the RC delays (2026-12-21)
   The clock generator's three RC delays each end in an inverter that a slow ramp drives through
   its high-gain region. Six-transistor Schmitt triggers in their place (a trial on a copy of the
   netlist, with the smooth clock above, later found to leave edges unresolved) took 32,225 Newton
   iterations on the first 4 us at tt against 17,056 with the same clock, so the inverters stay.

Settle's step (2026-12-21)
   The settle deck steps at most 0.1 ns, as its transient's step sets the largest step, so 1.83 us
   take 18,457 time points (190 CPU-seconds at tt with seven runs beside it). With largest steps
   of 0.5 and 1 ns the run took 50 and 33 CPU-seconds, but the settling error read 0.0427 and
   0.0065 mV against 0.0137: the residue 150 ns after the step moved by tens of microvolts with the
   step. The figure must not depend on the step, so settle keeps 0.1 ns.

Newton limit (2026-12-21)
   About 29% of the staircase's time steps are rejected (1460 of 5021 on the first 4 us at tt).
   With ngspice's transient iteration limit ``itl4`` at 2, 5 or 30 instead of 10, set in the
   control block or as a ``.option`` line, the window took exactly the same 20,485 iterations, 5021
   steps and 1460 rejections. The setting had no visible effect here, so this says nothing about
   where the rejections come from; ``itl4`` stays at its default.

Out of reach on this design
   Even with both bounds together, about 0.6 of the run's CPU time, the staircase would take
   about 600 CPU-seconds (0.6 of the 995 measured alone) at its slowest corner against its budget of 240, with a trtol of 3, and
   trtol is the one setting that cut more (a third, at 7) and it moves codes. The staircase
   therefore stays over its 4 CPU-minute budget after these attempts (figures in the README,
   Bench CPU time), and CI over its 30-minute aim and its 120 CPU-minutes; both stay listed in
   ``signoff/pending``, with the best figure. Eleven staircase runs of about 18 CPU-minutes take
   about 200 CPU-minutes, so on a machine with two cores a whole ``.ci/run`` would take over two
   hours. On the machine of a later run (2026-12-21, tree of commit 94f843f) the same
   staircase took 310 CPU-seconds alone at ss_cold with the same time points, and a whole
   ``.ci/run`` 137 CPU-minutes. There 0.6 of the run would be within the budget, but neither bound
   may land, so the line stays open with the figure of that machine.
