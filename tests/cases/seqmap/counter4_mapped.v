// counter4 mapped by Yosys onto inv_1, nand2_1 and dfxtp_1 (dfflibmap, abc -g NAND and the generated techmap)

module counter4(clk, en, count, wrap);
  input clk;
  wire clk;
  input en;
  wire en;
  output [3:0] count;
  wire [3:0] count;
  output wrap;
  wire wrap;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _06_;
  wire _07_;
  wire _08_;
  wire _09_;
  wire _10_;
  wire _11_;
  wire _12_;
  wire _13_;
  wire _14_;
  wire _15_;
  wire _16_;
  wire _17_;
  wire _18_;
  wire _19_;
  wire _20_;
  wire _21_;
  wire _22_;
  wire _23_;
  sky130_fd_sc_hd__inv_1 _24_ (
    .A(count[0]),
    .Y(_04_)
  );
  sky130_fd_sc_hd__inv_1 _25_ (
    .A(count[1]),
    .Y(_05_)
  );
  sky130_fd_sc_hd__inv_1 _26_ (
    .A(count[2]),
    .Y(_06_)
  );
  sky130_fd_sc_hd__inv_1 _27_ (
    .A(count[3]),
    .Y(_07_)
  );
  sky130_fd_sc_hd__inv_1 _28_ (
    .A(en),
    .Y(_08_)
  );
  sky130_fd_sc_hd__nand2_1 _29_ (
    .A(count[0]),
    .B(en),
    .Y(_09_)
  );
  sky130_fd_sc_hd__inv_1 _30_ (
    .A(_09_),
    .Y(_10_)
  );
  sky130_fd_sc_hd__nand2_1 _31_ (
    .A(count[1]),
    .B(_10_),
    .Y(_11_)
  );
  sky130_fd_sc_hd__inv_1 _32_ (
    .A(_11_),
    .Y(_12_)
  );
  sky130_fd_sc_hd__nand2_1 _33_ (
    .A(count[2]),
    .B(_12_),
    .Y(_13_)
  );
  sky130_fd_sc_hd__inv_1 _34_ (
    .A(_13_),
    .Y(_14_)
  );
  sky130_fd_sc_hd__nand2_1 _35_ (
    .A(count[3]),
    .B(_14_),
    .Y(_15_)
  );
  sky130_fd_sc_hd__inv_1 _36_ (
    .A(_15_),
    .Y(wrap)
  );
  sky130_fd_sc_hd__nand2_1 _37_ (
    .A(_07_),
    .B(_13_),
    .Y(_16_)
  );
  sky130_fd_sc_hd__nand2_1 _38_ (
    .A(_15_),
    .B(_16_),
    .Y(_17_)
  );
  sky130_fd_sc_hd__inv_1 _39_ (
    .A(_17_),
    .Y(_00_)
  );
  sky130_fd_sc_hd__nand2_1 _40_ (
    .A(_06_),
    .B(_11_),
    .Y(_18_)
  );
  sky130_fd_sc_hd__nand2_1 _41_ (
    .A(_13_),
    .B(_18_),
    .Y(_19_)
  );
  sky130_fd_sc_hd__inv_1 _42_ (
    .A(_19_),
    .Y(_01_)
  );
  sky130_fd_sc_hd__nand2_1 _43_ (
    .A(_05_),
    .B(_09_),
    .Y(_20_)
  );
  sky130_fd_sc_hd__nand2_1 _44_ (
    .A(_11_),
    .B(_20_),
    .Y(_21_)
  );
  sky130_fd_sc_hd__inv_1 _45_ (
    .A(_21_),
    .Y(_02_)
  );
  sky130_fd_sc_hd__nand2_1 _46_ (
    .A(_04_),
    .B(_08_),
    .Y(_22_)
  );
  sky130_fd_sc_hd__nand2_1 _47_ (
    .A(_09_),
    .B(_22_),
    .Y(_23_)
  );
  sky130_fd_sc_hd__inv_1 _48_ (
    .A(_23_),
    .Y(_03_)
  );
  sky130_fd_sc_hd__dfxtp_1 _49_ (
    .CLK(clk),
    .D(_03_),
    .Q(count[0])
  );
  sky130_fd_sc_hd__dfxtp_1 _50_ (
    .CLK(clk),
    .D(_02_),
    .Q(count[1])
  );
  sky130_fd_sc_hd__dfxtp_1 _51_ (
    .CLK(clk),
    .D(_01_),
    .Q(count[2])
  );
  sky130_fd_sc_hd__dfxtp_1 _52_ (
    .CLK(clk),
    .D(_00_),
    .Q(count[3])
  );
endmodule
