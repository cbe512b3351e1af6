`timescale 1ns/1ps
`celldefine
module figtox_dff_1 (D, CLK, RESET_B, Q, VDD, VSS);
  input D;
  input CLK;
  input RESET_B;
  output reg Q;
  inout VDD;
  inout VSS;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;

  specify
    (posedge CLK => (Q +: D)) = (0.498, 0.483);
    (negedge RESET_B => (Q +: 1'b0)) = (0.356, 0.356);
    $setuphold(posedge CLK, D, 0.157, 0.068);
    $recrem(posedge RESET_B, posedge CLK, 0.149, -0.141);
    $width(posedge CLK, 0.157);
    $width(negedge CLK, 0.176);
    $width(negedge RESET_B, 0.110);
  endspecify
endmodule
`endcelldefine
