current_design igura_logic

# CLOCKS
set clk_period 4.0
create_clock -name clk_word -period $clk_period [get_ports clk_word]
set_clock_uncertainty -setup 0.1 [get_clocks clk_word]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# LANE INPUTS
# word and err come from the 1:8s, which launch on the same word clock with 218 to 430 ps from the
# clock to their outputs (cmos_tb, fast to slow). 70 ps of wire is added to the late bound only.
set lane_data [get_ports {word[*] err[*]}]
set_input_delay -max 0.50 -clock clk_word $lane_data
set_input_delay -min 0.20 -clock clk_word $lane_data

# rc_cmp and idle_request are asynchronous and each enter a two-flop synchronizer. rst sets and
# clears asynchronously, and its release is synchronized in reset_sync.
set_false_path -from [get_ports {rc_cmp idle_request rst}]

# HOST PORT
# The host's flops sit on the word clock behind a tree like the logic's own, which the flow builds
# 0.5 ns deep at fast and 1.1 ns at slow, so its data leaves 0.6 to 1.5 ns after the edge at the
# port. An earliest change at the edge itself made the hold repair put a nanosecond of delay
# gates on every register write, and those then missed setup at slow.
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -max 1.5 -clock clk_word $host_inputs
set_input_delay -min 0.6 -clock clk_word $host_inputs
# reg_rdata is registered, and the host samples the outputs on the next edge.
# clk_half is a word-clock flop that only leaves the block, so it is timed as data beside word128.
# A generated clock on its port stopped timing-driven placement (RSZ-2006, then an assertion).
set host_outputs [get_ports {reg_rdata[*] status[*] word128[*] word128_valid clk_half}]
set_output_delay -max 1.0 -clock clk_word $host_outputs
set_output_delay -min 0.0 -clock clk_word $host_outputs

# CODE OUTPUTS
# Every code drives a static DAC or switch input, and the sequencer counts the analog settling in
# word clocks. A code must still be whole at the next edge, so 1 ns is kept for the wire across the lane.
set codes [get_ports {rc_code[*] rc_reset rc_integrate rc_tap[*] trim_ep[*] trim_em[*] trim_op[*] trim_om[*]
                      trim_er[*] h1[*] tail[*] dlev[*] sel_force[*] cal_zero bias_en}]
set_output_delay -max 1.0 -clock clk_word $codes
set_output_delay -min 0.0 -clock clk_word $codes

# LOADS
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
