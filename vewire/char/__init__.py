"""`vewire char`: NLDM Liberty of the lpflow cells from vewire's own ngspice runs.

kit (axes, header, function) → arcs (which decks) → delay / capacitance / power (tables from the
runs) → liberty_writer (the file) → compare / heldout / faults (checks against the kit and ngspice).
"""
