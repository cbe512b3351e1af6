`timescale 1ns/1ps
`celldefine
module figtox_cellctl_1 (M, N, R, C, SA, SB, VDD, VSS);
  input M;
  input N;
  input R;
  input C;
  output SA;
  output SB;
  inout VDD;
  inout VSS;

  wire row_and_column, on, positive;

  and (row_and_column, R, C);
  or (on, N, row_and_column);
  nand (SA, M, on);
  not (positive, M);
  and (SB, positive, on);

  specify
    (M => SA) = (0.272, 0.274);
    (N => SA) = (0.452, 0.381);
    (R => SA) = (0.465, 0.378);
    (C => SA) = (0.504, 0.334);
    (M => SB) = (0.338, 0.201);
    (N => SB) = (0.385, 0.428);
    (R => SB) = (0.394, 0.444);
    (C => SB) = (0.351, 0.481);
  endspecify
endmodule
`endcelldefine
