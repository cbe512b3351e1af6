`timescale 1ns/1ps
`celldefine
module figtox_fill_2 (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
`endcelldefine
