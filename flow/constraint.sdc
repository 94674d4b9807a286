# sar_ctrl: timing constraints of the controller (clock 14 MHz).
# Budgets (from the frame of the architecture, section "Frame: 14 clock cycles"):
#  - comp and rdy: the comparator is strobed on the falling clock edge and its decision is
#    registered on the next rising edge. The decision is taken as settled at most 25 ns
#    after the falling edge (late), and as changing no earlier than 0.2 ns after a rising
#    edge (early: the precharge that follows the rising edge through the phase generator).
#  - outputs drive the phase generator and the DAC's switches through sg13g2_buf_2 cells
#    and must settle within 5 ns of the clock edge that launches them; top_en is launched
#    on the falling edge.
#  - test and test_code are static in operation; they get 20 % of the period (test also passes
#    a two-flop synchroniser; test_code is read at the frame boundary's edge alone).
#  - rst_n is asynchronous and passes a two-flop synchroniser (and clears the test pin's): a
#    bound of 5 ns to those registers, and no hold check. It is given an input delay too, so that check_setup
#    finds every input constrained; the bound replaces the setup and recovery checks.
# In a flow, this file is read again once the tree is built (clock_tree_built = 1); port
# budgets then count from the registers' mean clock arrival at every corner.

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

set comparator [get_ports {comp rdy}]
set_input_delay {*}$outside -clock_fall -max 25.0 $comparator
set_input_delay {*}$outside -min 0.2 -add_delay $comparator

set static [get_ports {test test_code[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $static
set_input_delay {*}$outside -min 0.0 $static

set rising_out [get_ports {track settle hold comp_en init code_p[*] code_n[*] data[*] valid test_dout err}]
set_output_delay {*}$outside -max [expr {$period - 5.0}] $rising_out
set_output_delay {*}$outside -min 0.0 $rising_out
set_output_delay {*}$outside -clock_fall -max [expr {$period - 5.0}] [get_ports top_en]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports top_en]

# rst_n is asynchronous to clk: its bound to the synchroniser's clear pins, without clock
# latency, and no hold check (the synchroniser resolves its release).
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
