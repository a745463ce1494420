# noofuse_seq on sky130_fd_sc_hd

source /opt/signoff/sdc.tcl

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# We take pd, rst_n, margin and trim to come from the chip's registers on clk, 30 ns into the
# 100 ns cycle at most. The release of pd and rst_n is then timed as recovery and removal at the
# set and reset pins they reach. A release without the clock is safe too, because every register
# loads its reset value on the first edge except the synchronisers' first stages.
set outside [at_mean_arrival clk]
set chip_inputs [get_ports {rst_n pd margin[*] trim[*]}]
set_input_delay {*}$outside -max 30 $chip_inputs
set_input_delay {*}$outside -min 1 $chip_inputs

# cmp moves only after strobe rises at a clock edge, and the comparator gets half of the strobe
# cycle to decide.
set_input_delay {*}$outside -max 50 [get_ports cmp]
set_input_delay {*}$outside -min 1 [get_ports cmp]

# Outputs leave 30 ns of the cycle to the chip's registers and the core's switches. word and done
# must then be held for the hold time of the registers that catch them, which run.tcl reads from
# the fast Liberty (the largest of sky130_fd_sc_hd__dfxtp_1 on D, 0.0136 ns). The core's switches
# need no hold time.
set_output_delay {*}$outside -max 30 [all_outputs]
set_output_delay {*}$outside -min 0 [get_ports {apd strobe sel[*] trim_sel[*] margin_sel[*]}]
set_output_delay {*}$outside -min [expr {-$::env(NOOFUSE_OUTPUT_HOLD_NS)}] [get_ports {word[*] done}]
