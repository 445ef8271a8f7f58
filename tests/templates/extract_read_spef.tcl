# OpenSTA reads an extracted route's SPEF (vewire extract): any warning fails the run.
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design extract_top
read_spef {{spef}}
report_net -digits 4 route
puts vewire-spef-ok
