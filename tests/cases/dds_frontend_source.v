// block/dds_frontend/dds_frontend.v as routed into dds_frontend_final.v
// ports in OpenROAD's order, so that one xdut line fits this netlist and the routed one
module figtox_dds_frontend (CLK, RESET_B, FCW, SYNC, SA, SB);
  input CLK;
  input RESET_B;
  input [5:0] FCW;
  output SYNC;
  output [14:0] SA;
  output [14:0] SB;

  wire [5:0] W;
  wire [5:0] SUM;
  wire [5:1] PROPAGATE;
  wire [4:0] GENERATE_B;
  wire [4:1] PASS_B;
  wire [5:1] CARRY;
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

  // phase register, cleared by RESET_B
  figtox_dff_1 phase0 (.D(SUM[0]), .CLK(CLK), .RESET_B(RESET_B), .Q(W[0]));
  figtox_dff_1 phase1 (.D(SUM[1]), .CLK(CLK), .RESET_B(RESET_B), .Q(W[1]));
  figtox_dff_1 phase2 (.D(SUM[2]), .CLK(CLK), .RESET_B(RESET_B), .Q(W[2]));
  figtox_dff_1 phase3 (.D(SUM[3]), .CLK(CLK), .RESET_B(RESET_B), .Q(W[3]));
  figtox_dff_1 phase4 (.D(SUM[4]), .CLK(CLK), .RESET_B(RESET_B), .Q(W[4]));
  figtox_dff_1 phase5 (.D(SUM[5]), .CLK(CLK), .RESET_B(RESET_B), .Q(W[5]));

  // ripple-carry adder of FCW and W
  figtox_xor2_1 sum0 (.A(W[0]), .B(FCW[0]), .X(SUM[0]));
  figtox_nand2_1 generate0 (.A(W[0]), .B(FCW[0]), .Y(GENERATE_B[0]));
  figtox_inv_1 carry1 (.A(GENERATE_B[0]), .Y(CARRY[1]));

  figtox_xor2_1 propagate1 (.A(W[1]), .B(FCW[1]), .X(PROPAGATE[1]));
  figtox_xor2_1 sum1 (.A(PROPAGATE[1]), .B(CARRY[1]), .X(SUM[1]));
  figtox_nand2_1 generate1 (.A(W[1]), .B(FCW[1]), .Y(GENERATE_B[1]));
  figtox_nand2_1 pass1 (.A(PROPAGATE[1]), .B(CARRY[1]), .Y(PASS_B[1]));
  figtox_nand2_1 carry2 (.A(GENERATE_B[1]), .B(PASS_B[1]), .Y(CARRY[2]));

  figtox_xor2_1 propagate2 (.A(W[2]), .B(FCW[2]), .X(PROPAGATE[2]));
  figtox_xor2_1 sum2 (.A(PROPAGATE[2]), .B(CARRY[2]), .X(SUM[2]));
  figtox_nand2_1 generate2 (.A(W[2]), .B(FCW[2]), .Y(GENERATE_B[2]));
  figtox_nand2_1 pass2 (.A(PROPAGATE[2]), .B(CARRY[2]), .Y(PASS_B[2]));
  figtox_nand2_1 carry3 (.A(GENERATE_B[2]), .B(PASS_B[2]), .Y(CARRY[3]));

  figtox_xor2_1 propagate3 (.A(W[3]), .B(FCW[3]), .X(PROPAGATE[3]));
  figtox_xor2_1 sum3 (.A(PROPAGATE[3]), .B(CARRY[3]), .X(SUM[3]));
  figtox_nand2_1 generate3 (.A(W[3]), .B(FCW[3]), .Y(GENERATE_B[3]));
  figtox_nand2_1 pass3 (.A(PROPAGATE[3]), .B(CARRY[3]), .Y(PASS_B[3]));
  figtox_nand2_1 carry4 (.A(GENERATE_B[3]), .B(PASS_B[3]), .Y(CARRY[4]));

  figtox_xor2_1 propagate4 (.A(W[4]), .B(FCW[4]), .X(PROPAGATE[4]));
  figtox_xor2_1 sum4 (.A(PROPAGATE[4]), .B(CARRY[4]), .X(SUM[4]));
  figtox_nand2_1 generate4 (.A(W[4]), .B(FCW[4]), .Y(GENERATE_B[4]));
  figtox_nand2_1 pass4 (.A(PROPAGATE[4]), .B(CARRY[4]), .Y(PASS_B[4]));
  figtox_nand2_1 carry5 (.A(GENERATE_B[4]), .B(PASS_B[4]), .Y(CARRY[5]));

  figtox_xor2_1 propagate5 (.A(W[5]), .B(FCW[5]), .X(PROPAGATE[5]));
  figtox_xor2_1 sum5 (.A(PROPAGATE[5]), .B(CARRY[5]), .X(SUM[5]));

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
