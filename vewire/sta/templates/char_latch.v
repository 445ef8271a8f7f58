// vewire char: a path through a latch of the Liberty: d -> {{latch}}.D, en -> enable, Q -> out
module {{top}} (d, en, out);
  input d, en;
  output out;
  {{latch}} u_lat (.{{data}}(d), .{{enable}}(en), .{{q}}(out));
endmodule
