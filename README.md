# Laiqor

Laiqor is a 10-bit, 250 kS/s cyclic ADC macro on SKY130 for the telemetry of a PMIC. It converts a
±0.8 V differential input around 0.9 V from a 1.62 to 1.98 V supply over -40 to 125 C. One fully
differential flip-around MDAC is reused for every cycle of a 1.5-bit-per-stage conversion, and two
ping-pong MIM capacitor sets let one set sample the residue while the other amplifies. A conversion
takes 12 periods of a 3 MHz clock: one sample, nine residue cycles and a final decision. A
SystemVerilog sequencer orders the cycles and adds the redundant decisions into a saturated 10-bit
code.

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
              |       | role_a role_b ota_rst cmp_sel         v
              |   +---+-------------------------------------------+
              |   | laiqor_sequencer (SystemVerilog): 12-period    |--> code[9:0], valid
              |   | schedule, decision capture, redundancy sum     |
              |   +------------------------------------------------+
```

## Results

Unless a row says otherwise, the run is `.ci/run` in a clean clone of this tree on 2026-12-20
(`signoff run signoff/laiqor.toml`, verdict SIGNOFF OPEN with every miss listed in
`signoff/pending`). Every analog figure is from the schematics. No layout is drawn yet, so the rows
that the specification asks for after extraction are met on the schematic only.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Staircase code error after redundancy and endpoint fit | ±3 LSB | 0.70 LSB | 0.70 LSB | 0.26 LSB | schematic |
| Staircase code error, 8 mismatch samples at tt | ±3 LSB | 0.26 to 0.70 LSB | | | schematic |
| Supply power while converting | 2 mW | 0.51 mW | 0.30 mW | 1.00 mW | schematic |
| Residue error 150 ns after a 0.8 V step | 0.6 mV | 0.0003 mV | 0.026 mV | 0.0002 mV | schematic, not extracted |
| Phase margin, gain-of-2 loop | 60 deg | 71.6 deg | 74.8 deg | 68.1 deg | schematic, not extracted |
| Loop crossover | | 25.4 MHz | 20.6 MHz | 31.1 MHz | schematic |
| Common-mode loop phase margin | 45 deg | 65.9 deg | 67.7 deg | 61.6 deg | schematic, not extracted |
| Bias start-up to half current, worst of both ramps | 10 us | 0.037 us | 0.057 us | 0.025 us | schematic, not extracted |
| Supply rejection at 1 MHz, input-referred | 50 dB | 68.4 dB | 56.9 dB | 65.6 dB | schematic, not extracted |
| Supply rejection, 8 mismatch samples at tt | 50 dB | 62.7 to 68.7 dB | | | schematic |
| OTA DC gain, lowest over ±0.4 V a side | 66 dB | 70.9 dB | 71.9 dB | 67.6 dB | schematic |
| OTA tail drain-source voltage | | 0.74 V | 0.53 V | 0.86 V | schematic |
| OTA supply current | | 244 uA | 156 uA | 411 uA | schematic |
| Least and largest clock non-overlap | 2 and 8 ns | 3.13, 3.32 ns | 4.83, 4.99 ns | 2.46, 2.57 ns | schematic |
| Latch close to ph1 rise | 0.5 ns | 3.24 ns | 4.86 ns | 2.49 ns | schematic |
| Amplify half | 150 ns | 163.4 ns | 161.8 ns | 164.1 ns | schematic |
| Comparator decision, 1 mV overdrive | 10 ns | 1.09 ns | 1.53 ns | 0.94 ns | schematic |
| Sub-ADC trip points | ±0.2 V within 50 mV | ±199.3 mV | ±199.5 mV | ±198.7 mV | schematic |
| Phase-driver gate errors (504 checks) | 0 | 0 | 0 | 0 | schematic |
| Sequencer bench: failures, conversions, unknown outputs after reset | 0, 1000, 0 | 0, 1226, 0 | | | RTL |
| Model SFDR, SNDR, agreement | 66 dBc, 56 dB, 1 LSB | not built | | | model |
| Routed sequencer slack and violations | 0 | not built | | | flow |

Two runs outside CI complete the picture. The staircase at ff_hot with 1 ps bridge delays
(`make staircase-r1`, 2026-12-20) reads every level within 0.26 LSB, so the sequencer's output delay
does not race ph1. The `switch` bench (`signoff sim signoff/laiqor.toml switch --corner C`,
2026-12-20) gives a bottom-plate transmission gate of 398, 1138 and 268 Ohm at 0.9 V (tt, ss_cold,
ff_hot), the mid-scale DAC gate 360, 963 and 247 Ohm, and the top-plate switch 332, 458 and 309 Ohm.

The staircase at tt reads:

| Level | Code | Error after endpoint fit |
|---|---|---|
| -0.760 V | 25 | 0.00 LSB |
| -0.500 V | 192 | +0.57 LSB |
| -0.200 V | 384 | +0.53 LSB |
| -0.030 V | 493 | +0.70 LSB |
| +0.030 V | 531 | +0.30 LSB |
| +0.200 V | 640 | +0.47 LSB |
| +0.500 V | 832 | +0.43 LSB |
| +0.760 V | 998 | 0.00 LSB |

The rows of the specification that are not met or not built yet, and the parts still to come, are
listed in `signoff/pending`, which CI prints.

## Building and testing

The project needs these tools on the path: `signoff` (the sign-off command, see below), ngspice 45
with XSPICE and the Icarus co-simulation library, xschem, Icarus Verilog, GNU make and Python 3 with
pytest (`requirements.txt`). The SKY130 PDK is found through `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | netlists every xschem leaf into `build/xschem/` and compiles the sequencer for co-simulation |
| `make test` | the above, then the project's own tests (pytest) |
| `make run` | the staircase at tt: prints the eight codes, their errors and the power |
| `make generated` | rewrites the generated schematics and decks from their scripts in `scripts/` |
| `make staircase-r1` | the staircase at ff_hot with 1 ps bridge delays (outside CI) |
| `make blocks` | the block benches at every corner (outside CI) |
| `.ci/run` | installs what it needs, runs `make test`, then `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

The leaf schematics of regular structure and the longer benches are written by the scripts in
`scripts/`, and each generated file says so. Edit the script and run `make generated`. A test fails
when a generated file differs from its script's output.

## Sign-off

`signoff` is the project's sign-off tool and must be installed. `signoff run signoff/laiqor.toml`
runs every bench at the corners and mismatch samples of the locked limits
(`signoff/laiqor.limits.toml`, a copy that is never edited here) and judges each row. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`.

The configuration adds rows of the project's own for the budget lines that the design review tied
to a run (OTA gain, clock non-overlap and latch margin, comparator thresholds and decision time,
phase-driver logic, supply rejection under mismatch). Two planted faults, patches in `tests/faults/`,
must each turn a passing row into a failing one.

## Bench CPU time

One thread a run, on this machine, schematic netlists.

Measured with `/usr/bin/time` around `signoff sim signoff/laiqor.toml BENCH --corner tt --samples 0`
(user time, including signoff's own start-up of about one second), one thread a run, schematic
netlists, on the 8-core machine that runs CI.

| Bench | CPU time | Budget |
|---|---|---|
| staircase | about 24 min (ss_cold, 24.3 min) | 4 min, missed (Design notes, Staircase CPU time) |
| settle | 52 s | 1 min |
| psrr | 36 s | 1 min |
| clocks | 32 s | 1 min |
| comparator | 29 s | 1 min |
| phase_driver | 23 s | 1 min |
| cosim (not in CI) | 22 s | 1 min |
| startup | 14 s | 1 min |
| loop | 1.9 s | 1 min |
| logic | 1.7 s | 1 min |
| ota_gain | 1.4 s | 1 min |
| switch (not in CI) | 1.3 s | 1 min |

A whole `signoff run` simulates the staircase eleven times (three corners and eight mismatch
samples), so it needs about 300 CPU-minutes. In the CI run above its specification check took
56 minutes on 8 cores, which is over the 30-minute aim, and on a 2-core machine it would exceed
CI's 120 minutes.

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (xschem) |
| `spice/` | levels above the leaves (hand-written SPICE) |
| `rtl/`, `tb/` | sequencer, co-simulation wrapper, self-checking and reset benches |
| `benches/` | ngspice decks |
| `scripts/` | post scripts, the logic bench runner and the schematic and deck generators |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | pytest tests, planted faults (`faults/`), project-written inputs (`cases/`) |
| `doc/` | design review, design notes |
