current_design therm_counter

# 20 ns gives the 10 MHz reference clock a factor of five
set clk_period 20.0
create_clock -name CLK -period $clk_period [get_ports CLK]

set inputs [get_ports {RST_N SENSOR}]
set outputs [all_outputs]

# port budgets, a fifth of the period
set_input_delay -clock CLK -max 4.0 $inputs
set_input_delay -clock CLK -min 1.0 $inputs
set_output_delay -clock CLK -max 4.0 $outputs
set_output_delay -clock CLK -min 0.0 $outputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.02 $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
