XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists rtl test run

all: netlists rtl

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) $<
	@test -s $@

.PHONY: array
array:
	python3 scripts/gen_mdac_array.py xschem/laiqor_mdac_array.sch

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
	signoff sim signoff/laiqor.toml staircase --corner tt
