"""OpenSTA and Yosys: Tcl/Yosys scripts from templates, run in batch, logs checked."""
