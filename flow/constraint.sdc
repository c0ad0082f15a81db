current_design hoamod_ctrl

set period 390.625
create_clock -name clk -period $period [get_ports clk]

# PORT DRIVE AND LOAD
# Inputs are driven by a kit inverter, as the benches drive CLK and PD. Outputs see a kit buffer input and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# THERM
# The DAC driver latches retime THERM on the falling edge and are given 20 ns to do it.
set_input_delay -clock clk -clock_fall -max 20 [get_ports therm*]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports therm*]

# OUTPUTS
# DOUT, DV and RST_INT are registered on the rising edge, and half a period is left to the reader.
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {dout* dv rst_int}]
set_output_delay -clock clk -min 0 [get_ports {dout* dv rst_int}]

# PD
# PD is asynchronous, so its paths get a bound of 20 ns instead of a clock period. Its release changes the input
# of the synchroniser's first stage only. The sequencer's other flops hold their reset values across it, and DOUT
# is not read before DV. The input delay only gives the port a reference for the bound.
set_input_delay -clock clk 0 [get_ports pd]
set_max_delay -ignore_clock_latency -from [get_ports pd] 20
set_false_path -hold -from [get_ports pd]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
