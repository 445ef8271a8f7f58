"""The capacitive transmitter of Mensink et al. (section V.A, Fig. 11) built in sky130 and measured in ngspice."""
