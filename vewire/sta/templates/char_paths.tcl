# vewire char: one path per driver (driver -> SPEF net -> lpflow receiver); path delay of each
{{design}}
foreach p { {{outputs}} } {
  report_checks -path_delay max -to [get_ports $p] -digits 6 -format end
}
