# Clock logic constraints (ps, fF)

# Clocks
# ckr is a whole number of DCO periods, never shorter than 1.0 ns from a clean reference. The
# watchdog's div16 is sixteen DCO periods, timed at the DCO's highest frequency (9.79 GHz at ff and
# -40 C) with room.
if {![info exists ::env(HEIST_CKR_PS)]} { set ::env(HEIST_CKR_PS) 1000 }
set ckr_period $::env(HEIST_CKR_PS)
create_clock -name ckr -period $ckr_period [get_ports clk]
create_clock -name div16 -period 1600 [get_ports div16]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The dither moves each ckr edge by up to 15 ps from one cycle to the next
set_clock_uncertainty -setup 20 [get_clocks ckr]
set_clock_uncertainty -hold 10 [get_clocks ckr]
set_clock_uncertainty 10 [get_clocks div16]

# Derate cells and wires by 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the ports
set port_buffer [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $port_buffer [all_inputs -no_clocks]
set_load 2 [all_outputs]

# TDC and counter samples
# The TDC's flops settle at least 150 ps before the ckr edge that follows their fref_d edge, and
# the counter's bits are sampled on ckr itself.
set_input_delay -clock ckr -max [expr {$ckr_period - 150}] [get_ports {q[*] q_lsb q_lsb_fall}]
set_input_delay -clock ckr -min 30 [get_ports {q[*] q_lsb q_lsb_fall}]
set_input_delay -clock ckr -max 100 [get_ports {rv[*]}]
set_input_delay -clock ckr -min 20 [get_ports {rv[*]}]

# Register port, from and to the tile's flops on ckr
set_input_delay -clock ckr -max [expr {0.4 * $ckr_period}] [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_input_delay -clock ckr -min 50 [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_output_delay -clock ckr -max [expr {0.4 * $ckr_period}] [get_ports {reg_read_data[*]}]
set_output_delay -clock ckr -min 0 [get_ports {reg_read_data[*]}]

# Codes, select and status
# The DCO banks, the TDC's dither and the switch take these at any time; 30% of the cycle is left
# for wires and the bank drivers, so a code is in place well before the next reference edge.
set codes [get_ports {cb[*] fb[*] dither[*] sw_sel locked lock_lost holdover cal_fail word_refused}]
set_output_delay -clock ckr -max [expr {0.3 * $ckr_period}] $codes
set_output_delay -clock ckr -min 0 $codes
set_output_delay -clock div16 -max 300 [get_ports sw_force]
set_output_delay -clock div16 -min 0 [get_ports sw_force]

# Reset
# rst_n is released at any time against ckr. The state machines wait for its two-flop release
# (reset_sync) and restart the loop core, so only a write on the releasing edge is undefined.
set_max_delay -ignore_clock_latency 500 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Crossings between ckr and div16
# The stop enters ckr through hold_sync, two flops, and reaches the cb, fb and holdover ports
# through the code mux at any time, because ckr has stopped by then.
set_max_delay -ignore_clock_latency 800 -from [get_clocks div16] -to [get_clocks ckr]
set_false_path -hold -from [get_clocks div16] -to [get_clocks ckr]
# The activity count is Gray and the restore code is taken only when two div16 samples agree, so
# each bit needs only to arrive within a div16 period of the others.
set_max_delay -ignore_clock_latency 800 -from [get_clocks ckr] -to [get_clocks div16]
set_false_path -hold -from [get_clocks ckr] -to [get_clocks div16]
