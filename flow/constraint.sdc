current_design kd1s_logic

set clk_period 10.0
create_clock -name CK100 -period $clk_period [get_ports CK100]

# slice data window
# The convert bench at 0.30 V finds 2.31 ns of setup and 3.78 ns of hold at the capture edges. A
# comparator decision that resolves late at other inputs arrives later than these delays allow. Each
# group is launched by its own capture edge one frame earlier, so the latest arrival is the period
# less the setup margin and the earliest is the hold margin. D[7:4] count from the falling edge.
set slice_setup 2.31
set slice_hold 3.78
set early_bits [get_ports {D[0] D[1] D[2] D[3]}]
set late_bits [get_ports {D[4] D[5] D[6] D[7]}]
set_input_delay -clock CK100 -max [expr {$clk_period - $slice_setup}] $early_bits
set_input_delay -clock CK100 -min $slice_hold $early_bits
set_input_delay -clock CK100 -clock_fall -max [expr {$clk_period - $slice_setup}] $late_bits
set_input_delay -clock CK100 -clock_fall -min $slice_hold $late_bits

# control inputs and outputs
set control [get_ports {RST_N TEST}]
set_input_delay -clock CK100 -max [expr {0.2 * $clk_period}] $control
set_input_delay -clock CK100 -min 0 $control
set_output_delay -clock CK100 -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock CK100 -min 0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
