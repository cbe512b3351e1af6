`timescale 1ns/1ps
`celldefine
module figtox_therm2_1 (A1, A2, R1, R2, R3, VDD, VSS);
  input A1;
  input A2;
  output R1;
  output R2;
  output R3;
  inout VDD;
  inout VSS;

  or (R1, A1, A2);
  buf (R2, A1);
  and (R3, A1, A2);

  specify
    (A1 => R1) = (0.178, 0.218);
    (A2 => R1) = (0.158, 0.234);
    (A1 => R2) = (0.163, 0.185);
    (A1 => R3) = (0.187, 0.199);
    (A2 => R3) = (0.197, 0.181);
  endspecify
endmodule
`endcelldefine
