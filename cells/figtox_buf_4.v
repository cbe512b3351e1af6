`timescale 1ns/1ps
`celldefine
module figtox_buf_4 (A, X, VDD, VSS);
  input A;
  output X;
  inout VDD;
  inout VSS;

  buf (X, A);

  specify
    (A => X) = (0.277, 0.356);
  endspecify
endmodule
`endcelldefine
