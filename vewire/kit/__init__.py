"""The sky130A kit: paths, Liberty header and tables, cell catalogue, transistor netlists, model files."""
