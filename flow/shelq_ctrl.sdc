# clk is the reference /2 at the highest reference, 152.5 MHz
set clk_period 13.1

# cnt_clk is the ILFD /64 of the VCO. Its bound covers the fastest VCO band over 64
# (about 86 MHz at ff), above the 76.25 MHz that lock gives.
set cnt_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name cnt_clk -period $cnt_period [get_ports cnt_clk]
set_clock_uncertainty 0.1 [all_clocks]

# ports
set io_delay [expr {0.2 * $clk_period}]
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.02 [all_outputs]

# the 5 % derate of the specification
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Each crossing is synchronised in shelq_count: count_gate and the clear into cnt_clk, and the
# busy flag back to clk. The bound keeps every bit of a crossing within one period of the
# clock that samples it.
set_max_delay $cnt_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks cnt_clk]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks cnt_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cnt_clk]
set_false_path -hold -from [get_clocks cnt_clk] -to [get_clocks clk]

# The count bus is sampled once busy has fallen, which takes the two busy_sync stages after the
# count's last step, so it gets two clk periods. The busy flag keeps one.
set count_bus [get_cells counter.count*]
if {[llength $count_bus] != 13} {
    error "shelq_ctrl.sdc: [llength $count_bus] count registers, 13 expected"
}
set_max_delay [expr {2 * $clk_period}] -ignore_clock_latency -from $count_bus -to [get_clocks clk]
