current_design laiqor_sequencer

# 3 MHz conversion clock
set period 333.333
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# boundary cells
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# The sub-ADC decisions are settled by half the period, when ph2 has strobed both comparators.
# Every other synchronous input is given the same budget.
set synchronous_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] ne "rst_n"} {
        lappend synchronous_inputs $port
    }
}
set_input_delay -clock clk -max [expr {0.5 * $period}] $synchronous_inputs
set_input_delay -clock clk -min 0 $synchronous_inputs

# Outputs launched on the rising edge: the idle role bits and ota_rst pass latches that are
# transparent in ph1, which falls about 4 ns after the clock's falling edge, so they must settle
# within half a period; rst, code and valid are given the same half period.
set rising_outputs [get_ports {role_a[0] role_a[1] role_b[0] role_b[1] ota_rst rst code[*] valid}]
set_output_delay -clock clk -max [expr {0.5 * $period}] $rising_outputs

# Outputs launched on the falling edge: the amplify role bits and cmp_sel pass latches that are
# transparent in ph2, which falls about 4 ns after the next rising edge, so they are timed to
# that rising edge, half a period after launch, with no further delay.
set falling_outputs [get_ports {role_a[2] role_a[3] role_a[4] role_b[2] role_b[3] role_b[4] cmp_sel}]
set_output_delay -clock clk -max 0 $falling_outputs

set_output_delay -clock clk -min 0 [all_outputs]

# The reset is asserted asynchronously and released through the two-stage synchroniser, so its
# path to the synchroniser keeps a bound of one period and no hold check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
