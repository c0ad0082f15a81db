current_design hoamod_ctrl

set period 390.625
create_clock -name clk -period $period [get_ports clk]

# PORT DRIVE AND LOAD
# Benches drive CLK and PD through a kit inverter; DOUT and DV see a kit buffer input and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# THERM
# The DAC driver latches retime THERM on the falling edge.
set_input_delay -clock clk -clock_fall -max 20 [get_ports therm*]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports therm*]

# OUTPUTS
# DOUT, DV and RST_INT are registered on the rising edge; half a period is left to the reader.
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {dout* dv rst_int}]
set_output_delay -clock clk -min 0 [get_ports {dout* dv rst_int}]

# PD
# PD is asynchronous, so its paths get a bound instead of a clock. Its release changes the input of the
# synchroniser's first stage only, and every other flop holds its reset value across it.
set_max_delay -ignore_clock_latency -from [get_ports pd] 20
set_false_path -hold -from [get_ports pd]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
