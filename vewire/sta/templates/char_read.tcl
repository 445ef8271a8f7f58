# vewire char: OpenSTA reads a Liberty written by vewire char (any Warning/Error line fails)
read_liberty {{liberty}}
puts "vewire-cells [llength [get_lib_cells */*]]"
