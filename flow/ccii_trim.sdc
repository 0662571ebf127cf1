current_design ccii_trim

# 10 MHz trim clock
# the 50 ohm source adds under 1 ps on the pin load, so only the 200 ps edge is modelled
create_clock -name clk -period 100 [get_ports clk]
set_input_transition 0.2 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# comparator decision
# the comparator is strobed in the low phase and decides well inside 40 ns at ss (design failures,
# comparator hysteresis and kickback), so DECISION is budgeted 40 ns after the falling edge and
# cannot move before it
set_input_delay -clock clk -clock_fall -max 40 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 1 [get_ports decision]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports decision]

# power-good
# PGOOD is asynchronous and its release reaches the search only through the synchronizer, so
# removal is not checked and the release is bounded to half a period
set_input_delay -clock clk 0 [get_ports pgood]
set_input_transition 1 [get_ports pgood]
set_max_delay 50 -ignore_clock_latency -from [get_ports pgood]
set_false_path -hold -from [get_ports pgood]

# outputs to the level shifters
# they settle 40 ns ahead of the falling edge, so the DAC and Z follow the code before the strobe,
# and strobe_enable is still while the clock is low
set outputs [get_ports {code[*] strobe_enable done}]
set_output_delay -clock clk -clock_fall -max 40 $outputs
set_output_delay -clock clk -min 0 $outputs
set_load 0.01 [all_outputs]

# comparator strobe
# its edges come from the clock pin through the gate, so the output delay is zero and the bound
# from the pin is the whole budget
set_output_delay -clock clk 0 [get_ports strobe]
set_max_delay 5 -from [get_ports clk] -to [get_ports strobe]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
