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
    (A => Y) = (0.206, 0.139);
    (B => Y) = (0.224, 0.127);
  endspecify
endmodule
`endcelldefine
