current_design jt_trim_reg

# The platform's synthesis reads its clock period from this line
set clk_period 20.0

# CLOCK
create_clock -name SCLK -period $clk_period [get_ports SCLK]
set_clock_uncertainty -setup 0.2 [get_clocks SCLK]
set_clock_uncertainty -hold 0.05 [get_clocks SCLK]

# PORT DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# HOST INPUTS
# The host changes SDI, SLE and RST_N after the falling edge of SCLK, within
# 2 ns. The earliest change is taken at the rising edge itself, because SDI
# can come from a chained part's SDO.
set host_inputs [get_ports {SDI SLE RST_N}]
set_input_delay -clock SCLK -max [expr {$clk_period / 2 + 2.0}] $host_inputs
set_input_delay -clock SCLK -min 0.0 $host_inputs

# OUTPUTS, HALF A PERIOD
set block_outputs [get_ports {TRIM[*] SDO}]
set_output_delay -clock SCLK -max [expr {$clk_period / 2}] $block_outputs
set_output_delay -clock SCLK -min 0.0 $block_outputs
