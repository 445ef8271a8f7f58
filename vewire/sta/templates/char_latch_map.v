// vewire char: a level-sensitive latch for Yosys to map onto the Liberty
module {{top}} (input en, input d, output reg q);
  always @* if (en) q = d;
endmodule
