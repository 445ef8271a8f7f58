// vewire drive: driver cell -> net -> receiver cell; side inputs are ports held by set_case_analysis
module {{top}} (in, {{side_ports}}out);
  input in;
  {{side_decl}}
  output out;
  wire {{net}};
  {{driver_cell}} drv ({{driver_pins}});
  {{load_cell}} rcv ({{load_pins}});
endmodule
