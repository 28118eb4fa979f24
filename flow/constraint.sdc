# rx_logic, 125 MHz word clock from the demultiplexer
source /opt/signoff/sdc.tcl

set clk_period 8.0
set io_budget 1.6
set async_bound 4.0

create_clock -name clk_word -period $clk_period [get_ports clk_word]
set_clock_uncertainty -setup 0.2 [get_clocks clk_word]
set_clock_uncertainty -hold 0.05 [get_clocks clk_word]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_word]
}

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports against the mean clock arrival at the registers once the tree is built
set outside [at_mean_arrival clk_word]
set registered [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay {*}$outside -max $io_budget $registered
set_input_delay {*}$outside -min 0.1 $registered
set_output_delay {*}$outside -max $io_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# the demultiplexer changes data on both edges of clk_word, and the gearbox takes one half on each
set lanes [get_ports {data[*]}]
set_input_delay {*}$outside -max $io_budget $lanes
set_input_delay {*}$outside -min 0.1 $lanes
set_input_delay {*}$outside -clock_fall -add_delay -max $io_budget $lanes
set_input_delay {*}$outside -clock_fall -add_delay -min 0.1 $lanes

# asynchronous inputs: the reset and the lp detector outputs enter through two-flop synchronisers.
# Each keeps a bound of half a period to its first stage and no hold check, so that no repair
# adds delay between the port and the synchroniser or between its two stages.
set asynchronous [get_ports {rst_n lp_dp lp_dn}]
set_input_delay {*}$outside 0.0 $asynchronous
set_max_delay $async_bound -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
