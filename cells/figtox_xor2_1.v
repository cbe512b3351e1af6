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
    (A => X) = (0.395, 0.354);
    (B => X) = (0.423, 0.403);
  endspecify
endmodule
`endcelldefine
