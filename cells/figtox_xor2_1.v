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
    (A => X) = (0.266, 0.241);
    (B => X) = (0.239, 0.256);
  endspecify
endmodule
`endcelldefine
