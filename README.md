# Laiqor

Laiqor is a 10-bit, 250 kS/s cyclic ADC macro on SKY130 for the telemetry of a PMIC. It converts a
±0.8 V differential input around 0.9 V from a 1.62 to 1.98 V supply over -40 to 125 C. One fully
differential flip-around MDAC is reused for every cycle of a 1.5-bit-per-stage conversion, and two
ping-pong MIM capacitor sets let one set sample the residue while the other amplifies. A conversion
takes 12 periods of a 3 MHz clock: one sample, nine residue cycles and a final decision. A
SystemVerilog sequencer orders the cycles and adds the redundant decisions into a saturated 10-bit
code, and applies a constant and a slope term for each pattern of the first three decisions from
pin-loaded coefficients, which an error model of the converter fits. The MDAC core (OTA and
capacitor array) and the bias are drawn in Magic, and every row that the specification asks for
after extraction is judged on their extracted netlists. The datasheet is `doc/datasheet.rst`.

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

Unless a row says otherwise, the run is `.ci/run` in a clean clone of this tree on 2026-12-22
(commit 532f9fd), with a read-only copy of the shared folder beside it and an empty HOME, which ran
`signoff run` on each configuration: SIGNOFF PASS for `signoff/laiqor.toml` (33 of 33 rows, planted
faults 3 of 3), `signoff/laiqor_mdac.toml` and `signoff/laiqor_bias.toml`. Rows marked extracted
come from the drawn core (`laiqor_mdac`, flattened with its straps and extracted by
`make extracted`, which joins the fingers of each device), the drawn bias and the kit's gate-drive
buffers, all extracted with their capacitance. The conversion rows run the whole converter with the
core and the bias extracted and the clock generator, phase drivers and sub-ADC on their schematics.
The settle, psrr and loop benches load the core with the sub-ADC's schematic, and the clocks and
phase-driver benches drive the extracted core. The model rows come from the error model, whose
parameters the `model` bench takes from block runs of the extracted core, OTA and bias and the
sub-ADC's schematic at the same corner and sample.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Staircase code error after redundancy and endpoint fit | ±3 LSB | 0.47 LSB | 0.53 LSB | 0.47 LSB | transistors, core and bias extracted |
| Staircase code error, 8 mismatch samples at tt | ±3 LSB | 0.40 to 0.47 LSB | | | transistors, core and bias extracted |
| First conversion after reset, error at -0.5 V | | -0.43 LSB | -0.43 LSB | -0.43 LSB | transistors, core and bias extracted |
| Supply power while converting | 2 mW (tt) | 0.50 mW | 0.29 mW | 0.97 mW | transistors, core and bias extracted |
| Residue error 150 ns after a 0.8 V step, with the sub-ADC as load | 0.6 mV | below 0.0001 mV | 0.0026 mV | 0.0005 mV | extracted, sub-ADC schematic |
| Residue error, drawn core alone (`laiqor_mdac.toml`), 65 fF a side for the sub-ADC | 0.6 mV | below 0.0001 mV | 0.0062 mV | 0.0005 mV | extracted |
| Phase margin, gain-of-2 loop | 60 deg | 68.3 deg | 70.9 deg | 65.0 deg | extracted leaves with the straps from the extraction, sub-ADC schematic |
| Loop crossover |  | 22.5 MHz | 18.2 MHz | 27.6 MHz | extracted |
| Common-mode loop phase margin | 45 deg | 60.7 deg | 62.2 deg | 56.5 deg | extracted |
| Bias start-up to half current, worst of both ramps | 10 us | 0.068 us | 0.113 us | 0.045 us | extracted |
| Bias start-up, drawn bias alone (`laiqor_bias.toml`) | 10 us | 0.068 us | 0.113 us | 0.045 us | extracted |
| Supply rejection at 1 MHz, input-referred | 50 dB | 67.9 dB | 69.7 dB | 64.4 dB | extracted, sub-ADC schematic |
| Supply rejection, 8 mismatch samples at tt | 50 dB | 65.5 to 70.1 dB | | | extracted, sub-ADC schematic |
| OTA DC gain, lowest over ±0.4 V a side | 66 dB | 71.4 dB | 72.1 dB | 68.4 dB | extracted |
| OTA tail drain-source voltage |  | 0.72 V | 0.52 V | 0.84 V | extracted |
| OTA supply current |  | 235 uA | 148 uA | 399 uA | extracted |
| vcmi while converting |  | 0.463 to 0.480 V | 0.331 to 0.350 V | 0.694 to 0.718 V | transistors, core and bias extracted |
| Summing nodes' common mode at the end of each amplify half |  | 0.392 to 0.481 V | 0.270 to 0.350 V | 0.622 to 0.716 V | transistors, core and bias extracted |
| Least and largest clock non-overlap | 2 and 8 ns | 3.24, 3.34 ns | 4.92, 5.09 ns | 2.48, 2.57 ns | schematic, driving the extracted core |
| Latch close to ph1 rise | 0.5 ns | 3.23 ns | 4.94 ns | 2.54 ns | schematic, driving the extracted core |
| Amplify half | 150 ns | 163.4 ns | 161.7 ns | 164.1 ns | schematic, driving the extracted core |
| Comparator decision, 1 mV overdrive | 10 ns | 1.09 ns | 1.54 ns | 0.95 ns | schematic |
| Sub-ADC trip points | ±0.2 V within 50 mV | ±199.3 mV | ±199.5 mV | ±198.7 mV | schematic |
| Phase-driver gate errors (504 checks) | 0 | 0 | 0 | 0 | schematic, driving the extracted core |
| Slowest phase-driver gate edge, 10 to 90% |  | 0.224 ns | 0.307 ns | 0.210 ns | schematic, driving the extracted core |
| Sequencer bench: failures, conversions, unknown outputs after reset | 0, 1000, 0 | 0, 1627, 0 | | | RTL |
| SFDR after compensation, 119.98 kHz at -0.5 dBFS | 66 dBc (72 stretch) | 77.1 dBc | 75.2 dBc | 76.9 dBc | model |
| SFDR after compensation, 8 mismatch samples at tt | 66 dBc | 72.5 to 81.1 dBc | | | model |
| SNDR after compensation, 119.98 kHz at -0.5 dBFS | 56 dB | 59.9 dB | 60.2 dB | 59.4 dB | model |
| SNDR after compensation, 8 mismatch samples at tt | 56 dB | 58.7 to 60.1 dB | | | model |
| First residue, model against transistors, referred to the input | 1 LSB | 0.25 LSB | 0.37 LSB | 0.13 LSB | model and extracted core |
| Largest move of a training record's fundamental by the fit | 0.1 dB | 0.005 dB | 0.006 dB | 0.006 dB | model |
| The same, 8 mismatch samples at tt | 0.1 dB | 0.0004 to 0.012 dB | | | model |
| Routed sequencer: worst setup and hold slack, violations, clock gates | 0, 0, 0, 2 | 159.0 ns, 0.096 ns, 0, 2 | | | flow, slow and fast corners |

The residue error at tt reads 0 in the bench's seven digits: the residue 150 ns into the amplify
half equals its value at the end of it (0.8014106 V), while the run's saved points show it within
0.4 uV of that value from 150 ns on (`settle_residue.txt` of that run).

The staircase at tt reads:

| Level, in the order converted | Code | Error after endpoint fit |
|---|---|---|
| -0.500 V (the first conversion after reset) | 192 | -0.43 LSB |
| -0.760 V | 26 | 0.00 LSB |
| -0.200 V | 384 | -0.47 LSB |
| -0.030 V | 493 | -0.30 LSB |
| +0.030 V | 532 | +0.30 LSB |
| +0.200 V | 641 | +0.47 LSB |
| +0.500 V | 833 | +0.43 LSB |
| +0.760 V | 999 | 0.00 LSB |

ff_hot reads the same eight codes, and ss_cold reads 385 at -0.2 V. The staircase's plot over the
corners and samples is `doc/laiqor_staircase.png` (`make plots`). Every row of the specification is
met; the budgets and crossed-corner results that are not are listed in `signoff/pending`.

## Reset and start-up

The sequencer synchronises its reset input `rst_n` in two flip-flops and drives the analog macro's
`rst` from the second, so `rst` is asserted at once and released at the second rising clock edge
after `rst_n`. While `rst` is asserted the OTA holds outp and outn at vcm, turns its output devices
off and holds its common-mode control node at the bias voltage, and the sequencer's role word (that
of P10) resets both capacitor sets and the summing nodes in every idle half. The clock must run
during reset. The staircase, settle and psrr benches start from their operating point with reset
asserted and set no initial condition, settle and psrr with every gate already in its first idle
half (design notes, Supply rejection that followed the solver's path). The first conversion after
reset samples -0.5 V, inside the endpoint fit, so its own error shows. After power-up the summing
nodes pull vcmi down by charge sharing, and it needs about 2 us to recover, so `rst_n` must stay
low at least 2 us after the bias has started (design notes, vcmi after reset and while converting).

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Reset release (rst_n) to the first valid code | 4.90 us | 4.90 us | 4.90 us | transistors, core and bias extracted |
| Error of the first conversion after reset (-0.5 V) | -0.43 LSB | -0.43 LSB | -0.43 LSB | transistors, core and bias extracted |
| vcmi in reset (0.4 us) and while converting | 0.451; 0.463 to 0.480 V | 0.326; 0.331 to 0.350 V | 0.400; 0.694 to 0.718 V | transistors, core and bias extracted |
| avdd bounce after the first conversion, peak to peak | 9.9 mV | 8.1 mV | 12.3 mV | transistors, core and bias extracted |
| dvdd bounce after the first conversion, peak to peak | 1.8 mV | 1.3 mV | 2.6 mV | transistors, core and bias extracted |
| Staircase time points | 33474 | 33519 | 33620 | transistors, core and bias extracted |

The role and decision latches hold their state by charge for half a period. With the clock stopped,
a latch holding 0 at ff_hot has been seen to lose its state within half a period of a 1.77 MHz
clock, so the converter is clocked at 3 MHz only and needs a reset after a stopped clock
(schematic, design notes, Lowest clock read on a coarse time step).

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
the model's fixed point reads the same 16 codes (`tests/test_model_compensation.py`), and the
bench reads the model's own codes for 256 samples of a model record under the model's fitted
coefficients (`tests/test_model_logic.py`). The reset test
checks that no output is unknown after reset with the new registers.

## Error model

`model/` holds the converter as its equations (`converter.py`), the compensation fixed point
(`compensation.py`), the pseudo-inverse fit (`fit.py`, after Error Compensation in Pipeline A/D
Converters, sections 3.2 to 3.4), the spectral scoring (`spectrum.py`), the parameters taken from
the block runs (`blocks.py`, `parameters.py`), the agreement figure (`agreement.py`), the `model`
bench (`bench.py`, `evaluate.py`) and the fit command (`fit_command.py`).

Each residue cycle uses its set's and side's own Cs and Cf, the summing-node parasitic, the
injected charge, the DAC levels for d = -1, 0 and +1 as the switches deliver them and the settling
fraction at 150 ns, with the OTA's gain at its output level and its input offset through the
feedback factor. Settling leaves a fraction of each side's output step from the OTA's reset level,
so it acts as a gain error. Each residue from the second on also carries the share of the previous
residue that the OTA's first stage keeps through the idle half, because the OTA's reset shorts only
its outputs (design notes, Cycle-to-cycle memory). The sub-ADC decides with its measured trip
points, and d1 with those of its input path. The input tracks through the 1 kOhm source and the
sampling switch, whose resistance is taken over the input range, and noise is added as seeded
samples of an estimate from .noise.

The `model` bench runs once per corner and mismatch sample. It simulates the blocks through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, with the core, the OTA and the bias extracted and the
sub-ADC and clock generator on their schematics, and takes every parameter from these runs:

| Run | Deck | What the model takes from it |
|---|---|---|
| OTA | `benches/model_ota.sp` | gain at nine output levels over ±0.8 V, the input noise for the noise estimate |
| switch | `benches/model_switch.sp` | sampling path resistance a side at 0.5 to 1.3 V |
| sub-ADC | `benches/model_sub_adc.sp` | trip points of both comparators on the input and residue paths, bisected over 0 to ±0.6 V |
| core, parameter table | `benches/model_core.sp` | Cs, Cf and summing-node parasitic of each set and side (AC at 1 kHz), the core OTA's own offset (a DC loop), DAC levels, outputs after a zero input (the injected charge), reset level, settling fraction at 150 ns, memory |
| core, agreement table | `benches/model_core.sp` | first residues at 13 inputs and decisions, each after P10, P11 and P0 as in the converter, for the agreement figure only |

The two core runs are the same deck with the same devices and seed, so they draw the same mismatch;
the bench fails unless their capacitor and offset readings agree exactly. Nothing is typed in from
an earlier run and nothing is cached. The fit takes 20 records (ten frequencies, -0.5 and -6 dBFS,
16,384 samples each) and fits the 54 coefficients over harmonics 2 to 20 with the sample-weighted
means of c_p and s_p held at zero, only the reached patterns fitted, and the continuity of the
corrected transfer at every edge between two patterns added, at a cut-off of 3e-3 of the largest
singular value. The coefficients are quantized as the logic holds them, and the rounded, saturated
codes are scored at 119.98 kHz (bin 7863) on a record that the fit did not use, at -0.5 dBFS and
again at -1, -3 and -12 dBFS, with the largest spur of any order. Beside every score stands the
floor of the basis and format: the same record compensated with coefficients fitted by least
squares against its known input, quantized and rounded as the logic does. The bench writes
`model.log` (fit, scores, agreement table), `blocks.json` and the test tone's codes
(`spectrum.txt`) into its run folder.

The table gives the model's figures from `signoff sim signoff/laiqor.toml model` at each corner and
over the 8 samples (tree of commit 2fc6228, 2026-12-21), at -0.5 dBFS on the test tone unless a row
names another level. Before is without compensation, after
is with the quantized coefficients, and the floor is that of the basis and format.

| Figure | tt | ss_cold | ff_hot | 8 samples at tt |
|---|---|---|---|---|
| SFDR before, after, floor | 86.6, 77.1, 69.7 dBc | 79.0, 75.2, 79.0 dBc | 83.4, 76.9, 79.0 dBc | after 72.5 to 81.1 dBc |
| SNDR before, after, floor | 60.3, 59.9, 59.6 dB | 60.7, 60.2, 60.7 dB | 59.8, 59.4, 59.4 dB | after 58.7 to 60.1 dB |
| SFDR after and floor at -3 dBFS | 71.5, 72.0 dBc | 70.1, 83.4 dBc | 72.8, 68.9 dBc | after 70.2 to 76.4 dBc |
| SFDR after and floor at -12 dBFS | 62.7, 70.5 dBc | 70.9, 70.3 dBc | 64.3, 60.9 dBc | after 59.4 to 72.9 dBc |
| Fit rank | 44 of 44 | 44 of 44 | 44 of 44 | 44 of 44 |
| First residue against transistors | 0.25 LSB | 0.37 LSB | 0.13 LSB | 0.06 to 0.27 LSB |
| Noise estimate, input-referred (kT/C, OTA) | 246 uV (103, 224) | 201 uV (85, 182) | 305 uV (126, 277) | 241 to 250 uV |
| Memory, share of the previous residue | 1.40e-3 | 1.36e-3 | 1.02e-3 | 1.21e-3 to 1.39e-3 |
| Largest source resistance for 0.5 LSB | 22.45 kOhm | 19.57 kOhm | 25.75 kOhm | 22.44 to 22.45 kOhm |

Before compensation the converter already lies at or above the floor of the compensation's format
at every corner, so loading coefficients lowers SFDR at the test tone, by 1.5 to 14.5 dB over the
corners and samples, though never below the specification's 66 dBc. D has one bit more than the output code, every odd D is an exact half code,
and a correction of a hundredth of an LSB decides which way a whole pattern rounds (design notes,
Compensation below the uncompensated figure). At -12 dBFS, a level the fit never sees, the
compensated SFDR lies 7.8 dB under its floor at tt, so the fit's coefficients are not those of a
least-squares fit at low levels, and it reads below 66 dBc at tt, at ff_hot and on seven of the eight
samples. Every other level meets 66 dBc after compensation.

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient: the OTA's input noise from .noise through the gain-of-2 loop, sampled once a
cycle and referred back by 2^k, with kT/C of the input and residue samples. At ff_hot it is
305 uV against the plan's 250 uV budget line (listed in `signoff/pending`). The model does not
represent the memory that survives from the previous conversion into the first residue through
P10 to P0 (about 0.15 mV at the output, which the agreement figure includes), the OTA gain is
that of an OTA instance of its own, and the high and low trip points come from two sub-ADC
instances, each with its own mismatch draw.

`python3 -m model.fit_command RECORDS.txt OUT.txt` fits coefficients to records of decisions and
writes them in the port's load order; the record format is in the datasheet.

## Sequencer flow

`make flow` (and the `flow` bench, through `scripts/flow_bench.py`) places and routes the sequencer
with OpenROAD-flow-scripts on sky130_fd_sc_hd (`flow/config.mk`, `flow/constraint.sdc`) in a
380 um square die, then times the routed layout afresh at the slow (ss, -40 C, 1.60 V) and fast
(ff, 100 C, 1.95 V) Liberty corners with a 5% derate, with the flow's own extraction. Outputs
launched on the rising edge must settle within half a period (the ph1-transparent latches close
about 4 ns after the falling edge), and those launched on the falling edge by the next rising edge
(the ph2-transparent latches). The two coefficient banks are clocked through kit clock gates
(`sky130_fd_sc_hd__dlclkp_2`, wrapped in `rtl/laiqor_clock_gate.sv`), the shadow bank while
`coef_shift` is high and the working bank at the copy, in place of hold multiplexers. The bench
prints the worst setup and hold slack over both corners (the gates' enables included), the routed
violations (detailed-routing DRC markers and antenna nets), the area, the clock gates in the routed
netlist, the power that the flow's final report gives at each corner with the flow's default
switching activity, and the power while converting, with the coefficient pins still.

| Figure | Before clock gating | With clock gating | Source |
|---|---|---|---|
| Worst setup slack, slow and fast corners | 157.7 ns | 159.0 ns | routed sequencer |
| Worst hold slack, slow and fast corners | 0.117 ns | 0.096 ns (shadow shift chain) | routed sequencer |
| Routed violations (DRC markers and antenna nets) | 0 | 0 | routed sequencer |
| Standard-cell area | 69,538 um2 in a 420 um die | 59,855 um2 in a 380 um die | routed sequencer |
| Clock gates | 0 | 2 | routed netlist |
| Power, slow and fast corners, flow's default activity | 0.333 and 0.612 mW | 0.287 and 0.527 mW | routed sequencer |
| Power while converting, coefficient pins still, slow and fast | 0.301 and 0.563 mW | 0.070 and 0.187 mW | routed sequencer |

The figures before clock gating are from the flow bench in `.ci/run` on commit 94f843f (2026-12-21).
The power while converting before gating comes from a flow run on the ungated RTL (2026-12-22),
whose other figures equal those, with the new timing script rerun on its routed database, because
that bench did not print it. The figures with clock gating are from the flow bench in `.ci/run` on commit 532f9fd (2026-12-22).
The flow's default activity takes `coef_shift` to be high about half the time and works out a copy
enable of about half, so it clocks the banks almost as often as before; with the pins still, as in
conversion, both banks stop. The banks keep their asynchronous reset, so a load before a whole set
has been shifted in still copies known values. The die's place in the macro's floorplan is not yet
fixed with the analog layout.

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
pair. The OTA is 80 um wide under a 111 um array, so about 17% of the core's box is empty, and its
MIM capacitors sit beside its devices. Redrawing it at the array's width with its capacitors over
its devices is left to the work that draws the remaining blocks. DRC (the kit's KLayout deck and
Magic's full rules) and LVS pass for every drawn cell in both analog configurations.
`scripts/layout_matching.py` checks the drawn matching in `make test`, from the device records of the built GDS that `make extracted` writes: each set's
Cs and Cf centroids per side, the dummy ring on avss, set B as the mirror of set A and the input
pair's common centroid (design notes, Matching that nothing checked).

| Part | Area | Source |
|---|---|---|
| MDAC core, drawn | 26,579 um2 | drawn |
| Bias, drawn | 6,619 um2 | drawn |
| Supply decoupling of `laiqor_analog`, MOS gate area (120 units on avdd, 24 on dvdd, 20 x 5 um) | 14,400 um2 | gate area, not drawn |
| Reference and vcm decoupling, three 7 pF MIM capacitors | 10,800 um2 | MIM area, not drawn, planned over the MOS decoupling |
| Clock generator, phase drivers, sub-ADC and decision buffers | about 6,600 um2 | estimate, four times their device area |
| Analog macro, MIM over the MOS decoupling | about 54,200 um2 | sum, against 0.05 mm2 in the plan |

With the bias and the decoupling the macro passes the plan's 0.05 mm2 before the comparators,
clocks and phase drivers are drawn. The decoupling's drawn area will be larger than its gate area.

## Crossed corners

Each block's shortest bench was run once at the crossings that the specification's ranges allow
beside the locked corners, and the staircase at the two crossings of passives against transistors
(`make crossings`, 2026-12-21, outside CI, through `corners/crossings.toml`, which adds these corners
to `signoff/laiqor.toml`). The drawn cells are extracted, the others are schematics. These runs
came before the core's own extraction with its fingers joined and before the 20 ns staircase steps,
so settle, psrr and the staircase there used signoff's extraction with one transistor a finger.
They also came before the repairs of 2026-12-22 (the sub-ADC and the core as bench loads, the
clock wire loads, psrr's start and tolerance) and were not run again, except the clocks bench at
ff_cold, which now reads 2.20 and 2.28 ns with the core as its load (`signoff sim ... clocks
--corner ff_hot --at temp=-40`). The psrr figures below were read from an operating point that
left the summing nodes floating (design notes, Supply rejection that followed the solver's path),
so they are not comparable with the Results.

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
with pytest, NumPy and matplotlib (`requirements.txt`). The SKY130 PDK is found through `$PDK_ROOT`.

| Command | What it does | Time |
|---|---|---|
| `make` | netlists every xschem leaf into `build/xschem/`, builds the drawn cells' GDS into `build/layout/`, extracts the drawn core, its leaves and the straps between them into `build/extracted/` and compiles the sequencer for co-simulation | 20 s |
| `make test` | the above, then the project's own tests (pytest), the layout matching check on the built GDS among them | 1 min |
| `make run` | the staircase at tt: prints the eight codes, their errors and the power | about 8 min, silent while ngspice runs |
| `make layout-png` | the layout pictures in `doc/` | seconds |
| `make staircase-r1` | the staircase at ff_hot with 1 ps bridge delays (outside CI) | about 8 min |
| `make blocks` | the block benches at every corner, one after another (outside CI) | about 6 min |
| `make flow` | places and routes the sequencer in `build/flow/` and times it at the slow and fast corners | about 6 min |
| `make crossings` | each block's shortest bench at the crossed corners, and the staircase at the two passive crossings (outside CI) | not timed whole; its two staircases take about 8 to 10 min each |
| `make plots` | the layout pictures, then the datasheet's plots in `doc/` (staircase, settling, loop gain, spectrum) from the run folders that `signoff run` or `signoff sim` leave in `build/signoff/`; `python3 scripts/plots.py --build DIR` reads another build | seconds |
| `signoff sim signoff/laiqor.toml model --corner tt --samples 0` | the error model at one corner: block runs, fit, scores and agreement | about 2 min |
| `python3 scripts/layout_matching.py` | the matching of the built array and input pair from `make extracted`'s device records: centroids, dummy ring, mirrored sets | 1 s |
| `python3 scripts/device_area.py build/xschem/*.spice spice/*.spice --cells CELL...` | device area (gates, resistor bodies, MIM plates) through a cell's hierarchy | seconds |
| `.ci/run` | installs what it needs, runs `make test`, then `signoff run` on each configuration in `signoff/` and prints `signoff/pending` | about 32 min on 8 cores |

Times are wall-clock times on the 8-core machine of 2026-12-22: `make` and `make test` in a fresh
clone with a CI run beside them, the staircase, the model and the blocks from the CPU table below
(`make blocks` is the sum of its benches), `make flow` from the flow bench's runs, `.ci/run` from
the last CI run below.

## Sign-off

`signoff` is the project's sign-off tool and must be installed. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints. Three configurations are run, each including an unchanged copy
of its locked limits:

| Configuration | Kind | Contents |
|---|---|---|
| `signoff/laiqor.toml` | models | every row of the specification at tt, ss_cold and ff_hot and over 8 mismatch samples at tt, with the drawn cells extracted |
| `signoff/laiqor_mdac.toml` | analog | DRC, LVS and extraction of the drawn core, and `residue_settling` on it, with about 65 fF of MIM a side for the sub-ADC, which is not drawn yet (`benches/settle_core.sp`) |
| `signoff/laiqor_bias.toml` | analog | DRC, LVS and extraction of the drawn bias (with the drawn OTA as its load), and `bias_startup` on it |

`signoff/laiqor.toml` adds rows of the project's own for the budget lines that the design review tied
to a run (OTA gain, clock non-overlap and latch margin, comparator thresholds and decision time,
phase-driver logic, supply rejection under mismatch, the routed sequencer's two clock gates) and for the compensation fit's move of the
fundamental (at most 0.1 dB at every corner and sample). Four planted faults, patches in
`tests/faults/`, must each turn a passing item into a failing one: the bias start-up device wired to
the wrong net in schematic and layout alike (`bias_startup` row), one feedback unit of capacitor set
B on the sampling net in schematic and layout alike (`model_sfdr` row, which read 48.4 dBc with it
at tt on a patched copy of commit 2fc6228), the idle role bits launched on the wrong clock edge (logic bench), and the bias start-up
pull-up's gate drawn on the wrong rail (LVS of the drawn bias).

## Bench CPU time

User time of one run alone, one thread a run, through `signoff sim signoff/laiqor.toml BENCH
--corner C --samples 0` (with signoff's own start-up), on the 8-core machine that ran CI on
2026-12-22, tree of commit 532f9fd. The staircase and the model were timed at ss_cold, their slowest
corners, and the others at tt. Figures from different days or machines must not be compared: the
staircase of commit c763c4d took 448 CPU-seconds at ss_cold here on the same day, with one other run
beside it, where the README of that tree gave 310 s alone.

| Bench | CPU time alone | Runs in CI | Budget |
|---|---|---|---|
| staircase | 587 s (ss_cold), 451 s (tt) | 11 (3 corners, 8 samples) | 4 min, missed |
| model | 125 s (ss_cold) | 14 (3 corners, 8 samples, and the planted capacitor fault at 3 corners) | 3 min |
| psrr | 73 s (59 s at ss_cold) | 11 (3 corners, 8 samples) | 1 min, missed |
| settle | 69 s | 6 (3 corners in each of two configurations) | 1 min, missed |
| phase_driver | 50 s | 3 | 1 min |
| clocks | 29 s | 3 | 1 min |
| startup | 27 s | 9 (two configurations and the planted start-up fault) | 1 min |
| comparator | 24 s | 3 | 1 min |
| loop | 11 s | 3 | 1 min |
| ota_gain | 3.2 s | 3 | 1 min |
| logic | 2.8 s | 2 (with the planted logic fault) | 1 min |
| flow | about 10 CPU-minutes on two threads, 5 to 7 minutes on the clock | 1 | in the 120 CPU-minutes |

`.ci/run` in a clean clone of commit 532f9fd, with nothing else on the machine, took 1931 s
(32.2 minutes) after the installs and 12,493 CPU-seconds (208 CPU-minutes, user and system). That
is inside the 45 minutes that this tree allows on 8 cores but misses the plan's 30-minute aim and
its budget of 120 CPU-minutes for the whole of CI, and the staircase, psrr and settle miss their
lines, so all stay in `signoff/pending`. A 2-core machine would need up to about 105 minutes, inside CI's
limit of 120. On eight cores or more `.ci/run` gives each configuration five runs more than the
machine has cores, so that the eleven staircase runs start together; below eight it gives one run
a core.

The settle, psrr and clocks benches grew when the sub-ADC and the core became their loads, and
psrr again when its tolerance was tightened to reltol 1e-6. At a largest step of 0.2 ns settle took
36 s but its figure moved from below 0.0001 to 0.0039 mV at tt, and at reltol 1e-5 psrr took 52 s
but one sample moved by 0.085 dB, so neither was kept (design notes, Settle's step and Supply
rejection that followed the solver's path). The staircase took 545 s at ss_cold with the clock
generator's earlier wire loads (with a few short runs beside it for its first minutes), so about 40 s of its growth comes from them; the rest was not
traced.

The staircase's CPU time was cut by supply decoupling, a trtol of 3, leaner phase drivers, steps of
up to 20 ns between clock edges, the core's own extraction with its fingers joined and the KLU
solver in the core benches; a trtol of 5 moved codes by one and a clock source without breakpoints
read wrong codes, so neither was kept. Where its time goes was measured on the first 4 us at tt
(design notes, Where the time points go): about 170 time points at each clock edge, over a chain of
about twenty stages that switch in turn. Ideal clock pulses in place of the clock generator took
25% less CPU time and the package inductors at 1 fF 19% less. Neither may land, and both together
would leave the staircase at about 0.6 of its time, still over its budget, so the line stays in
`signoff/pending` with its best figure (design notes, Staircase CPU time).

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (xschem) |
| `spice/` | levels above the leaves (hand-written SPICE) |
| `rtl/`, `tb/` | sequencer, its clock-gate wrapper, co-simulation wrapper, self-checking and reset benches |
| `model/` | the error model, its parameters from the block runs, the compensation fixed point, the fit and the `model` bench (Python) |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and constraints |
| `benches/` | ngspice decks |
| `layout/` | Magic scripts of the drawn cells |
| `corners/` | the crossed-corner configuration, outside CI |
| `scripts/` | the staircase post script, the logic bench runner, the flow bench, the crossed-corner runner, the layout and datasheet plot scripts, the device-area count, the layout matching check, and the core's flat extraction with its finger-joining step and the straps between its leaves |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest tests, planted faults (`faults/`), project-written inputs (`cases/`) |
| `doc/` | datasheet, design review, design notes, layout pictures and the datasheet's plots |
