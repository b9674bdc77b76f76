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

# at one clock a bit the preamplifier decides within 0.8 of a period after the edge that set the trial, and sign
# moves only after trim has moved
set_input_delay {*}$outside -max [expr {0.8 * $period}] [get_ports sign]
set_input_delay {*}$outside -min 0 [get_ports sign]

# the analog switches and buffers must see a new code within a tenth of a period
set registered [get_ports -filter {direction == output && name != eq} *]
set_output_delay {*}$outside -max [expr {0.9 * $period}] $registered
set_output_delay {*}$outside -min 0 $registered

# eq is clk through one gate and bypasses the register tree, so its rise is timed from the rising edge and its
# fall from the falling edge at the clock port, each within a tenth of a period
set_output_delay -clock clk -rise -max [expr {0.9 * $period}] [get_ports eq]
set_output_delay -clock clk -rise -min 0 [get_ports eq]
set_output_delay -clock clk -clock_fall -fall -max [expr {0.9 * $period}] -add_delay [get_ports eq]
set_output_delay -clock clk -clock_fall -fall -min 0 -add_delay [get_ports eq]

# eq gate, found from the arm latch through any buffers that the flow puts on its output
set latch [get_cells -hierarchical -filter {ref_name =~ sky130_fd_sc_hd__dlx*} *]
if {[llength $latch] != 1} {
  error "the design must hold one latch, the arm of eq"
}
set net [get_nets -of_objects [get_pins -of_objects $latch -filter {direction == output}]]
set arm_pin {}
while {$arm_pin eq {}} {
  set loads [get_pins -of_objects $net -filter {direction == input}]
  if {[llength $loads] != 1} {
    error "the arm of eq must enter one pin"
  }
  set cell [get_cells -of_objects $loads]
  if {[regexp {__(buf|clkbuf|dlygate|clkdlybuf)} [get_property $cell ref_name]]} {
    set net [get_nets -of_objects [get_pins -of_objects $cell -filter {direction == output}]]
  } else {
    set arm_pin $loads
  }
}
set gate [get_cells -of_objects $arm_pin]
set clock_pin {}
foreach pin [get_pins -of_objects $gate -filter {direction == input}] {
  if {[get_full_name $pin] ne [get_full_name $arm_pin]} { lappend clock_pin $pin }
}
if {[llength $clock_pin] != 1 || ![regexp {__n?and2_} [get_property $gate ref_name]]} {
  error "the arm of eq must enter one two-input and or nand gate"
}

# the arm latch changes only while the gate holds eq low, which makes every path through it into eq false
set_false_path -through $arm_pin -to [get_ports eq]

# OpenSTA infers no clock-gating check where the gated clock reaches no register, so data checks take its place,
# with margins of one period because a data check counts setup from the edge before the launch and hold from
# the launch a period later
set_data_check -rise_from $clock_pin -to $arm_pin -setup [expr {-$period}]
set_data_check -fall_from $clock_pin -to $arm_pin -hold $period

# en clears every flop at once and its release passes the two-flop synchroniser, which keeps the other
# flops in their cleared state for a further clock, so the release only has to reach every flop within one period
set_input_delay {*}$outside 0 [get_ports en]
set_max_delay $period -ignore_clock_latency -from [get_ports en]
# removal at the synchroniser is resolved by its second stage, and the other flops are still held by it
set_false_path -hold -from [get_ports en]
