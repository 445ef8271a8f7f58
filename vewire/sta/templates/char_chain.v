// vewire char: a small chain of lpflow cells (SDF write/read-back and path delays)
module {{top}} (in, sleep, sleep_b, out);
  input in, sleep, sleep_b;
  output out;
  wire n1, n2, n3;
{{instances}}
endmodule
