read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
create_clock -name clk -period 100
set_input_delay 0 -clock clk [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition {{slew}} [all_inputs]
set_load {{load}} [all_outputs]
{{read_spef}}
