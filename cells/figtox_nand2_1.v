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
    (A => Y) = (0.271, 0.271);
    (B => Y) = (0.294, 0.219);
  endspecify
endmodule
`endcelldefine
