source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name CLK -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# INPUTS
# The system moves START, EN and TM about 100 ns after a rising CLK edge. EN is also the
# registers' clear, so its recovery and removal are timed from the same delays.
set outside [at_mean_arrival CLK]
set system_inputs [get_ports {START EN TM[*]}]
set_input_delay {*}$outside -max 150 $system_inputs
set_input_delay {*}$outside -min 50 $system_inputs

# CMP changes only after a CLKC rise, which comes from a register on the same edge, and the
# comparator decides within a few ns of it. It is sampled a full period later.
set_input_delay {*}$outside -max 100 [get_ports CMP]
set_input_delay {*}$outside -min 1 [get_ports CMP]

# TRIM carries fuse values that settle at power-up. Timing them from the edge keeps the TSEL
# paths bounded for setup. They never change while CLK runs, so a hold race on the feedthrough
# to TSEL and TSELB cannot happen: without port buffers it read about -0.04 ns at fast, and the
# 0.2 ns hold margin would pad each of the eight paths with delay cells that only leak.
set_input_delay {*}$outside 0 [get_ports {TRIM[*]}]
set_false_path -hold -from [get_ports {TRIM[*]}] -to [get_ports {TSEL[*] TSELB[*]}]

# OUTPUTS
set_output_delay {*}$outside -max 200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
