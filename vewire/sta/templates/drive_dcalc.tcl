# vewire drive: OpenSTA's delay calculator on a driver -> net -> receiver path with the net's SPEF.
# Values in the Liberty's own units (time_unit, capacitive_load_unit).
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
{{case_analysis}}
create_clock -name clk -period 1000
set_input_delay 0 -clock clk [get_ports in]
set_input_transition {{slew}} [get_ports in]
set_load {{cout}} [get_ports out]
set_output_delay 0 -clock clk [get_ports out]
read_spef {{spef}}
{{reduced}}
set_delay_calculator {{calculator}}
{{calculator_setup}}
{{report_dcalc}}
puts "@@ path rise"
report_checks -rise_from [get_ports in] -to [get_ports out] -fields {slew cap input_pins} -digits 6
puts "@@ path fall"
report_checks -fall_from [get_ports in] -to [get_ports out] -fields {slew cap input_pins} -digits 6
