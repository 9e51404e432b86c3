# mode_sequencer timing: 50 MHz clk, fin up to 100 MHz, asynchronous to each other
source /opt/signoff/sdc.tcl

# Clocks
create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name fin -period 10.0 [get_ports fin]
set_clock_uncertainty 0.1 [all_clocks]

# Port electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs and outputs
# blank_cycles and gate_cycles are static settings, but they are timed as ordinary inputs half a
# period late, which costs nothing at 50 MHz. Port delays count from the registers' mean clock
# arrival once the tree is built.
set outside [at_mean_arrival clk]
set static_inputs [get_ports {blank_cycles[*] gate_cycles[*]}]
set_input_delay {*}$outside -max 10.0 $static_inputs
set_input_delay {*}$outside -min 0.0 $static_inputs
set_input_delay {*}$outside -max 4.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Clock crossings
# fin and clk are unrelated, so each crossing is held to one fin period of delay and has no hold
# check. The Gray count then moves one bit within a sample of the synchroniser, and rst_n's
# release reaches the fin counter within one fin edge.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks fin] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fin] -to [get_clocks clk]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks fin]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks fin]
