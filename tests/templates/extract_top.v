// A driver, the extracted route `route` and a receiver; nb1/nb2 are the neighbour (aggressor) nets.
module extract_top (in, out, a1, a2, y1, y2);
  input in, a1, a2;
  output out, y1, y2;
  wire route, nb1, nb2;
  sky130_fd_sc_hd__buf_1 drv (.A(in), .X(route));
  sky130_fd_sc_hd__buf_1 rcv (.A(route), .X(out));
  sky130_fd_sc_hd__buf_1 nd1 (.A(a1), .X(nb1));
  sky130_fd_sc_hd__buf_1 nr1 (.A(nb1), .X(y1));
  sky130_fd_sc_hd__buf_1 nd2 (.A(a2), .X(nb2));
  sky130_fd_sc_hd__buf_1 nr2 (.A(nb2), .X(y2));
endmodule
