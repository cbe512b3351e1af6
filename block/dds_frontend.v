module figtox_dds_frontend (W, SA, SB, SYNC);
  input [5:0] W;
  output [14:0] SA;
  output [14:0] SB;
  output SYNC;

  wire [3:0] K;
  wire [3:1] ROW;
  wire [3:1] COLUMN;
  wire high;
  wire low;
  wire low01_zero;
  wire low23_zero;
  wire low_nonzero;
  wire sign;
  wire sync_high;

  // low bits complemented by the quadrant
  figtox_xor2_1 complement0 (.A(W[0]), .B(W[4]), .X(K[0]));
  figtox_xor2_1 complement1 (.A(W[1]), .B(W[4]), .X(K[1]));
  figtox_xor2_1 complement2 (.A(W[2]), .B(W[4]), .X(K[2]));
  figtox_xor2_1 complement3 (.A(W[3]), .B(W[4]), .X(K[3]));

  // thermometer codes of the upper and lower halves
  figtox_therm2_1 slice_row (.A1(K[3]), .A2(K[2]), .R1(ROW[1]), .R2(ROW[2]), .R3(ROW[3]));
  figtox_therm2_1 slice_column (.A1(K[1]), .A2(K[0]), .R1(COLUMN[1]), .R2(COLUMN[2]), .R3(COLUMN[3]));

  // row 0 and column 0 are always on, row 4 never
  figtox_tie_1 constants (.HI(high), .LO(low));

  // the sign reaches fourteen cell-control gates and both pairs of cell 0
  figtox_buf_4 sign_buffer (.A(W[5]), .X(sign));

  // cell k = 4 r + c is on when row r + 1 is, or row r and column c are
  figtox_cellctl_1 control1 (.M(sign), .N(ROW[1]), .R(high), .C(COLUMN[1]), .SA(SA[1]), .SB(SB[1]));
  figtox_cellctl_1 control2 (.M(sign), .N(ROW[1]), .R(high), .C(COLUMN[2]), .SA(SA[2]), .SB(SB[2]));
  figtox_cellctl_1 control3 (.M(sign), .N(ROW[1]), .R(high), .C(COLUMN[3]), .SA(SA[3]), .SB(SB[3]));
  figtox_cellctl_1 control4 (.M(sign), .N(ROW[2]), .R(ROW[1]), .C(high), .SA(SA[4]), .SB(SB[4]));
  figtox_cellctl_1 control5 (.M(sign), .N(ROW[2]), .R(ROW[1]), .C(COLUMN[1]), .SA(SA[5]), .SB(SB[5]));
  figtox_cellctl_1 control6 (.M(sign), .N(ROW[2]), .R(ROW[1]), .C(COLUMN[2]), .SA(SA[6]), .SB(SB[6]));
  figtox_cellctl_1 control7 (.M(sign), .N(ROW[2]), .R(ROW[1]), .C(COLUMN[3]), .SA(SA[7]), .SB(SB[7]));
  figtox_cellctl_1 control8 (.M(sign), .N(ROW[3]), .R(ROW[2]), .C(high), .SA(SA[8]), .SB(SB[8]));
  figtox_cellctl_1 control9 (.M(sign), .N(ROW[3]), .R(ROW[2]), .C(COLUMN[1]), .SA(SA[9]), .SB(SB[9]));
  figtox_cellctl_1 control10 (.M(sign), .N(ROW[3]), .R(ROW[2]), .C(COLUMN[2]), .SA(SA[10]), .SB(SB[10]));
  figtox_cellctl_1 control11 (.M(sign), .N(ROW[3]), .R(ROW[2]), .C(COLUMN[3]), .SA(SA[11]), .SB(SB[11]));
  figtox_cellctl_1 control12 (.M(sign), .N(low), .R(ROW[3]), .C(high), .SA(SA[12]), .SB(SB[12]));
  figtox_cellctl_1 control13 (.M(sign), .N(low), .R(ROW[3]), .C(COLUMN[1]), .SA(SA[13]), .SB(SB[13]));
  figtox_cellctl_1 control14 (.M(sign), .N(low), .R(ROW[3]), .C(COLUMN[2]), .SA(SA[14]), .SB(SB[14]));

  // cell 0 follows the sign alone
  figtox_inv_1 cell0_pair_a (.A(sign), .Y(SA[0]));
  figtox_inv_1 cell0_pair_b (.A(sign), .Y(SB[0]));

  // sync while W[4:0] is zero
  figtox_nor2_1 sync_nor01 (.A(W[0]), .B(W[1]), .Y(low01_zero));
  figtox_nor2_1 sync_nor23 (.A(W[2]), .B(W[3]), .Y(low23_zero));
  figtox_nand2_1 sync_nand_low (.A(low01_zero), .B(low23_zero), .Y(low_nonzero));
  figtox_nor2_1 sync_nor (.A(low_nonzero), .B(W[4]), .Y(sync_high));
  figtox_buf_1 sync_buffer (.A(sync_high), .X(SYNC));
endmodule
