`timescale 1ns/1ps
`celldefine
module figtox_buf_1 (A, X, VDD, VSS);
  input A;
  output X;
  inout VDD;
  inout VSS;

  buf (X, A);

  specify
    (A => X) = (0.198, 0.281);
  endspecify
endmodule
`endcelldefine
