current_design therm_counter
create_clock -name CLK -period 20.0000 [get_ports {CLK}]
set_propagated_clock [get_clocks {CLK}]
