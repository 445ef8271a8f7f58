# vewire char: a design on vewire's Liberty + a SPEF: path delay, write_sdf, read_sdf back
{{design}}
report_checks -path_delay max -from [get_ports in] -to [get_ports out] -digits 6 -format end
write_sdf -digits 6 {{sdf}}
read_sdf {{sdf}}
puts "vewire-sdf-read-ok"
