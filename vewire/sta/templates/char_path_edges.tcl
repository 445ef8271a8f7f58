# vewire char: one path per driver (in_k -> driver -> SPEF net_k -> lpflow receiver -> out_k), each input edge
{{design}}
foreach k { {{indices}} } {
  foreach e {rise fall} {
    puts "@@ path $k $e"
    report_checks -path_delay max -${e}_from [get_ports in$k] -to [get_ports out$k] -digits 6 -format end
  }
}
