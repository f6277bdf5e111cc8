# Sequencer constraints, read by the flow and by the per-corner timing of seq_flow

set period 50.0

# Clock
# REF reaches the flops through the kit or2b gate, which holds the clock high while EN is low.
create_clock -name ref -period $period [get_ports REF]
set_clock_uncertainty -setup 0.2 [get_clocks ref]
set_clock_uncertainty -hold 0.05 [get_clocks ref]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Each output drives a kit buffer in okavi_analog, with an estimate of the wire to it.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {REF EN TAILS_ON}]
set_load 0.010 [all_outputs]

# Output budgets, from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# EN is asynchronous to REF and both resets every flop and gates the clock, so its reset pins get a bound and no REF budget.
# The bound stops at the reset pins, because EN also reaches the clock gate and the tree.
set_max_delay -ignore_clock_latency 2.0 -from [get_ports EN] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports EN] -to [all_registers -async_pins]

# TAILS_ON is asynchronous to REF and reaches only the D pin of its synchroniser's first flop,
# so that pin gets a bound and no REF budget. The port is launched by a virtual clock of the
# bias block's own, because this OpenSTA's check_setup counts a D pin that only an unclocked
# port reaches as unconstrained, bound or not. The bound replaces the check between the clocks.
create_clock -name tails -period $period
set_input_delay 0.0 -clock tails [get_ports TAILS_ON]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports TAILS_ON] -to [all_registers -data_pins]
set_false_path -hold -from [get_ports TAILS_ON] -to [all_registers -data_pins]
