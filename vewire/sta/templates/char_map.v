// vewire char: logic for Yosys to map onto the lpflow cells (isolation gates and buffers only:
// the CI sample has no inverter, so every output is an AND-NOT / OR of the inputs)
module {{top}} (a, b, c, sleep, y0, y1, y2);
  input a, b, c, sleep;
  output y0, y1, y2;
  assign y0 = a & ~sleep;
  assign y1 = (a | b) & ~sleep;
  assign y2 = (b & ~c) | sleep;
endmodule
