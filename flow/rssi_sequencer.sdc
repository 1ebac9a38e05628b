# ----------------------------------------------------------------------------
# rssi_sequencer.sdc
# Constraints of the frame sequencer
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# 4 MHz, both edges used: phase registers change on rising and falling edges.
set clk_period 250.0
set half_period [expr {$clk_period / 2}]

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
# jitter and margin
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

set async_inputs [get_ports {rst_n pd over range[*] test_en}]
set phase_outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each phase drives an sg13g2_buf_1 ahead of its level shifter, about 3 fF,
# with up to 7 fF of wire to the analog channel.
set_load 0.010 $phase_outputs

set_max_fanout 8 [current_design]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# range, test_en, over, pd and rst_n have no relation to clk. Each enters a
# two-stage synchroniser (rst_n and pd at the clears and sets of the hold
# logic, pd also at the flop that turns the bias off), so hold is false and
# setup becomes a bound on the path to the first stage. 25 ns keeps
# the skew between the two range bits far below the one cycle that the
# agreement check of the last two synchronised samples tolerates.
set_input_delay {*}[at_mean_arrival clk] 0.0 $async_inputs
set_max_delay 25.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Phase outputs
# ----------------------------------------------------------------------------

# No register captures the phases, because each level shifter follows its
# input. Every output is held to 25 ns after the clock edge that launches it,
# so the 2 us window, opened by clamp_z and closed by sample, changes by at
# most 1.25 %. The delays against the falling edge give rise-launched phases
# the same half-cycle budget, and the minimum of 0 keeps each phase behind its
# own edge.
set output_budget 25.0
set output_max [expr {$half_period - $output_budget}]
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max $output_max $phase_outputs
set_output_delay {*}$outside -min 0.0 $phase_outputs
set_output_delay {*}$outside -clock_fall -max $output_max -add_delay $phase_outputs
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $phase_outputs
