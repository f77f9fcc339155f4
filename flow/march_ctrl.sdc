# ---------------------------------------------------------------------------
# march_ctrl.sdc    timing constraints of the March C- controller
# ---------------------------------------------------------------------------

# ------------------------------------------------------------ clock
create_clock -name clk -period 10.0 [get_ports clk]

# Source jitter of the system clock
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------ derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------ ports
set macro_inputs   [get_ports {re we ra[*] wa[*] d[*]}]
set macro_outputs  [get_ports {q[*]}]
set system_inputs  [get_ports {rst_n first_row[*] row_count[*]}]
set system_outputs [get_ports {done pass fail_addr[*] error_count[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------ macro side
# Q is valid within the specified read access of 5.0 ns after the rising
# edge that captured the read. It holds the last read until the next read
# decides, which is 1.83 ns after the edge at ff_hot, so 1.0 ns is taken.
set_input_delay  -clock clk -max  5.0 $macro_outputs
set_input_delay  -clock clk -min  1.0 $macro_outputs

# The macro latches its inputs at the rising edge. They must be set up
# 1.0 ns ahead of it and held 1.5 ns after it, as the read bench applies
# them.
set_output_delay -clock clk -max  1.0 $macro_inputs
set_output_delay -clock clk -min -1.5 $macro_inputs

# ------------------------------------------------------------ system side
# System registers on the rising edge of clk drive the inputs through at
# most 1.0 ns of clock to output and wire. The release of rst_n comes from
# the system's reset synchronizer, so recovery and removal are timed like
# the data.
set_input_delay  -clock clk -max  1.0 $system_inputs
set_input_delay  -clock clk -min  0.3 $system_inputs

# The sequencer samples start at the falling edge, and the path from start
# to the first write address takes more than half a period at the slow
# corner. The system must launch start on the falling edge, as the march
# bench does.
set_input_delay  -clock clk -clock_fall -max 1.0 [get_ports start]
set_input_delay  -clock clk -clock_fall -min 0.3 [get_ports start]

# The window of rows is read by the sequencer in every cycle of a test, so
# the system sets first_row and row_count before it releases rst_n and holds
# them until done. They are given a second cycle to the falling edge, with
# hold still checked at the first.
set window_inputs [get_ports {first_row[*] row_count[*]}]
set_multicycle_path -setup 2 -from $window_inputs
set_multicycle_path -hold  1 -from $window_inputs

# Results are taken by system registers at the rising edge.
set_output_delay -clock clk -max  2.0 $system_outputs
set_output_delay -clock clk -min  0.0 $system_outputs
