XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists layout extracted layout-png rtl test run staircase-r1 blocks

all: netlists layout extracted rtl

netlists: $(NETLISTS)

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_PNGS := $(patsubst build/layout/%.gds,doc/%_layout.png,$(LAYOUTS))

layout: $(LAYOUTS)

# pictures for the README, from the built GDS
layout-png: $(LAYOUT_PNGS)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# the core reads both leaves' GDS
build/layout/laiqor_mdac.gds: build/layout/laiqor_ota.gds build/layout/laiqor_mdac_array.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# the drawn core, extracted flat with each device's fingers joined: signoff simulates this netlist
# (the cell's `extracted` key) after matching it against the schematic
EXTRACTED := build/extracted/laiqor_mdac.spice

extracted: $(EXTRACTED)

build/extracted/%.spice: build/layout/%.gds scripts/extract_flat.tcl scripts/fold_fingers.py
	@mkdir -p $(@D)
	@rm -f build/extracted/$*.fingers.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) scripts/extract_flat.tcl </dev/null > build/extracted/$*.log
	@test -s build/extracted/$*.fingers.spice
	python3 scripts/fold_fingers.py $* build/extracted/$*.fingers.spice $@

# the straps between the core's two leaves, for the loop bench, which joins the leaves itself:
# the core's flat extraction less those of its leaves, each made by the rule above
STRAPS := build/extracted/laiqor_mdac_straps.spice
STRAP_LEAVES := laiqor_ota laiqor_mdac_array

extracted: $(STRAPS)

$(STRAPS): scripts/strap_caps.py spice/laiqor_mdac.spice $(EXTRACTED) \
	    $(foreach leaf,$(STRAP_LEAVES),build/xschem/$(leaf).spice build/extracted/$(leaf).spice)
	python3 scripts/strap_caps.py spice/laiqor_mdac.spice $(EXTRACTED) $@ \
	    $(foreach leaf,$(STRAP_LEAVES),build/xschem/$(leaf).spice build/extracted/$(leaf).spice)
	@test -s $@

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@

SEQUENCER_RTL := rtl/laiqor_clock_gate.sv rtl/laiqor_sequencer.sv

rtl: build/rtl/laiqor_cosim.vvp build/rtl/laiqor_sequencer_tb.vvp build/rtl/laiqor_reset_tb.vvp

build/rtl/laiqor_cosim.vvp: $(SEQUENCER_RTL) rtl/laiqor_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s laiqor_cosim -o $@ $^

build/rtl/laiqor_sequencer_tb.vvp: $(SEQUENCER_RTL) tb/laiqor_sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s laiqor_sequencer_tb -o $@ $^

build/rtl/laiqor_reset_tb.vvp: $(SEQUENCER_RTL) tb/laiqor_reset_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s laiqor_reset_tb -o $@ $^

test: all
	python3 -m pytest -q tests

run: all
	signoff sim signoff/laiqor.toml staircase --corner tt --samples 0
	cat build/signoff/laiqor.sim.staircase/spec/staircase/tt/post.log

# outside CI: the ff_hot race check with the smallest bridge delays, and the block benches
staircase-r1: all
	signoff sim signoff/laiqor.toml staircase --corner ff_hot --samples 0 --at bridge_delay=1p

BLOCK_BENCHES := switch ota_gain comparator clocks phase_driver
CORNERS := tt ss_cold ff_hot

blocks: all
	for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	    signoff sim signoff/laiqor.toml $$bench --corner $$corner --samples 0 || exit 1; done; done

# outside CI: the crossed corners, each block's shortest bench once, and the staircase at the two
# crossings of passives against transistors. Benches run side by side, the corners of one bench in
# turn, because a bench's run folder is shared by its corners. The summary is
# build/crossings/summary.txt.
CROSS_JOBS ?= 4

.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	printf '%s\n' startup ota_gain loop settle psrr comparator clocks phase_driver switch staircase \
	    | xargs -P $(CROSS_JOBS) -n 1 sh scripts/crossings.sh
	cat build/crossings/*.summary > build/crossings/summary.txt
	cat build/crossings/summary.txt

# the sequencer placed and routed on sky130hd, in build/flow
.PHONY: flow
flow:
	sh flow/run.sh

# datasheet plots in doc/, from the run folders that signoff leaves in build/signoff
PLOTS ?= staircase settling loop spectrum

.PHONY: plots
plots: layout-png
	OPENBLAS_NUM_THREADS=1 python3 scripts/plots.py $(PLOTS)
