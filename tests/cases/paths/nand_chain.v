// NAND chain with a side branch and a reconvergent pair, in Yosys write_verilog form
module nand_chain(a, b, c, d, y, z, w);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  input d;
  wire d;
  output y;
  wire y;
  output z;
  wire z;
  output w;
  wire w;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire [1:0] tap;
  sky130_fd_sc_hd__nand2_1 g1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sky130_fd_sc_hd__nand2_1 g2 (
    .A(c),
    .B(n1),
    .Y(n2)
  );
  sky130_fd_sc_hd__inv_1 g3 (
    .A(d),
    .Y(n3)
  );
  sky130_fd_sc_hd__nand2_1 g4 (
    .A(n2),
    .B(n3),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 g5 (
    .A(b),
    .B(n2),
    .Y(z)
  );
  sky130_fd_sc_hd__nand2_1 g6 (
    .A(a),
    .B(n1),
    .Y(n4)
  );
  sky130_fd_sc_hd__inv_1 g7 (
    .A(n4),
    .Y(w)
  );
  assign { tap[1], tap[0] } = { y, a };
endmodule
