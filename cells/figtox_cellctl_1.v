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
    (M => SA) = (0.156, 0.170);
    (N => SA) = (0.333, 0.309);
    (R => SA) = (0.323, 0.314);
    (C => SA) = (0.343, 0.299);
    (M => SB) = (0.208, 0.139);
    (N => SB) = (0.302, 0.304);
    (R => SB) = (0.315, 0.294);
    (C => SB) = (0.301, 0.313);
  endspecify
endmodule
`endcelldefine
