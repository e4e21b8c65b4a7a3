# Clock and the channel around rubato_ctrl. The period comes from flow/run.sh
# (5 ns for 25 MS/s, 2.5 ns for 50 MS/s).
current_design rubato_ctrl

set period $::env(RUBATO_CLOCK_PERIOD)
create_clock -name clk -period $period [get_ports clk]

# The latches strobe on ph_lat at the start of c7, and the decisions must be
# decoded by the edge that ends it. We give the latch 70% of c7 and the decoder
# the rest. A decision changes no sooner than ph_lat has left its flop and
# passed the drivers, taken here as 0.3 ns.
set decisions [get_ports {g3 g2 g1 ha hb}]
set_input_delay -max [expr {0.7 * $period}] -clock clk $decisions
set_input_delay -min 0.3 -clock clk $decisions
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $decisions

# reset released by a register on the same clock
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports rst_n]
set_input_delay -min 0.1 -clock clk [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]

# Code and valid go to the readout's registers, the phases to the drivers.
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
