read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
create_clock -name clk -period 100
set_input_delay 0 -clock clk [all_inputs]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition {{slew_ns}} [all_inputs]
set_load {{load_pf}} [all_outputs]
read_spef {{spef}}
