"""`vewire drive`: a driver cell, a distributed RC net and a receiver cell at transistor level in
ngspice (deck, ladder), the net's effective capacitance (ceff), a fitted driver model (driver_model)
that drives vewire's line model and the reduced models (predict), OpenSTA beside them
(vewire.sta.dcalc) and the accuracy study (study). See docs/drive.md."""
