set period 50.0
set io_delay [expr {$period * 0.2}]

create_clock -name clk -period $period [get_ports clk]

# The hit flag register is clocked by the comparator's output, so that a pulse shorter
# than a clock period is kept. hit is a clock of its own, with no data path inside it.
create_clock -name hit -period $period [get_ports hit]

# tester ports
set inputs [get_ports {rst_n start n_strobes[*] shift}]
set_input_delay -clock clk -max $io_delay $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The flag crosses into clk through two flip-flops, and the strobe and reset release its
# clear at any time against hit, so both crossings are asynchronous. Each keeps a bound of
# one clk period on its data path so that the synchroniser keeps its resolution time, and
# no hold or removal check.
set_max_delay -ignore_clock_latency -from [get_clocks hit] -to [get_clocks clk] $period
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks hit] $period
set_false_path -hold -from [get_clocks hit] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks hit]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
