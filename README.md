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

Every figure below comes from a simulation of the schematics (no layout is drawn yet). Each row
names the run that produced it: `signoff sim signoff/laiqor.toml BENCH --corner C --samples 0` on
the netlists built from this tree.

{{RESULTS}}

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

{{CPU}}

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
