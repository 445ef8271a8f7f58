# vewire reduce: read a reduced SPEF (*R_NET) back into OpenSTA and show the pi it uses
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports in]
set_input_transition {{slew_ns}} [get_ports in]
read_spef {{spef}}
report_dcalc -from [get_pins drv/A] -to [get_pins drv/X] -digits 6
report_net -digits 6 {{net}}
