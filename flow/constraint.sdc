current_design sar_ctrl

# 16 MHz, both edges: paths between a rising-edge and a falling-edge register get half a period
set period 62.5
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# The comparator fires on cmpclk (clk rising) and its decision is taken at the
# following falling edge. 10 ns covers the cmpclk gate, the 5 ns decision time
# and the output latch.
set_input_delay -max 10 -clock clk [get_ports cmp]
set_input_delay -min 1 -clock clk [get_ports cmp]

# bench inputs launched from the clock
set_input_delay -max 10 -clock clk [get_ports {rst_n shift_en}]
set_input_delay -min 1 -clock clk [get_ports {rst_n shift_en}]

# ramp_clk is asynchronous: two-register synchroniser for the set, and the
# asynchronous clear of ramp_rst ends the ramp reset on its falling edge
set_false_path -from [get_ports ramp_clk]

# The DAC drivers, switches and comparator settle within the half period, so
# every output must follow its launching edge within 5 ns.
set outputs [all_outputs]
set_output_delay -max [expr {$period / 2 - 5}] -clock clk $outputs
set_output_delay -max [expr {$period / 2 - 5}] -clock clk -clock_fall -add_delay $outputs
set_output_delay -min 0 -clock clk $outputs
set_output_delay -min 0 -clock clk -clock_fall -add_delay $outputs

# gates of the DAC drivers and switches with their wiring
set_load 0.05 $outputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
