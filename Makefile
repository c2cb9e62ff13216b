XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists rtl test run staircase-r1 blocks

all: netlists rtl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@

SEQUENCER_RTL := rtl/laiqor_sequencer.sv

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
