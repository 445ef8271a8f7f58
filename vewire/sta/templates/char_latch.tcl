# vewire char: OpenSTA times the path d -> latch -> out with the enable as a clock (any Warning/Error fails)
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
create_clock -name en -period {{period}} [get_ports en]
set_input_delay {{input_delay}} -clock en [get_ports d]
set_input_transition {{slew}} [all_inputs]
set_output_delay 0 -clock en [get_ports out]
set_load {{load}} [get_ports out]
puts "@@ setup"
report_checks -path_delay max -to [get_pins u_lat/{{data}}] -format full_clock_expanded -digits 4
puts "@@ hold"
report_checks -path_delay min -to [get_pins u_lat/{{data}}] -digits 4
puts "@@ through"
report_checks -path_delay max -through [get_pins u_lat/{{q}}] -digits 4
puts "@@ mpw"
report_check_types -min_pulse_width -verbose -digits 4
