source /opt/signoff/sdc.tcl

set period 500
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports sign]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# the sign inverter settles within half a period after the edge before the one that samples it (two clocks a bit),
# and it moves only after trim has moved
set_input_delay {*}$outside -max [expr {0.5 * $period}] [get_ports sign]
set_input_delay {*}$outside -min 0 [get_ports sign]

# the analog switches and buffers must see a new code within a tenth of a period
set_output_delay {*}$outside -max [expr {0.9 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# en clears every flop at once and its release passes the two-flop synchroniser, which keeps the other
# flops in their cleared state for a further clock, so the release only has to reach every flop within one period
set_input_delay {*}$outside 0 [get_ports en]
set_max_delay $period -ignore_clock_latency -from [get_ports en]
# removal at the synchroniser is resolved by its second stage, and the other flops are still held by it
set_false_path -hold -from [get_ports en]
