module dds_accumulator(CLK, RESET_B, FCW, PHASE, K, SYNC, HIGH, LOW);
  input CLK;
  wire CLK;
  input RESET_B;
  wire RESET_B;
  input [5:0] FCW;
  wire [5:0] FCW;
  output [5:0] PHASE;
  wire [5:0] PHASE;
  output [3:0] K;
  wire [3:0] K;
  output SYNC;
  wire SYNC;
  output HIGH;
  wire HIGH;
  output LOW;
  wire LOW;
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
  wire [5:0] _25_;
  wire [5:0] _26_;
  figtox_inv_1 _27_ (
    .A(FCW[0]),
    .Y(_00_)
  );
  figtox_inv_1 _28_ (
    .A(PHASE[0]),
    .Y(_01_)
  );
  figtox_nor2_1 _29_ (
    .A(_00_),
    .B(_01_),
    .Y(_02_)
  );
  figtox_xor2_1 _30_ (
    .A(FCW[0]),
    .B(PHASE[0]),
    .X(_25_[0])
  );
  figtox_nand2_1 _31_ (
    .A(PHASE[4]),
    .B(FCW[4]),
    .Y(_03_)
  );
  figtox_xor2_1 _32_ (
    .A(PHASE[4]),
    .B(FCW[4]),
    .X(_04_)
  );
  figtox_nand2_1 _33_ (
    .A(FCW[3]),
    .B(PHASE[3]),
    .Y(_05_)
  );
  figtox_nor2_1 _34_ (
    .A(FCW[3]),
    .B(PHASE[3]),
    .Y(_06_)
  );
  figtox_inv_1 _35_ (
    .A(_06_),
    .Y(_07_)
  );
  figtox_nand2_1 _36_ (
    .A(PHASE[2]),
    .B(FCW[2]),
    .Y(_08_)
  );
  figtox_nand2_1 _37_ (
    .A(FCW[1]),
    .B(PHASE[1]),
    .Y(_09_)
  );
  figtox_xor2_1 _38_ (
    .A(FCW[1]),
    .B(PHASE[1]),
    .X(_10_)
  );
  figtox_nand2_1 _39_ (
    .A(_02_),
    .B(_10_),
    .Y(_11_)
  );
  figtox_nand2_1 _40_ (
    .A(_09_),
    .B(_11_),
    .Y(_12_)
  );
  figtox_xor2_1 _41_ (
    .A(PHASE[2]),
    .B(FCW[2]),
    .X(_13_)
  );
  figtox_nand2_1 _42_ (
    .A(_12_),
    .B(_13_),
    .Y(_14_)
  );
  figtox_nand2_1 _43_ (
    .A(_08_),
    .B(_14_),
    .Y(_15_)
  );
  figtox_nand2_1 _44_ (
    .A(_07_),
    .B(_15_),
    .Y(_16_)
  );
  figtox_nand2_1 _45_ (
    .A(_05_),
    .B(_16_),
    .Y(_17_)
  );
  figtox_nand2_1 _46_ (
    .A(_04_),
    .B(_17_),
    .Y(_18_)
  );
  figtox_nand2_1 _47_ (
    .A(_03_),
    .B(_18_),
    .Y(_19_)
  );
  figtox_xor2_1 _48_ (
    .A(FCW[5]),
    .B(PHASE[5]),
    .X(_20_)
  );
  figtox_xor2_1 _49_ (
    .A(_19_),
    .B(_20_),
    .X(_26_[5])
  );
  figtox_xor2_1 _50_ (
    .A(_04_),
    .B(_17_),
    .X(_26_[4])
  );
  figtox_xor2_1 _51_ (
    .A(FCW[3]),
    .B(PHASE[3]),
    .X(_21_)
  );
  figtox_xor2_1 _52_ (
    .A(_15_),
    .B(_21_),
    .X(_26_[3])
  );
  figtox_xor2_1 _53_ (
    .A(_12_),
    .B(_13_),
    .X(_26_[2])
  );
  figtox_xor2_1 _54_ (
    .A(_02_),
    .B(_10_),
    .X(_26_[1])
  );
  figtox_nor2_1 _55_ (
    .A(PHASE[4]),
    .B(PHASE[2]),
    .Y(_22_)
  );
  figtox_xor2_1 _56_ (
    .A(PHASE[4]),
    .B(PHASE[2]),
    .X(K[2])
  );
  figtox_xor2_1 _57_ (
    .A(PHASE[4]),
    .B(PHASE[1]),
    .X(K[1])
  );
  figtox_xor2_1 _58_ (
    .A(PHASE[0]),
    .B(PHASE[4]),
    .X(K[0])
  );
  figtox_nor2_1 _59_ (
    .A(PHASE[0]),
    .B(PHASE[1]),
    .Y(_23_)
  );
  figtox_nand2_1 _60_ (
    .A(_22_),
    .B(_23_),
    .Y(_24_)
  );
  figtox_nor2_1 _61_ (
    .A(PHASE[3]),
    .B(_24_),
    .Y(SYNC)
  );
  figtox_xor2_1 _62_ (
    .A(PHASE[4]),
    .B(PHASE[3]),
    .X(K[3])
  );
  figtox_dff_1 _63_ (
    .CLK(CLK),
    .D(_25_[0]),
    .Q(PHASE[0]),
    .RESET_B(RESET_B)
  );
  figtox_dff_1 _64_ (
    .CLK(CLK),
    .D(_26_[1]),
    .Q(PHASE[1]),
    .RESET_B(RESET_B)
  );
  figtox_dff_1 _65_ (
    .CLK(CLK),
    .D(_26_[2]),
    .Q(PHASE[2]),
    .RESET_B(RESET_B)
  );
  figtox_dff_1 _66_ (
    .CLK(CLK),
    .D(_26_[3]),
    .Q(PHASE[3]),
    .RESET_B(RESET_B)
  );
  figtox_dff_1 _67_ (
    .CLK(CLK),
    .D(_26_[4]),
    .Q(PHASE[4]),
    .RESET_B(RESET_B)
  );
  figtox_dff_1 _68_ (
    .CLK(CLK),
    .D(_26_[5]),
    .Q(PHASE[5]),
    .RESET_B(RESET_B)
  );
  figtox_tie_1 _69_ (
    .HI(HIGH)
  );
  figtox_tie_1 _70_ (
    .LO(LOW)
  );
  assign _26_[0] = _25_[0];
endmodule
