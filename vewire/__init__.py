"""vewire: long on-chip RC wires in sky130, distributed line model against reduced models."""
