// vewire reduce: one driver, one wire, one receiver (OpenSTA read-back of a reduced SPEF)
module {{top}} (in, out);
  input in;
  output out;
  wire {{net}};
  {{driver_cell}} drv (.A(in), .X({{net}}));
  {{load_cell}} rcv (.A({{net}}), .X(out));
endmodule
