// vewire char: design-rule check design: in -> isobufsrc_1 -> isobufsrc_1 -> out, clkbufkapwr_1 -> out2
module {{top}} (in, sleep, out, out2);
  input in, sleep;
  output out, out2;
  wire n1;
  sky130_fd_sc_hd__lpflow_isobufsrc_1 u1 (.A(in), .SLEEP(sleep), .X(n1));
  sky130_fd_sc_hd__lpflow_isobufsrc_1 u2 (.A(n1), .SLEEP(sleep), .X(out));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_1 u3 (.A(n1), .X(out2));
endmodule
