`timescale 1ns/1ps
`celldefine
module figtox_xor2_1 (A, B, X, VDD, VSS);
  input A;
  input B;
  output X;
  inout VDD;
  inout VSS;

  xor (X, A, B);

  specify
    (A => X) = (0.394, 0.354);
    (B => X) = (0.422, 0.403);
  endspecify
endmodule
`endcelldefine
