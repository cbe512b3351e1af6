`timescale 1ns/1ps
module figtox_dac_array (EN, IOUT, IOUTB, IREF, VDD, VSS);
  input [14:0] EN;
  inout IOUT;
  inout IOUTB;
  inout IREF;
  inout VDD;
  inout VSS;

  // cell k steers its current to IOUT while EN[k] is high; without both supplies no cell is known to be on or off
  wire powered = VDD === 1'b1 && VSS === 1'b0;
  wire [14:0] on = powered ? EN : 15'bx;
endmodule
