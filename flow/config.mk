export DESIGN_NAME = laiqor_sequencer
export DESIGN_NICKNAME = laiqor_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(LAIQOR_ROOT)/rtl/laiqor_clock_gate.sv $(LAIQOR_ROOT)/rtl/laiqor_sequencer.sv
export SDC_FILE = $(LAIQOR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# timing corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# The die is 380 um square. The sequencer routes to about 59,900 um^2 (two clock-gated banks of
# 648 registers and a 12x12 multiplier), 46% of the 360 um core, close to the 43% at which the
# ungated sequencer of about 69,500 um^2 routed without violations in a 420 um die.
export DIE_AREA = 0 0 380 380
export CORE_AREA = 10 10 370 370
export PLACE_DENSITY = 0.6

export TNS_END_PERCENT = 100
