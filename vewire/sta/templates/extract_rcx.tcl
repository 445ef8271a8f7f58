# OpenRCX on a DEF of one route (vewire extract --rcx)
read_lef {{techlef}}
read_def route.def
extract_parasitics -ext_model_file {{rules}}
write_spef route.spef
