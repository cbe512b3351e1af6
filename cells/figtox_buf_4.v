`timescale 1ns/1ps
`celldefine
module figtox_buf_4 (A, X, VDD, VSS);
  input A;
  output X;
  inout VDD;
  inout VSS;

  buf (X, A);

  specify
    (A => X) = (0.1, 0.1);
  endspecify
endmodule
`endcelldefine
