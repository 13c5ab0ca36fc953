# therm_ctrl constraints for the OpenROAD flow

# Clock
# The benches drive CLK at 1 MHz with a 50 % duty cycle.
create_clock -name clk -period 1000 -waveform {0 500} [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Derate, both corners
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Port budgets
# The delays count from the mean clock arrival at the registers once the tree is built,
# so the flow must source this file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# START, SETTLE and RST_N come from registers of the chip's digital side on the same clock.
set digital_inputs [get_ports {RST_N START SETTLE[*]}]
set_input_delay {*}$outside -max 400 $digital_inputs
set_input_delay {*}$outside -min 0.1 $digital_inputs

# PD and SAMPLE go to the analog blocks, OT_FLAG and READY to the digital side.
set_output_delay {*}$outside -max 400 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# OT_RAW comes straight from the comparator with no relation to CLK and enters the
# two-stage synchroniser. It keeps a bound on its wire and has no hold check.
set_input_delay {*}$outside 0 [get_ports OT_RAW]
set_max_delay -ignore_clock_latency 10 -from [get_ports OT_RAW]
set_false_path -hold -from [get_ports OT_RAW]
