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
    (A1 => R1) = (0.218, 0.329);
    (A2 => R1) = (0.169, 0.379);
    (A1 => R2) = (0.204, 0.287);
    (A1 => R3) = (0.237, 0.303);
    (A2 => R3) = (0.269, 0.262);
  endspecify
endmodule
`endcelldefine
