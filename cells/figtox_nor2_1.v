`timescale 1ns/1ps
`celldefine
module figtox_nor2_1 (A, B, Y, VDD, VSS);
  input A;
  input B;
  output Y;
  inout VDD;
  inout VSS;

  nor (Y, A, B);

  specify
    (A => Y) = (0.337, 0.200);
    (B => Y) = (0.408, 0.169);
  endspecify
endmodule
`endcelldefine
