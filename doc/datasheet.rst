Laiqor datasheet
================

Laiqor is a 10-bit, 250 kS/s analog-to-digital converter macro on SKY130 for the telemetry of a
PMIC. It converts a ±0.8 V differential input around 0.9 V from a 1.62 to 1.98 V supply over
-40 to 125 C, with references taken from outside the macro. The macro contains the analog part
(``laiqor_analog``) and a SystemVerilog sequencer (``laiqor_sequencer``) placed and routed in the
kit's high-density standard cells.

The conversion is that of a 1.5-bit-per-stage pipeline with digital redundancy correction. Each
cycle decides d in {-1, 0, +1} with thresholds at ±0.2 V and forms the residue
r_k = 2 r_(k-1) - d_k V_R with V_R = 0.8 V, and the sequencer adds the decisions with their
redundancy into a saturated 10-bit code. An optional compensation stage in the sequencer removes a
constant and a slope error for each pattern of the first three decisions, with coefficients that
are loaded through pins.

Cyclic operation
----------------

Laiqor carries one change from the pipeline. Its stages are not laid out one after another but
recirculated through a single fully differential flip-around MDAC, so the converter runs as a
cyclic converter. The MDAC has two ping-pong MIM capacitor sets (Cs = Cf = 500 fF a side each), so
that one set samples the residue while the other amplifies, and one OTA serves every cycle. Nine
residue cycles then need one OTA, one pair of comparators and two capacitor sets instead of nine
stages, which keeps the macro small and its current low. The price is speed: a conversion takes
12 clock periods, and the OTA's gain error recurs in every cycle, so the OTA must hold 66 dB over
its output swing.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Type
     - Function
   * - ``avdd``, ``avss``
     - supply
     - Analog supply, 1.62 to 1.98 V. Decoupled on chip by about 100 pF of MOS capacitance.
   * - ``dvdd``, ``dvss``
     - supply
     - Logic supply of the sequencer and of the decision buffers, at the level of ``avdd``.
       Decoupled on chip by about 20 pF.
   * - ``vinp``, ``vinn``
     - analog in
     - Differential input, ±0.8 V full scale around 0.9 V. Sampled on a capacitor set at the end
       of P0's amplify half.
   * - ``vrefp``, ``vrefn``
     - analog in
     - References, 1.3 V and 0.5 V, each decoupled on chip by 7 pF of MIM capacitance.
   * - ``vcm``
     - analog in
     - Common-mode level, 0.9 V, decoupled on chip by 7 pF. It must sink the output current in
       reset (see Electrical characteristics).
   * - ``clk``
     - in
     - 3 MHz clock, high for the amplify half. It must run during reset and must not stop or slow
       down, because the latches hold by charge (see Reset and start-up).
   * - ``rst_n``
     - in
     - Reset, active low, asynchronous assertion, released through two flip-flops.
   * - ``code[9:0]``
     - out
     - Output code, 0 to 1023, straight binary, 512 at 0 V. Changes at the rising edge that starts
       P11 and holds for one conversion.
   * - ``valid``
     - out
     - High for the one period (P11) that follows each new code.
   * - ``coef_data``
     - in
     - Serial coefficient data, sampled on the rising edge of ``clk`` while ``coef_shift`` is high.
   * - ``coef_shift``
     - in
     - Shift enable of the shadow coefficient set.
   * - ``coef_load``
     - in
     - Asynchronous request to copy the shadow set into the working set, on its rising edge.

The analog part and the sequencer are joined inside the macro by the nets below. They are not
pins of the macro, but benches and the layout name them.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Net
     - Function
   * - ``rst``
     - Reset of the analog part, from the sequencer's reset synchroniser.
   * - ``role_a[4:0]``, ``role_b[4:0]``
     - Role word of each capacitor set: reset and track for the idle half, track, amplify and
       sample for the next amplify half.
   * - ``ota_rst``
     - OTA reset in the idle half.
   * - ``cmp_sel``
     - Comparator input select, the input in P0 and the OTA output after.
   * - ``dhi``, ``dlo``
     - Comparator decisions (d = +1 and d = -1), through kit buffers on ``dvdd``.

Conversion timing
-----------------

A conversion takes 12 periods of ``clk``, so a 3 MHz clock gives 250 kS/s. Each period has an
amplify half (``clk`` high) and an idle half (``clk`` low). The clock generator derives
non-overlapping phases from ``clk``, and every sampling instant and comparator strobe falls at the
end of an amplify half, when an early phase opens the sampling set's top plates. The comparators
strobe a little later, so their kickback cannot reach a stored charge.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Period
     - Amplify half (``clk`` high)
     - Idle half (``clk`` low)
   * - P0
     - Set A tracks the input and samples it at the end. The comparators, switched to the input,
       decide d1.
     - Set B and the OTA are reset.
   * - P1 to P9
     - Residue cycle k: the set holding r_(k-1) amplifies with its DAC set by d_k, the other set
       samples r_k, and the comparators decide d_(k+1).
     - The set that amplified and the OTA are reset.
   * - P10
     - The sequencer takes the final decision d10. Both sets and the OTA are reset.
     - Reset.
   * - P11
     - Set A tracks the next input. ``code`` is registered at the rising edge that starts P11 and
       ``valid`` is high for this period.
     - Set A tracks.

The sequencer takes each decision at a rising edge. It launches the amplify-half role bits and
``cmp_sel`` at the falling edge, and they reach the switches through latches that are transparent
only in the idle half. The idle-half role bits and ``ota_rst`` are launched at the rising edge and
pass through latches transparent only in the amplify half. Nothing that an amplify half or a strobe
depends on can change while it runs.

A code leaves the macro 10.5 periods (3.5 us at 3 MHz) after its sampling instant. Read ``code``
on the falling edge of ``clk`` while ``valid`` is high, or at any time until the next rising edge
that starts a P11.

Reset and start-up
------------------

``rst_n`` passes through a two-flip-flop synchroniser in the sequencer, whose second stage drives
the analog part's ``rst``. ``rst`` is asserted at once with ``rst_n`` and released at the second
rising edge of ``clk`` after ``rst_n`` rises. While ``rst`` is asserted:

- the OTA holds ``outp`` and ``outn`` at ``vcm``, turns its output devices off, and holds its
  common-mode control node at the bias voltage;
- the role word is that of P10, which resets both capacitor sets and both summing nodes in every
  idle half;
- the sequencer clears its period counter, its decision sum, both coefficient sets, ``code`` and
  ``valid``.

Every node that holds its level by charge alone is set by a switch in reset, so the first
conversion after reset needs no initial condition. The sequencer leaves reset in the flush period
P10, so set A tracks through a whole P11 before the first sample, and ``valid`` stays low until a
whole conversion has run. The clock must run during reset.

After power-up the summing nodes join ``vcmi`` from wherever they start and pull it down by charge
sharing (to 0.16 V at ff_hot in a trial from the operating point), and its 10 uA source needs about
2 us to bring it back. ``rst_n`` must therefore stay low for at least 2 us after the bias has
started, so that ``vcmi`` has recovered by the first sample (Design notes, vcmi after reset and
while converting).

The role and decision latches have no keeper and hold their state by charge for half a period.
The clock must therefore run at 3 MHz. A slower or stopped clock can lose a role bit, and at ff_hot
a latch that holds 0 has been seen to lose its state within half a period of a 1.77 MHz clock
(schematic, Design notes, Lowest clock read on a coarse time step). A reset restores the state
afterwards.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - ``rst_n`` release to the first valid code
     - 4.90 us
     - 4.90 us
     - 4.90 us
     - run B, core and bias extracted
   * - Bias start-up to half current, after avdd reaches 90%, worst of a 100 ns and a 100 us ramp
     - 0.068 us
     - 0.113 us
     - 0.045 us
     - run B, extracted

The time from ``avdd`` reaching 90% to the first valid code has not been run as one simulation. It
is the bias start-up above, then the wait until ``rst_n`` is released, then 4.90 us, provided that
``rst_n`` is released after the bias has started and with the clock running.

Compensation and the coefficient port
-------------------------------------

The sequencer forms the redundant sum D of the ten decisions (D = sum of d_k 2^(10-k), a signed
11-bit value) and the pattern p = 9 (d1 + 1) + 3 (d2 + 1) + (d3 + 1) of the first three. It then
applies one constant c_p and one slope s_p of that pattern::

   code = saturate(floor((D + 1024 + c_p + s_p D) / 2 + 1/2)), 0 to 1023

The sum is formed in units of 2^-14 LSB of D, rounded half up, and saturated after compensation,
so no code wraps. With every coefficient at zero, as after reset, the code is (D + 1025) >> 1.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Coefficient
     - Format
     - Fraction bits
     - Range
   * - c_p
     - signed, 12 bits
     - 4, in LSB of D
     - -128 to +127.9375
   * - s_p
     - signed, 12 bits
     - 14
     - -0.125 to +0.12494

The 54 coefficients (648 bits) are loaded as follows.

1. Hold ``coef_shift`` high for 648 rising edges of ``clk`` and present one bit on ``coef_data``
   before each: pattern 0 first, and for each pattern c_p before s_p, each most significant bit
   first. The bits enter a shadow set, and the working set is not touched.
2. Lower ``coef_shift`` and raise ``coef_load``. It is synchronised in two flip-flops.
3. The working set takes the shadow set at the rising edge that starts P0, the first at least
   three rising edges after ``coef_load`` rises, so no conversion uses a mix of old and new terms.
   The shadow set must not shift from the rise of ``coef_load`` until that copy, which is at most
   15 periods later.
4. Lower ``coef_load`` before the next load. Only its rising edge acts.

The shadow set can be shifted while the converter runs. Reset clears both sets. Each set is
clocked through a kit clock gate (``sky130_fd_sc_hd__dlclkp_2``): the shadow set only while
``coef_shift`` is high, the working set only at the copy, so with the pins still neither set is
clocked. ``coef_data``, ``coef_shift`` and ``coef_load`` must be driven or tied and never left
floating, because an unknown enable can clock a set at random.

Coefficient fit
~~~~~~~~~~~~~~~

The coefficients are fitted off chip by pseudo-inverse from records of the ten decisions of each
sample while the converter digitises coherent sine waves, after Error Compensation in Pipeline A/D
Converters, sections 3.2 to 3.4. The macro does not bring its decisions out, so the records come
from the error model at the corner of use. The fit drives harmonics 2 to 20 to zero, holds the
sample-weighted means of c_p and s_p at zero and fits only the patterns that the records reach.
The command is::

   python3 -m model.fit_command RECORDS.txt OUT.txt

The record file is plain text, one item a line. Blank lines and lines that start with ``#`` are
ignored.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Line
     - Content
   * - first
     - the title ``laiqor decision records 1``
   * - ``rate HZ``
     - sample rate of every record, a positive number
   * - ``samples N``
     - samples in every record, a power of two of at least 64
   * - ``record fit BIN DBFS``
     - starts a training record of a coherent sine at bin BIN (odd, below N/2) and level DBFS
   * - ``record test BIN DBFS``
     - starts a record that is scored but never fitted
   * - sample line
     - the ten decisions d1 to d10 of one sample, each -1, 0 or 1, separated by spaces

Each record line is followed by exactly N sample lines, and at least one fit record and one test
record are needed. The largest bin of each record's redundant sum, DC left out, must be the bin
that its record line states. The command prints the fit's rank and cut-off and the SFDR and SNDR of every
test record before and after compensation with the quantised coefficients. ``OUT.txt`` receives
the 54 coefficients as signed decimal integers (the 12-bit fields above), one a line, in the order
that the port loads them. A file error or a failed fit ends the command with a message and exit
status 1.

Electrical characteristics
--------------------------

Sources
~~~~~~~

Every figure below names one of these runs. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C), with ``dvdd`` at the supply of
the corner. In the converter runs the MDAC core (OTA and capacitor array) and the bias are
extracted from their layout with capacitance; the clock generator, phase drivers and sub-ADC are
simulated on their schematics with wire loads from a floorplan estimate, and the sequencer runs in Icarus Verilog
in co-simulation. Converter runs feed the input through 1 kOhm a side and the supplies, references
and ``vcm`` through 10 Ohm and 2 nH a pin.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Run
     - Command
     - Date
     - Tree
   * - B
     - ``.ci/run`` in a clean clone, which ran ``signoff run`` on each configuration (all three
       SIGNOFF PASS); the plots are drawn from its run folders by ``make plots``
     - 2026-12-22
     - commit 532f9fd
   * - M
     - ``signoff sim signoff/laiqor.toml model --corner C --samples 0`` at each corner, and with
       ``--corner tt --samples 8``; run B's model bench printed the same figures
     - 2026-12-21
     - commit 2fc6228, whose model bench reads the top-plate switch at its whole resistance
   * - F
     - ``python3 scripts/device_area.py build/xschem/*.spice spice/*.spice --cells ...``, device
       areas summed through the schematics' hierarchy
     - 2026-12-21
     - commit 94f843f

Operating conditions
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - ``avdd``, ``dvdd``
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - ``clk`` frequency
     - 3
     - 3
     - 3
     - MHz
   * - ``vrefp``, ``vrefn``, ``vcm``
     - 
     - 1.3, 0.5, 0.9
     - 
     - V
   * - Differential input, around ``vcm``
     - -0.8
     - 
     - +0.8
     - V

No slower clock is specified.

Conversion
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Staircase code error after redundancy correction and an endpoint fit, before compensation
     - ±3 LSB
     - 0.47 LSB
     - 0.53 LSB
     - 0.47 LSB
     - run B, extracted core and bias
   * - The same, 8 mismatch samples at tt
     - ±3 LSB
     - 0.40 to 0.47 LSB
     - 
     - 
     - run B, extracted core and bias
   * - Error of the first conversion after reset, at -0.5 V
     - 
     - -0.43 LSB
     - -0.43 LSB
     - -0.43 LSB
     - run B, extracted core and bias
   * - Residue error 150 ns after a 0.8 V step, with the sub-ADC as load
     - 0.6 mV
     - below 0.0001 mV
     - 0.0026 mV
     - 0.0005 mV
     - run B, extracted core and bias, sub-ADC schematic
   * - The same, drawn core alone with 65 fF a side for the sub-ADC
     - 0.6 mV
     - below 0.0001 mV
     - 0.0062 mV
     - 0.0005 mV
     - run B, extracted
   * - Phase margin, gain-of-2 loop
     - 60 deg
     - 68.3 deg
     - 70.9 deg
     - 65.0 deg
     - run B, extracted leaves and straps, sub-ADC schematic
   * - Common-mode loop phase margin
     - 45 deg
     - 60.7 deg
     - 62.2 deg
     - 56.5 deg
     - run B, extracted leaves and straps, sub-ADC schematic
   * - Supply rejection at 1 MHz, clock held in amplify, input-referred
     - 50 dB
     - 67.9 dB
     - 69.7 dB
     - 64.4 dB
     - run B, extracted core and bias, sub-ADC schematic
   * - The same, 8 mismatch samples at tt
     - 50 dB
     - 65.5 to 70.1 dB
     - 
     - 
     - run B, extracted core and bias, sub-ADC schematic
   * - OTA DC gain, lowest over ±0.4 V a side
     - 66 dB
     - 71.4 dB
     - 72.1 dB
     - 68.4 dB
     - run B, extracted
   * - Amplify half
     - 150 ns
     - 163.4 ns
     - 161.7 ns
     - 164.1 ns
     - run B, schematic, driving the extracted core
   * - Comparator decision time, 1 mV overdrive
     - 10 ns
     - 1.09 ns
     - 1.54 ns
     - 0.95 ns
     - run B, schematic
   * - Sub-ADC thresholds
     - ±0.2 V within 50 mV
     - ±199.3 mV
     - ±199.5 mV
     - ±198.7 mV
     - run B, schematic

The staircase at tt (run B) converts -0.5, -0.76, -0.2, -0.03, +0.03, +0.2, +0.5 and +0.76 V in
that order and reads 192, 26, 384, 493, 532, 641, 833 and 999. The first level converted after
reset lies inside the endpoint fit, so a wrong reset state would show in its code. The ideal
transfer is 512 + 640 V codes. At tt the residue 150 ns into the amplify half equals its final
value to the bench's seven digits. The plots below are drawn from run B: the staircase at the
three corners and the eight mismatch samples, with its error after the endpoint fit, the residue
settling and the loop gain at the three corners.

.. image:: laiqor_staircase.png
   :alt: staircase codes against input level with the ideal line

.. image:: laiqor_settling.png
   :alt: differential residue against time and its error near 150 ns

.. image:: laiqor_loop.png
   :alt: OTA differential and common-mode loop gain and phase

Dynamic performance
~~~~~~~~~~~~~~~~~~~

These figures come from the error model, whose parameters are taken from the block benches at the
same corner and mismatch sample. The test tone is 119.98 kHz (bin 7863 of 16384 at 250 kS/s) at
-0.5 dBFS, on a record that the fit did not use. The floor is the same record compensated with
coefficients fitted by least squares against the known input, quantised and rounded as the logic
does. It shows what the basis and the 10-bit format allow.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - 8 mismatch samples at tt, worst
   * - SFDR before compensation
     - 
     - 86.6 dBc
     - 79.0 dBc
     - 83.4 dBc
     - 79.9 dBc
   * - SFDR after compensation
     - 66 dBc (72 dBc stretch)
     - 77.1 dBc
     - 75.2 dBc
     - 76.9 dBc
     - 72.5 dBc
   * - SFDR floor of the basis and format
     - 
     - 69.7 dBc
     - 79.0 dBc
     - 79.0 dBc
     - 72.5 dBc
   * - SNDR before compensation
     - 
     - 60.3 dB
     - 60.7 dB
     - 59.8 dB
     - 60.25 dB
   * - SNDR after compensation
     - 56 dB
     - 59.9 dB
     - 60.2 dB
     - 59.4 dB
     - 58.7 dB
   * - SNDR floor of the basis and format
     - 
     - 59.6 dB
     - 60.7 dB
     - 59.4 dB
     - 59.5 dB

Source of every cell above: run M, model.

Before compensation the converter already lies at or above the floor at every corner, and loading
the fitted coefficients lowers SFDR by 1.5 to 14.5 dB over the corners and samples, though never
below 66 dBc at the test tone. The output has one bit less than the redundant sum D, so every odd D is an
exact half code, and a correction of a hundredth of an LSB decides which way a whole pattern
rounds. The coefficients are therefore worth loading only where the model of the corner of use
shows SFDR before compensation below the floor.

The same coefficients at levels that the fit never sees, after compensation and at the floor:

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Level
     - tt
     - ss_cold
     - ff_hot
     - 8 samples at tt, after
   * - -1 dBFS
     - 75.6, 73.0 dBc
     - 74.0, 70.6 dBc
     - 76.4, 69.5 dBc
     - 70.3 to 80.4 dBc
   * - -3 dBFS
     - 71.5, 72.0 dBc
     - 70.1, 83.4 dBc
     - 72.8, 68.9 dBc
     - 70.2 to 76.4 dBc
   * - -12 dBFS
     - 62.7, 70.5 dBc
     - 70.9, 70.3 dBc
     - 64.3, 60.9 dBc
     - 59.4 to 72.9 dBc

Source: run M, model. At -12 dBFS the compensated SFDR lies below 66 dBc at tt, at ff_hot and on
seven of the eight samples, and 7.8 dB under its floor at tt, so the fit's coefficients are not
those of a least-squares fit at low levels.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - First residue, model against transistors, referred to the input
     - 1 LSB
     - 0.25 LSB
     - 0.37 LSB
     - 0.13 LSB
   * - Input-referred noise, kT/C and OTA estimate from .noise
     - 250 uV rms (budget)
     - 246 uV
     - 201 uV
     - 305 uV
   * - Share of the previous residue carried into the next (cycle-to-cycle memory)
     - 
     - 1.40e-3
     - 1.36e-3
     - 1.02e-3

Source: run M. The agreement compares the model with a transistor run of the extracted MDAC core at
13 inputs and decisions, each first residue after the converter's own P10, P11 and P0; over the
mismatch samples it reads 0.06 to 0.27 LSB. The noise is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in transient, and it misses the plan's 250 uV
budget line at ff_hot. The memory comes from the OTA's first stage, which the idle-half reset does
not clear.

.. image:: laiqor_spectrum.png
   :alt: model output spectrum at tt before and after compensation

Input
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 27

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Average current into ``vinp``, staircase from -0.76 to +0.76 V
     - 0.015 uA
     - 0.014 uA
     - 0.016 uA
     - run B, extracted core and bias
   * - Average current into ``vinn``, same run
     - -0.009 uA
     - -0.010 uA
     - -0.006 uA
     - run B, extracted core and bias
   * - Largest source resistance a side for 0.5 LSB of tracking error
     - 22.45 kOhm
     - 19.57 kOhm
     - 25.75 kOhm
     - run M, model

The source resistance is the largest for which the held input's error, beyond a gain, a delay and
an offset, stays within half an LSB both for a full-scale step from the reset level and for a
full-scale 120 kHz sine. The source and the sampling switch charge 1 pF a side through the
switch's measured resistance over the input range.

Power and reference currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Currents are averages over 93 periods of the staircase (2 to 33 us), counted as drawn from the
source; a negative current is returned to it.

.. list-table::
   :header-rows: 1
   :widths: 34 10 14 14 14 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Analog part, ``avdd`` and ``dvdd`` power while converting
     - 2 mW (tt)
     - 0.50 mW
     - 0.29 mW
     - 0.97 mW
     - run B, extracted core and bias
   * - ``avdd`` current
     - 
     - 276.1 uA
     - 177.2 uA
     - 488.4 uA
     - run B
   * - ``dvdd`` current of the analog part
     - 
     - 0.18 uA
     - 0.16 uA
     - 0.28 uA
     - run B
   * - Sequencer power, flow's default switching activity
     - 
     - 
     - 0.287 mW (slow)
     - 0.527 mW (fast)
     - run B, routed
   * - Sequencer power while converting, coefficient pins still
     - 
     - 
     - 0.070 mW (slow)
     - 0.187 mW (fast)
     - run B, routed
   * - ``vrefp`` current
     - 
     - 10.7 uA
     - 9.8 uA
     - 11.7 uA
     - run B
   * - ``vrefn`` current
     - 
     - -10.7 uA
     - -9.8 uA
     - -11.7 uA
     - run B
   * - ``vcm`` current while converting
     - 
     - -0.09 uA
     - -0.07 uA
     - -0.12 uA
     - run B
   * - Current ``vcm`` must sink in reset
     - 
     - 154 uA
     - 88 uA
     - 281 uA
     - run B

The ``vrefp`` and ``vrefn`` currents are equal and opposite, as the sub-ADC's threshold ladder
between the two pins would draw them. The reset sink current is averaged over the last whole
period before ``rst_n`` rises, and flows from the OTA's held outputs into ``vcm``.

The sequencer is timed and its power reported at the kit's slow (ss, -40 C, 1.60 V) and fast (ff,
100 C, 1.95 V) Liberty corners, not at tt. The flow's default switching activity takes
``coef_shift`` to be high about half the time, so it clocks the coefficient banks almost as often as
the hold multiplexers did. While converting the coefficient pins are still and both banks' clocks
stop, which the second sequencer row gives. If the sequencer's power at tt lies between its two
corners, the macro takes 0.57 to 0.69 mW at tt while converting.

Area
~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Part
     - Area
     - Source
   * - MDAC core ``laiqor_mdac`` (OTA and array), 116.5 x 228.2 um
     - 26,579 um²
     - run B, drawn
   * - Bias ``laiqor_bias``, 104.4 x 63.4 um
     - 6,619 um²
     - run B, drawn
   * - Supply decoupling, MOS gate area (12,000 um² on ``avdd``, 2,400 um² on ``dvdd``)
     - 14,400 um²
     - run F, gate area from ``laiqor_analog``, not drawn
   * - Reference and ``vcm`` decoupling, MIM (three 7 pF capacitors)
     - 10,800 um²
     - run F, MIM area, not drawn; planned over the MOS decoupling
   * - Blocks not drawn: clock generator, two phase drivers, sub-ADC, decision buffers
     - about 6,600 um² (estimate)
     - run F, estimate: 1,660 um² of device area times 4.0
   * - Analog macro, MIM decoupling over the MOS decoupling
     - about 54,200 um² (estimate)
     - sum of the rows above but the MIM decoupling, against 0.05 mm² planned
   * - Sequencer, standard-cell area, two clock-gated coefficient banks
     - 59,855 um²
     - run B, routed, against 0.03 mm² planned (69,538 um² before the clock gating)

The blocks that are not drawn are estimated from their device areas (gate area, resistor bodies
and MIM plates), which are 306 um² for the clock generator (66 transistors), 71 um² for the two
phase drivers (328 transistors), 1,273 um² for the sub-ADC (100 transistors, its ladder and its
tap capacitors) and 10 um² of cell area for the two kit buffers. The drawn cells take 1.65 (bias), 4.0 (OTA)
and 6.4 (array) times their device area, and the OTA's ratio is used for the estimate. Blocks of
many small transistors, such as the phase drivers, are set by their contacts and wiring rather
than their gates, so their share may be larger. The supply decoupling is given as gate area; its
drawn area will be larger.

The layout pictures of the drawn cells are ``laiqor_ota_layout.png``, ``laiqor_mdac_array_layout.png``,
``laiqor_mdac_layout.png`` and ``laiqor_bias_layout.png`` in this folder.

Not verified
------------

- The clock generator, phase drivers, sub-ADC and decision buffers are not drawn. Their figures
  come from schematics with wire loads from a floorplan estimate, and their area is an estimate.
- The crossed corners were run before the sub-ADC and the core became the benches' loads and before
  psrr's start and tolerance were repaired, and were not run again since.
- At the crossed corners, run outside CI with ``make crossings``, the OTA's DC gain at ff_hot_low
  (ff, 1.62 V, 125 C) is 65.2 dB against the 66 dB budget line, and at ss_cold_rc_low (ss, low R
  and C, 1.62 V, -40 C) no DC operating point in the working state is found, so the OTA gain and
  both phase margins are not measured there. The transient benches at ss_cold_rc_low run and pass,
  and the staircase reads within 0.70 LSB there.
- Noise is an estimate from .noise (kT/C of the samples and the OTA's noise), because ngspice has
  no periodic noise analysis and its devices are silent in transient.
- SFDR, SNDR and the source impedance come from the error model, which is compared with
  transistors on the first residue only. No spectrum has been taken from a transistor run.
- The compensation has been fitted only on model records, and its scores at levels it was not
  trained on are judged against the floor of the basis and format.
- The converter has been run at 3 MHz only, and the sequencer's power at tt and with the switching
  of a conversion is not reported.
- The time from ``avdd`` reaching 90% to the first code has not been run as one simulation.
- The model does not carry the memory that survives from one conversion into the next first
  residue through P10 to P0 (about 0.15 mV at the OTA output at tt, inside the agreement figure).
  Its OTA gain comes from an OTA instance of its own, and its two trip points from two sub-ADC
  instances, each with its own mismatch draw.
- The OTA's first stage is not reset in the idle half, which leaves the memory above. It is
  modelled, not repaired.
