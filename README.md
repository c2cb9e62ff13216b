# Laiqor

Laiqor is a 10-bit, 250 kS/s cyclic ADC macro on SKY130 for the telemetry of a PMIC. It converts a
±0.8 V differential input around 0.9 V from a 1.62 to 1.98 V supply over -40 to 125 C. One fully
differential flip-around MDAC is reused for every cycle of a 1.5-bit-per-stage conversion, and two
ping-pong MIM capacitor sets let one set sample the residue while the other amplifies. A conversion
takes 12 periods of a 3 MHz clock: one sample, nine residue cycles and a final decision. A
SystemVerilog sequencer orders the cycles and adds the redundant decisions into a saturated 10-bit
code. The MDAC core (OTA and capacitor array) and the bias are drawn in Magic, and every row that
the specification asks for after extraction is judged on their extracted netlists.

```
             vrefp vrefn vcm (bench, through the package)
                  |
 vinp/vinn ---+---+----------------------------+
              |   |                            |
              | +-v-----------------------+    |   +----------------------+
              | | laiqor_mdac             |    +-->| laiqor_sub_adc       |
              | |  laiqor_mdac_array      |  out   |  ph2 latch and mux   |
              | |   set A  Cs=Cf=500 fF   +------->|  ladder at +/-0.2 V  |
              | |   set B  Cs=Cf=500 fF   |        |  2 x StrongARM       |
              | |  laiqor_ota (2-stage,   |        +----------+-----------+
              | |   SC CMFB)              |                   | dhi dlo
              | +-----^--------------^----+                   |
              |       | gates        | ibias, vcmi            |
              | +-----+-----------+  +-------------+          |
              | | 2 x laiqor_     |  | laiqor_bias |          |
              | | phase_driver    |<-+-------------+          |
              | | (ph1 and ph2    |<------ ph1 ph1e ph2 strobe |
              | |  latches)       |    laiqor_clock_generator <-- clk
              | +-----^-----------+                           |
              |       | role_a role_b ota_rst cmp_sel rst     v
              |   +---+-------------------------------------------+
              |   | laiqor_sequencer (SystemVerilog): 12-period    |--> code[9:0], valid
              |   | schedule, decision capture, redundancy sum     |
              |   +------------------------------------------------+
```

## Results

Unless a row says otherwise, the run is `.ci/run` in a clean clone of this tree on 2026-12-21
(commit 25288bf), which ran `signoff run` on each configuration: SIGNOFF OPEN for
`signoff/laiqor.toml` (25 of 30 rows passed, the five model rows failed and are listed in
`signoff/pending`, planted faults 2 of 2), and SIGNOFF PASS for `signoff/laiqor_mdac.toml` and
`signoff/laiqor_bias.toml`. That clone had no shared folder beside it, so its lock check was not
applicable; `signoff lock` passes in the work tree. Rows marked extracted come from the drawn core
(`laiqor_mdac`, flattened with its straps and extracted by `make extracted`, which joins the fingers
of each device), the drawn bias and the kit's gate-drive buffers, all extracted with their
capacitance. The conversion rows run the whole converter with the core and the
bias extracted and the clock generator, phase drivers and sub-ADC on their schematics.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Staircase code error after redundancy and endpoint fit | ±3 LSB | 0.47 LSB | 0.57 LSB | 0.47 LSB | transistors, core and bias extracted |
| Staircase code error, 8 mismatch samples at tt | ±3 LSB | 0.40 to 0.70 LSB | | | transistors, core and bias extracted |
| Supply power while converting | 2 mW (tt) | 0.50 mW | 0.29 mW | 0.97 mW | transistors, core and bias extracted |
| Residue error 150 ns after a 0.8 V step | 0.6 mV | 0.0137 mV | 0.0130 mV | 0.0010 mV | extracted |
| Residue error, drawn core alone (`laiqor_mdac.toml`) | 0.6 mV | 0.0137 mV | 0.0130 mV | 0.0010 mV | extracted |
| Phase margin, gain-of-2 loop | 60 deg | 68.9 deg | 71.4 deg | 65.6 deg | extracted leaves with the straps' capacitance |
| Loop crossover |  | 22.6 MHz | 18.3 MHz | 27.8 MHz | extracted |
| Common-mode loop phase margin | 45 deg | 61.1 deg | 62.7 deg | 57.0 deg | extracted |
| Bias start-up to half current, worst of both ramps | 10 us | 0.068 us | 0.113 us | 0.045 us | extracted |
| Bias start-up, drawn bias alone (`laiqor_bias.toml`) | 10 us | 0.068 us | 0.113 us | 0.045 us | extracted |
| Supply rejection at 1 MHz, input-referred | 50 dB | 66.5 dB | 76.8 dB | 66.1 dB | extracted |
| Supply rejection, 8 mismatch samples at tt | 50 dB | 57.4 to 71.0 dB | | | extracted |
| OTA DC gain, lowest over ±0.4 V a side | 66 dB | 71.4 dB | 72.1 dB | 68.4 dB | extracted |
| OTA tail drain-source voltage |  | 0.72 V | 0.52 V | 0.84 V | extracted |
| OTA supply current |  | 235 uA | 148 uA | 399 uA | extracted |
| Least and largest clock non-overlap | 2 and 8 ns | 3.21, 3.32 ns | 4.82, 4.99 ns | 2.46, 2.57 ns | schematic |
| Latch close to ph1 rise | 0.5 ns | 3.23 ns | 4.89 ns | 2.49 ns | schematic |
| Amplify half | 150 ns | 163.4 ns | 161.8 ns | 164.1 ns | schematic |
| Comparator decision, 1 mV overdrive | 10 ns | 1.09 ns | 1.53 ns | 0.94 ns | schematic |
| Sub-ADC trip points | ±0.2 V within 50 mV | ±199.3 mV | ±199.5 mV | ±198.7 mV | schematic |
| Phase-driver gate errors (504 checks) | 0 | 0 | 0 | 0 | schematic |
| Sequencer bench: failures, conversions, unknown outputs after reset | 0, 1000, 0 | 0, 1627, 0 | | | RTL |
| Model SFDR, SNDR, agreement | 66 dBc, 56 dB, 1 LSB | not built | | | model |
| Routed sequencer: worst setup and hold slack, violations | 0, 0, 0 | 157.7 ns, 0.117 ns, 0 | | | flow, slow and fast corners |

The staircase at tt reads:

| Level | Code | Error after endpoint fit |
|---|---|---|
| -0.760 V | 26 | 0.00 LSB |
| -0.500 V | 192 | -0.43 LSB |
| -0.200 V | 384 | -0.47 LSB |
| -0.030 V | 493 | -0.30 LSB |
| +0.030 V | 532 | +0.30 LSB |
| +0.200 V | 641 | +0.47 LSB |
| +0.500 V | 833 | +0.43 LSB |
| +0.760 V | 999 | 0.00 LSB |

ff_hot reads the same eight codes, and ss_cold reads 193 at -0.5 V. Against the previous CI run
(commit 223f0ac), every code whose redundant sum D is odd reads one higher, as the compensation
stage now rounds halves up (Compensation stage and coefficient port, below); the circuit is
unchanged. The rows of the specification that are not met or not
built yet, and the parts still to come, are listed in `signoff/pending`.

## Reset and start-up

The sequencer synchronises its reset input `rst_n` in two flip-flops and drives the analog macro's
`rst` from the second, so `rst` is asserted at once and released at the second rising clock edge
after `rst_n`. While `rst` is asserted the OTA holds outp and outn at vcm, turns its output devices
off and holds its common-mode control node at the bias voltage, and the sequencer's role word (that
of P10) resets both capacitor sets and the summing nodes in every idle half. The clock must run
during reset. The staircase, settle and psrr benches start from their operating point with reset
asserted and set no initial condition.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Reset release (rst_n) to the first valid code | 4.90 us | 4.90 us | 4.90 us | transistors, core and bias extracted |
| avdd bounce after the first conversion, peak to peak | 8.8 mV | 7.3 mV | 11.0 mV | transistors, core and bias extracted |
| dvdd bounce after the first conversion, peak to peak | 1.8 mV | 1.3 mV | 2.6 mV | transistors, core and bias extracted |
| Staircase time points | 32673 | 32662 | 33426 | transistors, core and bias extracted |

The role and decision latches hold their state by charge for half a period. With the clock stopped
and every latch input at the other level, the first latch is lost after 0.28 us at ff_hot
(0.25 ms or more at tt and ss_cold), so the converter needs a clock of at least 1.77 MHz, and
a reset after a stopped clock (`signoff sim signoff/laiqor.toml latch_hold --corner C` on
2026-12-21, schematic, outside CI).

## Compensation stage and coefficient port

The sequencer applies one constant and one slope term for each pattern p of the first three
decisions, p = 9 (d1 + 1) + 3 (d2 + 1) + (d3 + 1), to the redundant sum D:

    code = saturate(floor((D + 1024 + c_p + s_p D) / 2 + 1/2)), 0 to 1023

| Coefficient | Width | Fraction bits | Range |
|---|---|---|---|
| c_p | signed 12 bits | 4, in LSB of D | -128 to +127.9375 |
| s_p | signed 12 bits | 14 | -0.125 to +0.12494 |

The sum is formed in units of 2^-14 LSB of D, rounded half up and saturated after compensation, so
no code wraps. With every term at zero the code is (D + 1025) >> 1: halves round up, so an odd D
reads one code higher than the halving of the first converter did, and the staircase codes moved
with it.

The 54 coefficients (648 bits) are shifted in on `coef_data` while `coef_shift` is high, on the
rising clock edge, into a shadow set: pattern 0 first, c_p before s_p, most significant bit first.
`coef_load` is synchronised in two flip-flops; the working set takes the shadow set at the edge that
starts P0, the first at least three edges after `coef_load` rises, so no conversion uses a mix of
old and new terms. The shadow set must not shift from that rise until the copy, at most 15 periods
later. Reset clears both sets. In the co-simulated converter (staircase, cosim) the port is tied to
zero, so the conversion rows judge the converter before compensation.

The logic bench checks the stage against the bench's own reference with coefficient sets of both
signs and full scale, at inputs of +/-0.9 V, with new sets loaded during conversions, and then the
16 vectors of `tests/cases/compensation_vectors.txt`, whose codes follow from the equation above;
the model's fixed point reads the same 16 codes (`tests/test_model_compensation.py`). The reset test
checks that no output is unknown after reset with the new registers.

## Error model (first cut)

`model/` holds the converter as its equations (`converter.py`: each residue cycle with its set's
capacitors, parasitic, injected charge, settling error and the OTA gain over the output level, the
comparator offsets, and the sample-and-hold as an RC through the source and the switch), the
compensation fixed point (`compensation.py`), the pseudo-inverse fit (`fit.py`, after Error
Compensation in Pipeline A/D Converters, sections 3.2 to 3.4), the spectral figures (`spectrum.py`)
and a command that fits records of decisions and writes the 54 coefficients in the port's order
(`fit_command.py`). It is tested only on parameters planted in its tests: on a cubic OTA gain
planted in `tests/test_model_fit.py` the fit took the test tone's SFDR from 63.4 to 76.5 dBc, but
left it 3.6 and 2.9 dB worse at -3 and -12 dBFS, levels the fit never saw (run on 2026-12-21). Its
parameters from the block benches, its noise estimate, the bench that runs it at each corner and
sample, and the agreement sweep are not built, so the model rows stay in `signoff/pending`.

## Sequencer flow

`make flow` (and the `flow` bench, through `scripts/flow_bench.py`) places and routes the sequencer
with OpenROAD-flow-scripts on sky130_fd_sc_hd (`flow/config.mk`, `flow/constraint.sdc`) in a
420 um square die, then times the routed layout afresh at the slow (ss, -40 C, 1.60 V) and fast
(ff, 100 C, 1.95 V) Liberty corners with a 5% derate, with the flow's own extraction. Outputs
launched on the rising edge must settle within half a period (the ph1-transparent latches close
about 4 ns after the falling edge), and those launched on the falling edge by the next rising edge
(the ph2-transparent latches). The bench prints the worst setup and hold slack over both corners,
the routed violations (detailed-routing DRC markers and antenna nets) and the area.

| Figure | Value | Source |
|---|---|---|
| Worst setup slack, slow and fast corners | 157.7 ns (an input path, coef_shift to the shadow set) | routed sequencer |
| Worst hold slack, slow and fast corners | 0.117 ns | routed sequencer |
| Routed violations (DRC markers and antenna nets) | 0 | routed sequencer |
| Standard-cell area | 69,538 um2 in a 420 um square die | routed sequencer |

Figures from the flow bench in `.ci/run` (commit 25288bf, 2026-12-21); `make flow` on the same
tree just before read the same four figures and took 1035 CPU-seconds (user) and 592 s with two
threads, nearly alone on the machine. The die's size and place in the
macro's floorplan are not yet fixed with the analog layout.

## Layout

The drawn cells are Magic scripts under `layout/` that place the kit's device generators and draw
their wiring; `make layout` builds their GDS under `build/layout/`, and `make layout-png` draws the
pictures in `doc/`. Areas are from `signoff run signoff/laiqor_mdac.toml` and
`signoff run signoff/laiqor_bias.toml` (within `.ci/run` on 2026-12-21, both SIGNOFF PASS).

| Cell | Size | Area | Matching | Picture |
|---|---|---|---|---|
| laiqor_ota | 80.2 x 98.9 um | 7,932 um2 | input pair D A B B A D in its own well tied to the common source, with a guard ring; loads, output devices, Miller capacitors and zero resistors mirrored about the pair | [doc/laiqor_ota_layout.png](doc/laiqor_ota_layout.png) |
| laiqor_mdac_array | 111.0 x 126.7 um | 14,059 um2 | each set's 16 units common-centroid, with a ring of 28 dummies on avss; set B mirrors set A; top plates on metal4 and metal5, the p and n joins balanced; switches in a bank at the north edge | [doc/laiqor_mdac_array_layout.png](doc/laiqor_mdac_array_layout.png) |
| laiqor_mdac | 116.5 x 228.2 um | 26,579 um2 | the two leaves above, strapped | [doc/laiqor_mdac_layout.png](doc/laiqor_mdac_layout.png) |
| laiqor_bias | 104.4 x 63.4 um | 6,619 um2 | PMOS mirror units interdigitated with dummies at both ends, NMOS units likewise, degeneration resistor one body | [doc/laiqor_bias_layout.png](doc/laiqor_bias_layout.png) |

The drawn core takes 0.0266 mm2 against the plan's 0.02 mm2. It places the OTA under the array and
joins them by metal4 straps on the summing nodes and outputs and a metal3 bridge on the common-mode
pair. DRC (the kit's KLayout deck and Magic's full
rules) and LVS pass for every drawn cell in both analog configurations. The supply decoupling of
`laiqor_analog` (100 pF of MOS capacitance on avdd and 20 pF on dvdd, about 0.0125 mm2) and the
reference decoupling are not drawn yet.

## Crossed corners

Each block's shortest bench was run once at the crossings that the specification's ranges allow
beside the locked corners, and the staircase at the two crossings of passives against transistors
(`make crossings`, 2026-12-21, outside CI, through `corners/crossings.toml`, which adds these corners
to `signoff/laiqor.toml`). The drawn cells are extracted, the others are schematics. These runs
came before the core's own extraction with its fingers joined and before the 20 ns staircase steps,
so settle, psrr and the staircase there used signoff's extraction with one transistor a finger.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 125 C | high |
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 125 C | high |
| sf | sf | 1.62 V | 27 C | typical |
| fs | fs | 1.62 V | 27 C | typical |

| Bench | ss_hot | ss_cold_high | ff_hot_low | ff_cold | ss_cold_rc_low | ff_hot_rc_high | sf | fs |
|---|---|---|---|---|---|---|---|---|
| startup | 0.115 us | 0.052 us | 0.080 us | 0.039 us | 0.111 us | 0.046 us |  |  |
| ota_gain | 68.8 dB | 73.3 dB | 65.2 dB (missed) | 72.0 dB | not measured | 68.5 dB |  |  |
| loop | 70.8, 62.7 deg | 72.5, 65.3 deg | 65.5, 56.5 deg | 67.3, 58.7 deg | no figure (not measured) | 72.6, 65.0 deg |  |  |
| settle | 0.0042 mV | 0.0184 mV | 0.0409 mV | 0.0109 mV | 0.0088 mV | 0.0027 mV |  |  |
| psrr | 67.8 dB | 65.1 dB | 61.9 dB | 60.8 dB | 64.1 dB | 65.7 dB |  |  |
| comparator | 1.61 ns, ±199 mV | 1.11 ns, ±199 mV | 1.10 ns, ±199 mV | 0.75 ns, ±199 mV | 1.56 ns, ±199 mV | 0.93 ns, ±199 mV | 1.23 ns, ±200 mV | 1.38 ns, ±199 mV |
| clocks | 4.80, 4.96 ns | 3.66, 3.78 ns | 2.76, 2.89 ns | 2.07, 2.19 ns | 3.27, 3.44 ns | 3.91, 4.06 ns | 3.03, 3.22 ns | 4.02, 4.11 ns |
| phase_driver | 0 errors | 0 errors | 0 errors | 0 errors | 0 errors | 0 errors | 0 errors | 0 errors |
| switch | 739 Ohm | 341 Ohm | 451 Ohm | 193 Ohm | 1161 Ohm | 257 Ohm | 763 Ohm | 536 Ohm |
| staircase |  |  |  |  | 0.70 LSB | 0.40 LSB |  |  |

Loop figures are the differential and common-mode phase margins, clock figures the least and
largest non-overlap, and the comparator's the decision time for 1 mV and the trip points. Every
block works at every crossing. Two results miss, and each is listed in `signoff/pending`: the OTA
gain at ff_hot_low is 65.2 dB at the ends of the ±0.4 V swing a side against the 66 dB budget line,
and at ss_cold_rc_low the `ota_gain` bench finds no DC operating point and the `loop` bench's
operating point is not the working state, so neither the gain nor the phase margins are measured
there. The transient benches at ss_cold_rc_low work, and the staircase reads within 0.70 LSB there.
The OTA gain at ss_cold_high was first not measured either (no operating point); after the bench's
servo was clamped below the supply (design notes, False operating points) it reads 73.3 dB, from
`signoff sim corners/crossings.toml ota_gain --corner ss_cold_high` on 2026-12-21.

## Building and testing

The project needs these tools on the path: `signoff` (the sign-off command, see below), ngspice 45
with XSPICE and the Icarus co-simulation library, xschem, Magic, Netgen, KLayout, Icarus Verilog,
OpenROAD and Yosys with OpenROAD-flow-scripts (found through `$FLOW_HOME`), GNU make and Python 3
with pytest and NumPy (`requirements.txt`). The SKY130 PDK is found through `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf into `build/xschem/`, builds the drawn cells' GDS into `build/layout/`, extracts the drawn core into `build/extracted/` and compiles the sequencer for co-simulation |
| `make test` | the above, then the project's own tests (pytest) |
| `make run` | the staircase at tt: prints the eight codes, their errors and the power |
| `make layout-png` | the layout pictures in `doc/` |
| `make staircase-r1` | the staircase at ff_hot with 1 ps bridge delays (outside CI) |
| `make blocks` | the block benches at every corner (outside CI) |
| `make flow` | places and routes the sequencer in `build/flow/` and times it at the slow and fast corners |
| `make crossings` | each block's shortest bench at the crossed corners, and the staircase at the two passive crossings (outside CI) |
| `.ci/run` | installs what it needs, runs `make test`, then `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

## Sign-off

`signoff` is the project's sign-off tool and must be installed. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints. Three configurations are run, each including an unchanged copy
of its locked limits:

| Configuration | Kind | Contents |
|---|---|---|
| `signoff/laiqor.toml` | models | every row of the specification at tt, ss_cold and ff_hot and over 8 mismatch samples at tt, with the drawn cells extracted |
| `signoff/laiqor_mdac.toml` | analog | DRC, LVS and extraction of the drawn core, and `residue_settling` on it |
| `signoff/laiqor_bias.toml` | analog | DRC, LVS and extraction of the drawn bias (with the drawn OTA as its load), and `bias_startup` on it |

`signoff/laiqor.toml` adds rows of the project's own for the budget lines that the design review tied
to a run (OTA gain, clock non-overlap and latch margin, comparator thresholds and decision time,
phase-driver logic, supply rejection under mismatch). Three planted faults, patches in
`tests/faults/`, must each turn a passing item into a failing one: the bias start-up device wired to
the wrong net in schematic and layout alike (`bias_startup` row), the idle role bits launched on the
wrong clock edge (logic bench), and the bias start-up pull-up's gate drawn on the wrong rail (LVS of
the drawn bias).

## Bench CPU time

User time on the 8-core machine that runs CI, one thread a run, on 2026-12-21. The staircase was
timed through `signoff sim signoff/laiqor.toml staircase --corner C --samples 0` (with signoff's own
start-up and extraction). The latest staircase figure (994.8 s user and 4.8 s system, 16 min 39 s
on the clock) was taken at ss_cold with nothing else running. The earlier staircase figures, and
settle and psrr, were taken with the first form of the joined core netlist (total width with `nf`, design
notes, Fingers joined), whose runs took the same time as the final form's on a 4 us window (142 s
each). settle and psrr were timed by rerunning the run folder's deck in ngspice with the two
staircase runs beside them, and the rest through `signoff sim` alone, before this day's changes.

| Bench | CPU time | Runs in CI | Budget |
|---|---|---|---|
| staircase | 995 s at ss_cold alone (final netlist, 20 ns steps, tree of commit 4d1fd97); earlier, 1046 s at ss_cold alone, 1082 s at tt and 1062 s at ff_hot two at once (first form, 5 ns steps) | 11 (3 corners, 8 samples) | 4 min, missed |
| settle | 121 s at tt | 6 (3 corners in each of two configurations) | 1 min, missed |
| psrr | 94 s at tt | 11 (3 corners, 8 samples) | 1 min, missed |
| startup | 43 s | 9 (two configurations and the planted start-up fault) | 1 min |
| comparator | 34 s | 3 | 1 min |
| clocks | 28 s | 3 | 1 min |
| phase_driver | 25 s | 3 | 1 min |
| loop | 15 s | 3 | 1 min |
| ota_gain | 4.7 s | 3 | 1 min |
| logic | 2.2 s | 2 (with the planted logic fault) | 1 min |
| flow | 1035 s (two threads, 592 s on the clock; `make flow`, nearly alone) | 1 | in the 120 CPU-minutes |
| cosim | 28 s | none | 1 min |
| latch_hold | 8.3 s | none | 1 min |
| switch | 4.6 s | none | 1 min |

The core benches simulate the project's own flat extraction of the drawn core, with the fingers of
each device joined (`make extracted`), in place of signoff's extraction with one transistor a
finger. That took the staircase at ss_cold from 1125 to 1046 CPU-seconds (first form of the joined
netlist). The core benches now use ngspice's KLU solver, which took settle from 161 to 121
CPU-seconds and psrr from 135 to 94 with the same figures (first form); psrr took 103 CPU-seconds
with KLU on the final form. The staircase takes steps of up to 20 ns between clock edges instead of 5 ns,
which takes 5 to 6% fewer Newton iterations and read the same eight codes at the three corners.

The staircase runs with ngspice's trtol at 3 instead of the 1 that XSPICE devices impose. A trtol of
3 and of 1 read the same eight codes at tt, ss_cold and ff_hot (an earlier copy of the tree, before
the array's p and n parasitics were balanced). A trtol of 5 took about a fifth fewer Newton
iterations, but in a whole `.ci/run` (commit 571a56b) it read 998 for the top level at tt and
ss_cold and 494 for the fourth level of the first mismatch sample, one code from what a trtol of 3
reads, so 3 stays.

Eight copies of the first 3 us of the staircase run together took 111 to 113 CPU-seconds each
against 97 alone, and eleven together 116 to 121 each. With four runs a core (commit d94a54c) each
staircase run had used 20.8 CPU-minutes at 38.8 minutes and was still running, against 17.4 to 18.0
with one or two runs at once, and the whole `.ci/run` took 2529 s (42.2
minutes) after the installs and 311 CPU-minutes. On eight cores or more `.ci/run` now gives each
configuration five runs more than the machine has cores, so the eleven staircase runs start
together; below eight it gives one run a core, since the staircases then run end to end anyway. In a clean clone
on commit 223f0ac `.ci/run` took 3149 s (52.5 minutes) after the installs and 315 CPU-minutes, but
an OpenROAD trial outside CI used two of the eight cores for its first 35 minutes, so that time is
no guide. The same settings with a trtol of 5 (commit 571a56b, with nothing else on the machine)
took 2052 s (34.2 minutes) and 255 CPU-minutes, and a trtol of 3 adds about a quarter to each
staircase.
That is over the 30-minute aim and over the budget of 120 CPU-minutes, so a 2-core machine would
have needed about 150 minutes then, over CI's limit of 120. The staircase is three quarters of it, and
the attempts to shorten it are in the design notes (Staircase CPU time). The last commit of that
work, 0d44450, passed a whole `.ci/run` in 2452 s (40.9 minutes), by the CI record kept for
that commit. With the flow added (commit 25288bf, clean clone, nothing else on the machine) it took
2720 s (45.3 minutes) after the installs and 334 CPU-minutes (20,043 CPU-seconds, user and system),
so a 2-core machine would need about 170 minutes.

Where the staircase's time goes was measured on 2026-12-21 (design notes, Where the time points
go): about 170 time points at each clock edge, over a chain of about twenty stages that switch in
turn. On the first 4 us at tt, each against the unchanged deck run beside it, ideal clock pulses in
place of the clock generator took 25% less CPU time, and the package inductors at 1 fF in place of
2 nH 19% less. Neither may
land, and even both together would leave the staircase at about 600 CPU-seconds (0.6 of 995) against 240, so the
budget is out of reach on this design and stays in `signoff/pending` with its best figure.

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (xschem) |
| `spice/` | levels above the leaves (hand-written SPICE) |
| `rtl/`, `tb/` | sequencer, co-simulation wrapper, self-checking and reset benches |
| `model/` | the error model, the compensation fixed point and its fit (Python) |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `benches/` | ngspice decks |
| `layout/` | Magic scripts of the drawn cells |
| `corners/` | the crossed-corner configuration, outside CI |
| `scripts/` | the staircase post script, the logic bench runner, the flow bench, the crossed-corner runner, the layout picture script, and the core's flat extraction with its finger-joining step |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest tests, planted faults (`faults/`), project-written inputs (`cases/`) |
| `doc/` | design review, design notes, layout pictures |
