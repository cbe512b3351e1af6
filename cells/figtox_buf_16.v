`timescale 1ns/1ps
`celldefine
module figtox_buf_16 (A, X, VDD, VSS);
  input A;
  output X;
  inout VDD;
  inout VSS;

  buf (X, A);

  specify
    (A => X) = (0.488, 0.558);
  endspecify
endmodule
`endcelldefine
