// One inv_1 from a port, driving a flip-flop's D and three more inv_1 inputs
module short_d (IN, CLK, q);
  input IN;
  input CLK;
  output q;
  wire n10;
  wire y1;
  wire y2;
  wire y3;
  sky130_fd_sc_hd__inv_1 U10 (.A(IN), .Y(n10));
  sky130_fd_sc_hd__dfxtp_1 U11 (.CLK(CLK), .D(n10), .Q(q));
  sky130_fd_sc_hd__inv_1 U12 (.A(n10), .Y(y1));
  sky130_fd_sc_hd__inv_1 U13 (.A(n10), .Y(y2));
  sky130_fd_sc_hd__inv_1 U14 (.A(n10), .Y(y3));
endmodule
