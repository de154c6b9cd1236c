# VIRTUAL CLOCK
# ctrl has no clock. PD and TM come from a register of the 1.2 V host logic, and EN and TM_ON go
# to the level shifters, so both ends are timed against a virtual 100 MHz clock.
current_design ctrl
set period 10.0
create_clock -name vclk -period $period

# PORTS
set_input_delay -max [expr {0.4 * $period}] -clock vclk [all_inputs]
set_input_delay -min 0 -clock vclk [all_inputs]
set_output_delay -max [expr {0.4 * $period}] -clock vclk [all_outputs]
set_output_delay -min 0 -clock vclk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
