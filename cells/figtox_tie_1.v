`timescale 1ns/1ps
`celldefine
module figtox_tie_1 (HI, LO, VDD, VSS);
  output HI;
  output LO;
  inout VDD;
  inout VSS;

  assign HI = 1'b1;
  assign LO = 1'b0;

  specify
  endspecify
endmodule
`endcelldefine
