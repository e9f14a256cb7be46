# CLOCK
# The falling-edge registers are timed from this clock's falling edge.
create_clock -name clk -period 5.0 [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# BOUNDARY
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# Each output drives one line buffer (sky130_fd_sc_hd__buf_2) and its wire.
set_load 0.010 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Port budgets count from the mean clock arrival at the registers once the tree is built,
# so its latency is not charged to them.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# start and rst_n are timed with an input delay rather than cut, so that the wire to the
# first register of each synchronizer keeps a bound. The second register absorbs the
# metastability of an arrival at any time.
set_input_delay {*}$outside 1.0 [get_ports {start rst_n}]

# Every output moves on either edge, so it is budgeted against both. An output must settle
# within 2.0 ns of the edge that moves it, which leaves 0.5 ns of each 2.5 ns step for the
# line buffer, so the levels of one step are all in place before the next edge.
set_output_delay {*}$outside 0.5 [all_outputs]
set_output_delay {*}$outside 0.5 -clock_fall -add_delay [all_outputs]
