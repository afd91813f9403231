// Four nand2_1 and inv_1 pairs in series from a port, B of every nand2_1 on a port held high and each
// nand2_1 output carrying the row's wire load, the last inv_1 driving a flip-flop's D
module nand_chain_d (IN, B, CLK, q);
  input IN;
  input B;
  input CLK;
  output q;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire n6;
  wire n7;
  wire n8;
  sky130_fd_sc_hd__nand2_1 U1 (.A(IN), .B(B), .Y(n1));
  sky130_fd_sc_hd__inv_1 U2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__nand2_1 U3 (.A(n2), .B(B), .Y(n3));
  sky130_fd_sc_hd__inv_1 U4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__nand2_1 U5 (.A(n4), .B(B), .Y(n5));
  sky130_fd_sc_hd__inv_1 U6 (.A(n5), .Y(n6));
  sky130_fd_sc_hd__nand2_1 U7 (.A(n6), .B(B), .Y(n7));
  sky130_fd_sc_hd__inv_1 U8 (.A(n7), .Y(n8));
  sky130_fd_sc_hd__dfxtp_1 U9 (.CLK(CLK), .D(n8), .Q(q));
endmodule
