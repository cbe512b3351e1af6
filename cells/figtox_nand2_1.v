`timescale 1ns/1ps
`celldefine
module figtox_nand2_1 (A, B, Y, VDD, VSS);
  input A;
  input B;
  output Y;
  inout VDD;
  inout VSS;

  nand (Y, A, B);

  specify
    (A => Y) = (0.271, 0.273);
    (B => Y) = (0.295, 0.220);
  endspecify
endmodule
`endcelldefine
