# vewire drive: OpenSTA's read phase alone (run before any ngspice deck): any Warning/Error fails
read_liberty {{liberty}}
read_verilog {{verilog}}
link_design {{top}}
{{case_analysis}}
read_spef {{spef}}
report_parasitic_annotation
