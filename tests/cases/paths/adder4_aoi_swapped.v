// adder4_aoi.v with pins A1 and B1 of a21oi_1 instance _75_ exchanged

module adder4(a, b, cin, sum, cout);
  input [3:0] a;
  wire [3:0] a;
  input [3:0] b;
  wire [3:0] b;
  input cin;
  wire cin;
  output [3:0] sum;
  wire [3:0] sum;
  output cout;
  wire cout;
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
  wire _24_;
  wire _25_;
  wire _26_;
  wire _27_;
  wire _28_;
  wire _29_;
  wire _30_;
  wire _31_;
  wire _32_;
  wire _33_;
  wire _34_;
  wire _35_;
  wire _36_;
  wire _37_;
  wire _38_;
  wire _39_;
  wire _40_;
  wire _41_;
  wire _42_;
  wire _43_;
  wire _44_;
  wire [4:0] carry;
  sky130_fd_sc_hd__inv_1 _45_ (
    .A(a[2]),
    .Y(_00_)
  );
  sky130_fd_sc_hd__inv_1 _46_ (
    .A(b[2]),
    .Y(_01_)
  );
  sky130_fd_sc_hd__inv_1 _47_ (
    .A(a[1]),
    .Y(_02_)
  );
  sky130_fd_sc_hd__inv_1 _48_ (
    .A(b[1]),
    .Y(_03_)
  );
  sky130_fd_sc_hd__inv_1 _49_ (
    .A(a[0]),
    .Y(_04_)
  );
  sky130_fd_sc_hd__inv_1 _50_ (
    .A(b[0]),
    .Y(_05_)
  );
  sky130_fd_sc_hd__inv_1 _51_ (
    .A(cin),
    .Y(_06_)
  );
  sky130_fd_sc_hd__inv_1 _52_ (
    .A(a[3]),
    .Y(_07_)
  );
  sky130_fd_sc_hd__inv_1 _53_ (
    .A(b[3]),
    .Y(_08_)
  );
  sky130_fd_sc_hd__nand2_1 _54_ (
    .A(a[2]),
    .B(b[2]),
    .Y(_09_)
  );
  sky130_fd_sc_hd__inv_1 _55_ (
    .A(_09_),
    .Y(_10_)
  );
  sky130_fd_sc_hd__nand2_1 _56_ (
    .A(a[1]),
    .B(b[1]),
    .Y(_11_)
  );
  sky130_fd_sc_hd__nand2_1 _57_ (
    .A(a[0]),
    .B(b[0]),
    .Y(_12_)
  );
  sky130_fd_sc_hd__inv_1 _58_ (
    .A(_12_),
    .Y(_13_)
  );
  sky130_fd_sc_hd__nand2_1 _59_ (
    .A(_04_),
    .B(_05_),
    .Y(_14_)
  );
  sky130_fd_sc_hd__nand2_1 _60_ (
    .A(_12_),
    .B(_14_),
    .Y(_15_)
  );
  sky130_fd_sc_hd__inv_1 _61_ (
    .A(_15_),
    .Y(_16_)
  );
  sky130_fd_sc_hd__nand2_1 _62_ (
    .A(cin),
    .B(_16_),
    .Y(_17_)
  );
  sky130_fd_sc_hd__a21oi_1 _63_ (
    .A1(cin),
    .A2(_14_),
    .B1(_13_),
    .Y(_18_)
  );
  sky130_fd_sc_hd__inv_1 _64_ (
    .A(_18_),
    .Y(_19_)
  );
  sky130_fd_sc_hd__nand2_1 _65_ (
    .A(_02_),
    .B(_03_),
    .Y(_20_)
  );
  sky130_fd_sc_hd__nand2_1 _66_ (
    .A(_11_),
    .B(_20_),
    .Y(_21_)
  );
  sky130_fd_sc_hd__inv_1 _67_ (
    .A(_21_),
    .Y(_22_)
  );
  sky130_fd_sc_hd__nand2_1 _68_ (
    .A(_19_),
    .B(_22_),
    .Y(_23_)
  );
  sky130_fd_sc_hd__nand2_1 _69_ (
    .A(_11_),
    .B(_23_),
    .Y(_24_)
  );
  sky130_fd_sc_hd__inv_1 _70_ (
    .A(_24_),
    .Y(_25_)
  );
  sky130_fd_sc_hd__nand2_1 _71_ (
    .A(_00_),
    .B(_01_),
    .Y(_26_)
  );
  sky130_fd_sc_hd__nand2_1 _72_ (
    .A(_09_),
    .B(_26_),
    .Y(_27_)
  );
  sky130_fd_sc_hd__inv_1 _73_ (
    .A(_27_),
    .Y(_28_)
  );
  sky130_fd_sc_hd__nand2_1 _74_ (
    .A(_24_),
    .B(_28_),
    .Y(_29_)
  );
  sky130_fd_sc_hd__a21oi_1 _75_ (
    .A1(_10_),
    .A2(_26_),
    .B1(_24_),
    .Y(_30_)
  );
  sky130_fd_sc_hd__nand2_1 _76_ (
    .A(_09_),
    .B(_29_),
    .Y(_31_)
  );
  sky130_fd_sc_hd__nand2_1 _77_ (
    .A(a[3]),
    .B(b[3]),
    .Y(_32_)
  );
  sky130_fd_sc_hd__nand2_1 _78_ (
    .A(_07_),
    .B(_08_),
    .Y(_33_)
  );
  sky130_fd_sc_hd__nand2_1 _79_ (
    .A(_32_),
    .B(_33_),
    .Y(_34_)
  );
  sky130_fd_sc_hd__inv_1 _80_ (
    .A(_34_),
    .Y(_35_)
  );
  sky130_fd_sc_hd__nand2_1 _81_ (
    .A(_31_),
    .B(_35_),
    .Y(_36_)
  );
  sky130_fd_sc_hd__nand2_1 _82_ (
    .A(_30_),
    .B(_34_),
    .Y(_37_)
  );
  sky130_fd_sc_hd__nand2_1 _83_ (
    .A(_36_),
    .B(_37_),
    .Y(_38_)
  );
  sky130_fd_sc_hd__inv_1 _84_ (
    .A(_38_),
    .Y(sum[3])
  );
  sky130_fd_sc_hd__nand2_1 _85_ (
    .A(_32_),
    .B(_36_),
    .Y(cout)
  );
  sky130_fd_sc_hd__nand2_1 _86_ (
    .A(_25_),
    .B(_27_),
    .Y(_39_)
  );
  sky130_fd_sc_hd__nand2_1 _87_ (
    .A(_29_),
    .B(_39_),
    .Y(_40_)
  );
  sky130_fd_sc_hd__inv_1 _88_ (
    .A(_40_),
    .Y(sum[2])
  );
  sky130_fd_sc_hd__nand2_1 _89_ (
    .A(_18_),
    .B(_21_),
    .Y(_41_)
  );
  sky130_fd_sc_hd__nand2_1 _90_ (
    .A(_23_),
    .B(_41_),
    .Y(_42_)
  );
  sky130_fd_sc_hd__inv_1 _91_ (
    .A(_42_),
    .Y(sum[1])
  );
  sky130_fd_sc_hd__nand2_1 _92_ (
    .A(_06_),
    .B(_15_),
    .Y(_43_)
  );
  sky130_fd_sc_hd__nand2_1 _93_ (
    .A(_17_),
    .B(_43_),
    .Y(_44_)
  );
  sky130_fd_sc_hd__inv_1 _94_ (
    .A(_44_),
    .Y(sum[0])
  );
  assign { carry[4], carry[0] } = { cout, cin };
endmodule
