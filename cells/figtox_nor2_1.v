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
    (A => Y) = (0.338, 0.201);
    (B => Y) = (0.408, 0.170);
  endspecify
endmodule
`endcelldefine
