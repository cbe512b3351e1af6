module dds_complement_sync(W, K, SYNC, HIGH, LOW);
  input [5:0] W;
  wire [5:0] W;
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
  figtox_nor2_1 _03_ (
    .A(W[2]),
    .B(W[3]),
    .Y(_01_)
  );
  figtox_nand2_1 _04_ (
    .A(_00_),
    .B(_01_),
    .Y(_02_)
  );
  figtox_nor2_1 _05_ (
    .A(W[0]),
    .B(_02_),
    .Y(SYNC)
  );
  figtox_xor2_1 _06_ (
    .A(W[4]),
    .B(W[3]),
    .X(K[3])
  );
  figtox_xor2_1 _07_ (
    .A(W[4]),
    .B(W[2]),
    .X(K[2])
  );
  figtox_nor2_1 _08_ (
    .A(W[4]),
    .B(W[1]),
    .Y(_00_)
  );
  figtox_xor2_1 _09_ (
    .A(W[4]),
    .B(W[1]),
    .X(K[1])
  );
  figtox_xor2_1 _10_ (
    .A(W[4]),
    .B(W[0]),
    .X(K[0])
  );
  figtox_tie_1 _11_ (
    .HI(HIGH)
  );
  figtox_tie_1 _12_ (
    .LO(LOW)
  );
endmodule
