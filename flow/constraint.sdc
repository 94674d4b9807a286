# ----------------------------------------------------------------------------
# constraint.sdc: timing constraints of sar_ctrl, clock 14 MHz
# ----------------------------------------------------------------------------
# read again in a flow once the tree is built (clock_tree_built = 1): port budgets from the
# registers' mean clock arrival at every corner

set period 71.4
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Sign-off derates: 5 % early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# comp, rdy: strobed on the falling edge, registered on the next rising one; settled 25 ns after
# the falling edge, changing no earlier than 0.2 ns after a rising edge (the precharge)
set comparator [get_ports {comp rdy}]
set_input_delay {*}$outside -clock_fall -max 25.0 $comparator
set_input_delay {*}$outside -min 0.2 -add_delay $comparator

# test, test_code: static in operation, 20 % of the period (test synchronised, test_code read at the boundary)
set static [get_ports {test test_code[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $static
set_input_delay {*}$outside -min 0.0 $static

# outputs through sg13g2_buf_2 to the phase generator and the DAC: settled 5 ns after their edge
set rising_out [get_ports {track settle hold comp_en init code_p[*] code_n[*] data[*] valid test_dout err}]
set_output_delay {*}$outside -max [expr {$period - 5.0}] $rising_out
set_output_delay {*}$outside -min 0.0 $rising_out
set_output_delay {*}$outside -clock_fall -max [expr {$period - 5.0}] [get_ports top_en]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports top_en]

# rst_n: asynchronous, 5 ns to the synchronisers' clear pins, no hold check; its input delay
# keeps check_setup's every input constrained
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
