# vewire char: OpenSTA's max-slew and max-capacitance checks on a design with one input slew and load
{{design}}
report_check_types -max_slew -max_capacitance -violators
