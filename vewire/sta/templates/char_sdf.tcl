# vewire char: a design on vewire's Liberty + a SPEF: path delay, write_sdf, read_sdf back
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
create_clock -name clk -period 10
set_input_delay 0 -clock clk [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition {{slew_ns}} [all_inputs]
set_load {{load_pf}} [get_ports out]
read_spef {{spef}}
report_checks -path_delay max -from [get_ports in] -to [get_ports out] -digits 6 -format end
write_sdf -digits 6 {{sdf}}
read_sdf {{sdf}}
puts "vewire-sdf-read-ok"
