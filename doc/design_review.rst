Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked
from the specification and the plan alone. They worked cases by hand from the kit's model cards and
simulated nothing. A second reading of the plan against the specification added cases S1 to S3,
also without simulation. Each row gives the failing case, its severity, the fix and the test or run
that covers it. A run named here as not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - Roles and decisions changed on the falling clock edge while ph1 was still high. At ff_hot the
       sampling set joined the summing node with its DAC still moving and kept about 50 fC of the
       other set's charge (about 30 LSB).
     - Every sequencer output and every decision reaches the switches through latches that are
       closed while ph1 is high.
     - ``staircase`` at ff_hot with 1 ps bridge delays (``make staircase-r1``, outside CI): all eight
       levels within 0.26 LSB on the schematic; ``clocks`` bench and its ``latch_margin`` row give
       non-overlap and the latch-to-ph1 margin at each corner.
   * - R2
     - fatal
     - A regular PMOS input pair at 0.45 V common mode needs about 1.16 V of gate drive at ss and
       -40 C, which puts its common source above a 1.62 V supply.
     - Input pair of ``pfet_01v8_lvt`` with its well tied to the common source.
     - ``ota_gain`` bench prints the tail's drain-source voltage at ss_cold; ``loop`` and ``settle``
       rows at ss_cold.
   * - R3
     - serious
     - The flip-around does not cancel the OTA offset. An 8 mV input offset pushes a level near full
       scale to the clipping code, and the endpoint fit is then skewed.
     - Offset line in the budget, staircase ends at ±0.76 V, a run with a level at 0 or 1023 fails,
       auto-zero in the idle half if the mismatch row misses.
     - ``conversion_mismatch`` row (8 samples); unit test ``test_clipped_level_fails`` of the
       staircase post script.
   * - R4
     - serious
     - The gain error of a 60 dB OTA recurs in every cycle, about 1.1 LSB after the endpoint fit, and
       the staircase budget summed to 3.5 LSB.
     - OTA DC gain of 66 dB at least over ±0.4 V per side at every corner.
     - ``ota_gain`` bench at each corner; ``conversion`` row.
   * - R5
     - serious
     - 350 uV rms of distortion in one spur gives 63.7 dBc against the 66 dBc row.
     - Each spur 190 uV or less after compensation.
     - ``model_sfdr`` and ``model_sfdr_mismatch`` rows, which print the largest spur of any order
       after compensation at every corner and sample.
   * - R6
     - serious
     - Counting each bench once, CI underestimated its CPU time by a factor of about three.
     - Mismatch samples at tt only, staircase within 4 CPU-minutes, budget in CPU-minutes.
     - CI log; the README records each bench's CPU time.
   * - R7
     - serious
     - The common-mode loop senses the outputs inside the OTA, so a probe between the OTA and the
       array never opens it.
     - The loop passes through the OTA ports ``cmfb_sense`` and ``cmfb_ctrl``, joined in
       ``laiqor_mdac``.
     - ``cm_phase_margin`` row; the ``loop`` bench breaks the loop there and prints its operating
       point.
   * - R8
     - serious
     - Extracted rows sit in a configuration of kind models, which runs no DRC or LVS.
     - Drawn leaves get layout keys and a configuration of kind analog each.
     - ``signoff/laiqor_mdac.toml`` (``residue_settling`` on the drawn core) and
       ``signoff/laiqor_bias.toml`` (``bias_startup``), each with DRC, LVS and the extracted
       simulation.
   * - R9
     - serious
     - Compensation terms added after saturation let a code wrap from 1023 to about 1.
     - Saturate after compensation.
     - ``logic`` bench with ±0.9 V inputs and coefficient sets of both signs and full scale, and
       the vectors of ``tests/cases/compensation_vectors.txt`` that saturate at both ends.
   * - R10
     - minor
     - A unity-gain hold in P1 cut the phase margin to about 47 degrees and sampled the input twice.
     - No hold. The comparators take d1 from the input at the end of P0.
     - ``logic`` bench checks the schedule; the ``loop`` row covers the only closed-loop
       configuration.
   * - R11
     - minor
     - Timed from t = 0 with a 10 us supply ramp, start-up could not meet its target.
     - Time from avdd reaching 90%, ramps of 100 ns and 100 us.
     - ``bias_startup`` row.
   * - R12
     - minor
     - The noise line counted one input sample.
     - Recomputed: input kT/C 105 uV, residue samples and OTA about 120 uV, 250 uV line kept.
     - The model bench's noise estimate (``noise_uv_rms_estimate``, with its kT/C and OTA parts),
       labelled as an estimate; it reads 305 uV at ff_hot, over the 250 uV line, which stands in
       ``signoff/pending``.
   * - S1
     - serious
     - Idle-half role bits launched on the falling edge stay latched until the new word arrives. At
       the end of P1 a stale reset bit can discharge the set that has just sampled r1, and at the
       end of P0 a stale track bit can reconnect set A to the input after its sampling instant.
     - Idle-half bits and the OTA reset are launched on the rising edge and pass latches that are
       transparent in ph1 and closed in ph2. Amplify-half bits and decisions stay as planned.
     - ``logic`` bench checks the launching edge of every role bit; planted fault
       ``idle_launch_edge``; ``phase_driver`` bench.
   * - S2
     - serious
     - The compensation fit has an exact solution, c_p = 0 and s_p = -1 for every pattern, that
       cancels the signal itself. A ratio figure taken before rounding can still pass.
     - Constrain the sample-weighted means of c_p and s_p to zero, compute SFDR and SNDR from the
       rounded 10-bit output, and fail a run whose fundamental gain moves.
     - ``model/fit.py`` holds the means at zero and states its cut-off (``tests/test_model_fit.py``);
       the model bench scores the rounded codes and prints the largest move of a fundamental, which
       the rows ``model_fit_fundamental`` and ``model_fit_fundamental_mismatch`` hold to 0.1 dB.
   * - S3
     - serious
     - A matched circuit at zero residue, without its bias, shows almost no differential ripple, so
       the rejection row passes however poor the OTA is.
     - The ``psrr`` bench includes ``laiqor_bias`` and gate drive from avdd, holds a near-full-scale
       residue, and a row of the project's own runs it over mismatch samples.
     - ``supply_rejection`` and ``supply_rejection_mismatch`` rows.

Review of the first converter
-----------------------------

The first converter was read as a design review reads it, from its netlists, benches, pending list
and a whole CI run in a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - The leaf schematics and the long benches were written by Python generators, and a test failed
       when a schematic was edited by hand.
     - The schematics and decks are the sources. The generators, their make target and the test that
       guarded them are gone.
     - The tree itself.
   * - C2
     - serious
     - The OTA's common-mode control node is held only by capacitors, and the staircase started it
       from a value chosen by the corner's supply. From 80 mV off it needs about 12 us to recover.
     - The macro has a reset input ``rst`` of its own (see L3), and the staircase, settle and psrr
       benches start from their operating point with reset asserted, with no ``.ic``.
     - ``staircase`` at every corner and at the two passive crossings; its first conversion after
       reset samples -0.5 V, inside the endpoint fit (D5), and it prints that conversion's own
       error (``first_conversion_error_lsb``) and ``reset_to_code_us``.
   * - C3
     - serious
     - A staircase took about 24 CPU-minutes and ran 11 times, so CI used most of its time limit.
     - Supply decoupling, a trtol of 3 for the XSPICE run, two fewer driver stages in each phase
       driver gate, steps of up to 20 ns between edges, the drawn core's fingers joined in its
       extraction, and KLU in the core benches, all measured in time points or Newton iterations
       (see L5). A trtol of 5 moved codes and was not kept.
     - README, Bench CPU time; the design notes, Staircase CPU time.
   * - C4
     - serious
     - avdd and dvdd had no on-chip decoupling and rang by 160 mV and 52 mV at each clock edge.
     - 100 pF of MOS capacitance on avdd and 20 pF on dvdd in ``laiqor_analog``, damped by the
       package's 10 Ohm.
     - ``staircase`` prints ``avdd_bounce_mv``, ``dvdd_bounce_mv`` and ``time_points``.
   * - C5
     - minor
     - The role and select latches have no keeper, so a stopped or slow clock loses the role state.
     - The clock is specified at 3 MHz only, and a stopped clock needs a reset.
     - ``latch_hold`` bench (outside CI), which stops the clock in either phase and disturbs every
       latch input, and its deck rerun on a 0.5 ns step at ff_hot (design notes, Lowest clock read
       on a coarse time step).

Review of the later parts of the plan
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - A memoryless error repeats the same harmonics at every coherent frequency, so the fit can
       pass with coefficients that are wrong where it cannot see.
     - The model includes the sample-and-hold's dynamics, fits only reached patterns, prints its
       rank, and scores the coefficients at -1, -3 and -12 dBFS.
     - The model bench fits only reached patterns, prints its rank and scores the coefficients at
       -1, -3 and -12 dBFS with the largest spur of any order, beside the floor of D3; the fit's
       continuity rows bring the rank to 44 of 44 (D4). At -12 dBFS the compensated SFDR still lies
       up to 14 dB under its floor, so the weakness is measured, not removed (README, Error
       model).
   * - L2
     - serious
     - A coefficient load during a conversion mixes old and new terms, and ties round differently in
       numpy and in an add-and-shift.
     - Shadow set copied at the edge that starts P0 after a synchronised load-done; halves round up
       in both.
     - ``logic`` bench, which loads new sets during conversions; the model's fixed point and the
       logic read the same 16 vectors (``tests/test_model_compensation.py`` and the logic bench),
       and the same 256 samples of a model record under the model's own fitted coefficients
       (``tests/test_model_logic.py``).
   * - L3
     - serious
     - Holding the CMFB node at the bias voltage in reset opens the common-mode loop and sends the
       outputs to a rail.
     - While ``rst`` is asserted, the OTA holds outp and outn at vcm, turns its output devices off so
       that the hold meets only the 80 uA load, and holds the CMFB node at ibias. The role word of
       P10, which the sequencer holds in reset, resets both sets and the summing nodes.
     - ``staircase`` first code after reset at every corner, at -0.5 V inside the endpoint fit,
       printed as ``first_conversion_error_lsb`` (D5); ``settle`` and ``psrr`` start from reset.
   * - L4
     - serious
     - Supply rejection judged on leaves joined in SPICE misses the straps between OTA and array.
     - ``signoff/laiqor.toml`` lists the whole drawn core for the staircase, settle and psrr benches;
       the loop bench joins the drawn leaves and adds the straps' extracted capacitance.
     - ``supply_rejection`` and ``supply_rejection_mismatch`` rows on the flattened core.
   * - L5
     - serious
     - Eleven staircases at 24 CPU-minutes take 132 minutes on two cores before anything else.
     - All of CI within 120 CPU-minutes counted from measured times; the staircase within 4
       CPU-minutes at its slowest corner.
     - README, Bench CPU time. Neither the 4 CPU-minute line nor the 120 CPU-minutes of CI is met
       (listed in ``signoff/pending``).


Review of the drawn core and the model's first cut
--------------------------------------------------

The drawn core, the bias, the benches and the model's first cut were read as a design review reads
them: the Magic scripts and the layout pictures, the netlists and benches, the model's code against
a known case from an independent behavioural converter, and a whole CI run in a fresh clone. Every
row is repaired except the OTA's redraw and the decoupling's layout under D8, which wait for the
remaining blocks' layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - The model added the settling error as a constant per side, so it reached the output only as
       the difference between the sides and cancelled: with 1 mV on every side, no code changed.
     - Each side's output settles from the level at which the OTA starts the amplify half (its reset
       level) and keeps a fraction of the step, taken from the settling run at that corner.
     - ``tests/test_model_converter.py``: a fraction on every side gives a residue gain of 2(1 - eps)
       on every cycle. The model bench reads the fraction from its core run at every corner and
       sample (``eps_a``, ``eps_b``).
   * - D2
     - serious
     - The model had one symmetric reference, put d = 0 exactly at the common mode and had no OTA
       offset, although the flip-around does not cancel it.
     - DAC levels for d = +1, 0 and -1 on each set and side as the switches deliver them, and the OTA
       input offset entering through the feedback factor, each from the model bench's block runs.
     - ``tests/test_model_converter.py``: unequal DAC levels in both sets worked by hand, and the
       offset through the feedback factor. The model bench prints the DAC levels, the core OTA's
       own offset and the injected charge of each set and side at every corner and sample.
   * - D3
     - serious
     - Rounding to 10 bits sets a floor below the ideal quantizer, because D resolves half an output
       LSB and corrections land on its integer grid. The first cut's scores at -3 and -12 dBFS were
       read as the fit's fault.
     - Beside every score the model prints the floor of the basis and format: the same record
       compensated with coefficients fitted by least squares against the known input, quantized and
       rounded as the logic does.
     - The model bench's ``model.log`` and its ``sfdr_*_floor_dbc`` and ``sndr_*_floor_db`` figures;
       ``tests/test_model_fit.py`` scores the untrained levels against the floor; the datasheet
       gives the floor beside every score.
   * - D4
     - serious
     - The ten frequencies add no rank: a fit from one bin matched the ten-bin fit, rank 27 of 44 in
       both, so about 23 unknowns were set by the cut-off, and the only fit test scored at a training
       level.
     - The fit adds the continuity of the corrected transfer at each edge between two patterns that
       meet, with each edge read to a fraction of a code, and prints its rank and cut-off.
     - ``tests/test_model_fit.py``: per-pattern offsets and slopes planted and recovered within
       0.11 LSB of D at rank 44 of 44, where the harmonics alone reach 2.1 LSB; the untrained
       levels against the floor. The model bench prints the rank at every corner and sample.
   * - D5
     - serious
     - The first conversion after reset samples -0.76 V, an endpoint of the fit line, so its error
       reads 0.00 LSB by construction and the reset rows C2 and L3 measure nothing there.
     - The staircase samples -0.5 V first and -0.76 V second. Its post script refuses a deck whose
       first level is an end of the fit line and prints the first conversion's own error.
     - ``staircase`` at every corner and sample (``first_conversion_error_lsb``);
       ``tests/test_staircase_post.py``: a 3 LSB error on the first conversion is read, and a
       first level at either end fails.
   * - D6
     - serious
     - Nothing checks the drawn matching. A column of the array changed from S F F S to S F S F
       passes LVS and every simulation, and moves the p-side Cs and Cf centroids 4.75 um apart.
     - ``scripts/layout_matching.py`` reads the device records of ``make extracted``, classifies
       each unit and input-pair finger by the nets it reaches, and checks each set's Cs and Cf
       centroids per side, the 28 dummies on avss, set B as the mirror of set A and the input
       pair's common centroid. The OTA's mirrored groups and the bias are not checked.
     - ``tests/test_layout_matching.py`` in ``make test``: passes on the built cells and fails on
       copies with a swapped column (4.75 um), an A A B B pair, a missing dummy and a set B with
       swapped roles (design notes, Matching that nothing checked).
   * - D7
     - serious
     - settle and psrr load each output with 20 fF for the sub-ADC, against about 50 to 65 fF of
       mux hold capacitor, wiring and comparator gates, and the loop bench has no sub-ADC load.
     - settle, psrr and loop load the core with ``laiqor_sub_adc`` (mux, ladder and comparators) in
       place of 20 fF, driven as in the converter: settle and psrr with their mux tracking in ph1
       and their comparators strobed, loop with the mux tracking the outputs. clocks and
       phase_driver drive the core itself in place of 150 fF capacitors. The drawn core's own
       configuration, which signs off drawn cells only, keeps about 65 fF of MIM a side for the
       sub-ADC until it is drawn.
     - ``settle``, ``psrr`` and ``loop`` at every corner (and psrr over the 8 samples); ``clocks``
       and ``phase_driver`` at every corner.
   * - D8
     - minor
     - The drawn core is 0.0266 mm² against 0.02 mm², and with the bias and the decoupling the
       macro's 0.05 mm² is nearly used before the comparators, clocks and phase drivers are drawn.
     - The README and the datasheet give the drawn areas, the decoupling's gate area and the macro's
       estimated total against 0.05 mm². The OTA's redraw at the array's width, with its MIM
       capacitors over its devices, and the decoupling under the reference MIM are left to the
       work that draws the remaining blocks.
     - The area tables of the README and the datasheet.
   * - D9
     - minor
     - The power row counts only the analog macro's supplies. The sequencer's power, the reference
       current and the current that vcm sinks in reset (160 uA at tt, 266 uA at ff_hot) were counted
       nowhere.
     - The datasheet gives the sequencer's power from the routed flow's power report, the reference
       and vcm currents while converting, and the vcm current in reset.
     - The datasheet, Power and reference currents: the staircase's pin-current figures, the
       flow bench's ``power_slow_uw`` and ``power_fast_uw``, and the model bench's current into
       vcm in reset (``reference_vcm_reset_ua``).
   * - D10
     - minor
     - The finger-joining step drops unknown parameters without a word, the loop bench holds strap
       capacitances copied from one extraction, nothing checks psrr's linearity, the clock wire loads
       are light, and several labels and size comments are stale.
     - ``scripts/fold_fingers.py`` refuses a parameter it does not know; the loop bench's straps
       come from the core's flat extraction less its leaves' (``scripts/strap_caps.py``, written
       by ``make extracted``); psrr runs at a converged tolerance and its response doubles with
       twice the ripple (D13); the clock generator's wire loads are sized from the drawn core's
       size and the kit's metal2 capacitance (ph1 and ph2 70 fF, ph1e and ph2e 35 fF); the
       decoupling's area is given as gate area; stale labels and size comments corrected.
     - ``tests/test_fold_fingers.py``, ``tests/test_strap_caps.py``; the psrr linearity runs
       (design notes, Supply rejection read at an unconverged tolerance); ``clocks`` at every
       corner and at ff -40 C.
   * - D11
     - minor
     - vcmi, held by 7.2 pF, falls from 0.34 V to 0.14 V at the first amplify half of the settle run
       at ss_cold and is still recovering 1.7 us later, and nothing measures its level while
       converting.
     - The staircase prints vcmi in reset and its range while converting, and the summing nodes'
       common mode at the end of each amplify half. vcmi moves by 25 mV at most while converting,
       so it gets neither a larger capacitor nor a buffer. The datasheet asks for rst_n to be held
       2 us after power-up, because the summing nodes pull vcmi down in reset.
     - ``staircase`` at every corner and sample (``vcmi_min_v``, ``vcmi_max_v``,
       ``summing_cm_min_v``); design notes, vcmi after reset and while converting.
   * - D12
     - serious
     - The routed sequencer holds the 54 coefficients twice in 1,329 flip-flops with 1,302 hold
       multiplexers clocked at 3 MHz: 69,538 um² and 0.33 to 0.61 mW in the flow's power report.
     - Each bank is clocked through ``sky130_fd_sc_hd__dlclkp_2`` (``rtl/laiqor_clock_gate.sv``),
       the shadow bank while coef_shift is high and the working bank at the copy; the hold
       multiplexers are gone and the die is 380 um.
     - ``flow`` bench (``clock_gates``, area, power with the flow's default activity and with the
       coefficient pins still) and its ``flow_clock_gates`` row; ``logic`` bench and reset test
       unchanged.
   * - D13
     - serious
     - The psrr figure has not converged at ngspice's default tolerance: ss_cold read 76.8 dB signed
       off against 67.2 dB at reltol 1e-5, and tt 66.5 dB against 61.6 dB.
     - The psrr and settle benches start from an operating point with the gates in their first idle
       half, so no node floats in it; the figure had followed the solver's path to that point (61.6
       against 68.9 dB at tt). psrr runs at reltol 1e-6 (abstol 1e-14, vntol 1e-8) and sets those
       options again after its ``reset``, which drops them. Its figure moves by under 0.01 dB from
       1e-6 to 1e-8 at every corner, and its response doubles with twice the ripple.
     - ``supply_rejection`` and ``supply_rejection_mismatch`` rows; design notes, Supply rejection
       read at an unconverged tolerance.
