`timescale 1ns/1ps
`celldefine
module figtox_mux2_1 (A0, A1, S, X, VDD, VSS);
  input A0;
  input A1;
  input S;
  output X;
  inout VDD;
  inout VSS;

  wire select_low, from_a0, from_a1;

  not (select_low, S);
  and (from_a0, A0, select_low);
  and (from_a1, A1, S);
  or (X, from_a0, from_a1);

  specify
    (A0 => X) = (0.251, 0.347);
    (A1 => X) = (0.252, 0.348);
    (S => X) = (0.368, 0.349);
  endspecify
endmodule
`endcelldefine
