`timescale 1ns/1ps
`celldefine
module figtox_inv_1 (A, Y, VDD, VSS);
  input A;
  output Y;
  inout VDD;
  inout VSS;

  not (Y, A);

  specify
    (A => Y) = (0.288, 0.192);
  endspecify
endmodule
`endcelldefine
