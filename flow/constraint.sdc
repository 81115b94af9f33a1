# dobrix_ctrl constraints

source /opt/signoff/sdc.tcl

# Clocks
set ref_period 20.0
set count_period 2.99

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name cnt_clk -period $count_period [get_ports cnt_clk]

# fb_clk reaches no register. It is declared as the clock it carries so that the port is not
# left without a constraint.
create_clock -name fb_clk -period $ref_period [get_ports fb_clk]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Register port
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set bus_outputs [get_ports {reg_rdata[*]}]
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 10.0 $bus_inputs
set_input_delay {*}$outside -min 0.0 $bus_inputs
set_output_delay {*}$outside -max 10.0 $bus_outputs
set_output_delay {*}$outside -min 0.0 $bus_outputs

# The Gray count and the watchdog's flag are the paths from CNT_CLK into REF_CLK. Bound them to
# one CNT_CLK period so that the count's bits reach the synchronizer less than one count apart.
# Hold does not apply.
set_max_delay $count_period -ignore_clock_latency -from [get_clocks cnt_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks cnt_clk] -to [get_clocks ref_clk]

# The reference's toggle is a single bit into the watchdog's two-flop synchronizer on CNT_CLK
set_max_delay $count_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks cnt_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks cnt_clk]

# The comparator outputs and the slip detector's samples are asynchronous and enter through
# two-flop synchronizers. Each asynchronous port gets a zero input delay on REF_CLK only so
# that no port is left unconstrained, and the maximum delay replaces its setup check.
set asynchronous_inputs [get_ports {mon_lo mon_hi slip_up slip_dn}]
set_input_delay 0.0 -clock ref_clk $asynchronous_inputs
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# rst_n asserts asynchronously. It is released through reset_pipe in REF_CLK, and the
# counter in CNT_CLK only uses differences of its count.
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The analog controls and the flags are levels that the analog blocks and the chip take
# many reference cycles to act on, so only their delay is bounded.
set level_outputs [get_ports {band[*] nsel[*] icp[*] preset en lock lol duty_pass search_fail freq_count[*]}]
set_output_delay 0.0 -clock ref_clk $level_outputs
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to $level_outputs
set_false_path -hold -to $level_outputs

# lock and lol also follow the watchdog's flag on CNT_CLK, because REF_CLK may have stopped
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks cnt_clk] -to [get_ports {lock lol}]
