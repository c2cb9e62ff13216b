export DESIGN_NAME = laiqor_sequencer
export DESIGN_NICKNAME = laiqor_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(LAIQOR_ROOT)/rtl/laiqor_sequencer.sv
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

# The die is fixed at 420 um square so that the analog floorplan keeps its place. With the
# coefficient sets (about 1300 more registers and a 12x12 multiplier) the sequencer synthesises
# to about 61,500 um^2 and grows to about 68,500 um^2 after repair, which is 43% of the 400 um
# core. Without them it uses under 5%.
export DIE_AREA = 0 0 420 420
export CORE_AREA = 10 10 410 410
export PLACE_DENSITY = 0.6

export TNS_END_PERCENT = 100
