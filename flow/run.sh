#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
results="$work/results/sky130hd/laiqor_sequencer/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
mkdir -p "$work/sta"

# place and route
export LAIQOR_ROOT="$root"
export NUM_CORES=2
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish

# The routed layout is timed afresh against the committed SDC, with the flow's own extraction,
# one report for each corner and check. Area and antenna counts go to the log.
cat > "$work/sta/report.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_100C_1v95.lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# enables of the clock gates, timed against the clock pin of their own gate
set enables {}
foreach cell [get_cells *] {
    if {[string match sky130_fd_sc_hd__dlclkp_* [get_property \$cell ref_name]]} {
        lappend enables [get_pins [get_full_name \$cell]/GATE]
    }
}

foreach corner {slow fast} {
    report_checks -path_delay max -corner \$corner -digits 3 > $work/sta/setup_\$corner.rpt
    report_checks -path_delay min -corner \$corner -digits 3 > $work/sta/hold_\$corner.rpt
    if {[llength \$enables]} {
        report_checks -path_delay min_max -corner \$corner -digits 3 -group_path_count 10 \
            -to \$enables > $work/sta/clock_gates_\$corner.rpt
    }
}
report_design_area
check_antennas

# Power in conversion: the coefficient pins are still, so both gated clocks stop. The rest keeps
# the flow's default activity.
set_power_activity -input_ports {coef_data coef_shift coef_load} -activity 0 -duty 0
set channel [open $work/sta/power.rpt w]
puts \$channel "converting report_power\n[string repeat - 74]"
close \$channel
foreach corner {slow fast} {
    set channel [open $work/sta/power.rpt a]
    puts \$channel "Corner: \$corner"
    close \$channel
    report_power -corner \$corner >> $work/sta/power.rpt
}
TCL
rm -f "$work"/sta/*.rpt "$work/sta/report.log"
openroad -no_init -no_splash -threads 2 -exit "$work/sta/report.tcl" > "$work/sta/report.log"
