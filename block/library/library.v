// written by python -m figtox.library.block from the library's catalogue; do not edit
module figtox_library_block (CLK, RESET_B, D, OUT);
  input CLK;
  input RESET_B;
  input D;
  output [3:0] OUT;

  wire [19:0] launched;
  wire [15:0] captured;
  wire [3:0] reset_b;
  wire inv_1_Y;
  wire nand2_1_Y;
  wire nor2_1_Y;
  wire xor2_1_X;
  wire therm2_1_R1;
  wire therm2_1_R2;
  wire therm2_1_R3;
  wire cellctl_1_SA;
  wire cellctl_1_SB;
  wire tie_1_HI;
  wire tie_1_LO;
  wire buf_1_X;
  wire buf_4_X;
  wire buf_16_X;
  wire mux2_1_X;
  wire dff_1_Q;
  wire out0_0;
  wire out0_1;
  wire out1_0;
  wire out1_1;
  wire out2_0;
  wire out2_1;
  wire out3_0;
  wire out3_1;

  // reset buffers
  figtox_buf_4 reset_buffer0 (.A(RESET_B), .X(reset_b[0]));
  figtox_buf_4 reset_buffer1 (.A(RESET_B), .X(reset_b[1]));
  figtox_buf_4 reset_buffer2 (.A(RESET_B), .X(reset_b[2]));
  figtox_buf_4 reset_buffer3 (.A(RESET_B), .X(reset_b[3]));

  // launch chain
  figtox_dff_1 launch0 (.D(D), .CLK(CLK), .RESET_B(reset_b[0]), .Q(launched[0]));
  figtox_dff_1 launch1 (.D(launched[0]), .CLK(CLK), .RESET_B(reset_b[0]), .Q(launched[1]));
  figtox_dff_1 launch2 (.D(launched[1]), .CLK(CLK), .RESET_B(reset_b[0]), .Q(launched[2]));
  figtox_dff_1 launch3 (.D(launched[2]), .CLK(CLK), .RESET_B(reset_b[0]), .Q(launched[3]));
  figtox_dff_1 launch4 (.D(launched[3]), .CLK(CLK), .RESET_B(reset_b[0]), .Q(launched[4]));
  figtox_dff_1 launch5 (.D(launched[4]), .CLK(CLK), .RESET_B(reset_b[0]), .Q(launched[5]));
  figtox_dff_1 launch6 (.D(launched[5]), .CLK(CLK), .RESET_B(reset_b[0]), .Q(launched[6]));
  figtox_dff_1 launch7 (.D(launched[6]), .CLK(CLK), .RESET_B(reset_b[0]), .Q(launched[7]));
  figtox_dff_1 launch8 (.D(launched[7]), .CLK(CLK), .RESET_B(reset_b[0]), .Q(launched[8]));
  figtox_dff_1 launch9 (.D(launched[8]), .CLK(CLK), .RESET_B(reset_b[0]), .Q(launched[9]));
  figtox_dff_1 launch10 (.D(launched[9]), .CLK(CLK), .RESET_B(reset_b[1]), .Q(launched[10]));
  figtox_dff_1 launch11 (.D(launched[10]), .CLK(CLK), .RESET_B(reset_b[1]), .Q(launched[11]));
  figtox_dff_1 launch12 (.D(launched[11]), .CLK(CLK), .RESET_B(reset_b[1]), .Q(launched[12]));
  figtox_dff_1 launch13 (.D(launched[12]), .CLK(CLK), .RESET_B(reset_b[1]), .Q(launched[13]));
  figtox_dff_1 launch14 (.D(launched[13]), .CLK(CLK), .RESET_B(reset_b[1]), .Q(launched[14]));
  figtox_dff_1 launch15 (.D(launched[14]), .CLK(CLK), .RESET_B(reset_b[1]), .Q(launched[15]));
  figtox_dff_1 launch16 (.D(launched[15]), .CLK(CLK), .RESET_B(reset_b[1]), .Q(launched[16]));
  figtox_dff_1 launch17 (.D(launched[16]), .CLK(CLK), .RESET_B(reset_b[1]), .Q(launched[17]));
  figtox_dff_1 launch18 (.D(launched[17]), .CLK(CLK), .RESET_B(reset_b[1]), .Q(launched[18]));
  figtox_dff_1 launch19 (.D(launched[18]), .CLK(CLK), .RESET_B(reset_b[1]), .Q(launched[19]));

  // cells under test
  figtox_inv_1 test_inv_1 (.A(launched[0]), .Y(inv_1_Y));
  figtox_nand2_1 test_nand2_1 (.A(launched[1]), .B(launched[2]), .Y(nand2_1_Y));
  figtox_nor2_1 test_nor2_1 (.A(launched[3]), .B(launched[4]), .Y(nor2_1_Y));
  figtox_xor2_1 test_xor2_1 (.A(launched[5]), .B(launched[6]), .X(xor2_1_X));
  figtox_therm2_1 test_therm2_1 (.A1(launched[7]), .A2(launched[8]), .R1(therm2_1_R1), .R2(therm2_1_R2), .R3(therm2_1_R3));
  figtox_cellctl_1 test_cellctl_1 (.M(launched[9]), .N(launched[10]), .R(launched[11]), .C(launched[12]), .SA(cellctl_1_SA), .SB(cellctl_1_SB));
  figtox_tie_1 test_tie_1 (.HI(tie_1_HI), .LO(tie_1_LO));
  figtox_buf_1 test_buf_1 (.A(launched[13]), .X(buf_1_X));
  figtox_buf_4 test_buf_4 (.A(launched[14]), .X(buf_4_X));
  figtox_buf_16 test_buf_16 (.A(launched[15]), .X(buf_16_X));
  figtox_mux2_1 test_mux2_1 (.A0(launched[16]), .A1(launched[17]), .S(launched[18]), .X(mux2_1_X));
  figtox_dff_1 test_dff_1 (.D(launched[19]), .CLK(CLK), .RESET_B(reset_b[2]), .Q(dff_1_Q));

  // capture registers
  figtox_dff_1 capture0 (.D(inv_1_Y), .CLK(CLK), .RESET_B(reset_b[2]), .Q(captured[0]));
  figtox_dff_1 capture1 (.D(nand2_1_Y), .CLK(CLK), .RESET_B(reset_b[2]), .Q(captured[1]));
  figtox_dff_1 capture2 (.D(nor2_1_Y), .CLK(CLK), .RESET_B(reset_b[2]), .Q(captured[2]));
  figtox_dff_1 capture3 (.D(xor2_1_X), .CLK(CLK), .RESET_B(reset_b[2]), .Q(captured[3]));
  figtox_dff_1 capture4 (.D(therm2_1_R1), .CLK(CLK), .RESET_B(reset_b[2]), .Q(captured[4]));
  figtox_dff_1 capture5 (.D(therm2_1_R2), .CLK(CLK), .RESET_B(reset_b[2]), .Q(captured[5]));
  figtox_dff_1 capture6 (.D(therm2_1_R3), .CLK(CLK), .RESET_B(reset_b[2]), .Q(captured[6]));
  figtox_dff_1 capture7 (.D(cellctl_1_SA), .CLK(CLK), .RESET_B(reset_b[2]), .Q(captured[7]));
  figtox_dff_1 capture8 (.D(cellctl_1_SB), .CLK(CLK), .RESET_B(reset_b[2]), .Q(captured[8]));
  figtox_dff_1 capture9 (.D(tie_1_HI), .CLK(CLK), .RESET_B(reset_b[3]), .Q(captured[9]));
  figtox_dff_1 capture10 (.D(tie_1_LO), .CLK(CLK), .RESET_B(reset_b[3]), .Q(captured[10]));
  figtox_dff_1 capture11 (.D(buf_1_X), .CLK(CLK), .RESET_B(reset_b[3]), .Q(captured[11]));
  figtox_dff_1 capture12 (.D(buf_4_X), .CLK(CLK), .RESET_B(reset_b[3]), .Q(captured[12]));
  figtox_dff_1 capture13 (.D(buf_16_X), .CLK(CLK), .RESET_B(reset_b[3]), .Q(captured[13]));
  figtox_dff_1 capture14 (.D(mux2_1_X), .CLK(CLK), .RESET_B(reset_b[3]), .Q(captured[14]));
  figtox_dff_1 capture15 (.D(dff_1_Q), .CLK(CLK), .RESET_B(reset_b[3]), .Q(captured[15]));

  // parity of each group of captured bits
  figtox_xor2_1 out0_fold0 (.A(captured[0]), .B(captured[4]), .X(out0_0));
  figtox_xor2_1 out0_fold1 (.A(captured[8]), .B(captured[12]), .X(out0_1));
  figtox_xor2_1 out0_fold2 (.A(out0_0), .B(out0_1), .X(OUT[0]));
  figtox_xor2_1 out1_fold0 (.A(captured[1]), .B(captured[5]), .X(out1_0));
  figtox_xor2_1 out1_fold1 (.A(captured[9]), .B(captured[13]), .X(out1_1));
  figtox_xor2_1 out1_fold2 (.A(out1_0), .B(out1_1), .X(OUT[1]));
  figtox_xor2_1 out2_fold0 (.A(captured[2]), .B(captured[6]), .X(out2_0));
  figtox_xor2_1 out2_fold1 (.A(captured[10]), .B(captured[14]), .X(out2_1));
  figtox_xor2_1 out2_fold2 (.A(out2_0), .B(out2_1), .X(OUT[2]));
  figtox_xor2_1 out3_fold0 (.A(captured[3]), .B(captured[7]), .X(out3_0));
  figtox_xor2_1 out3_fold1 (.A(captured[11]), .B(captured[15]), .X(out3_1));
  figtox_xor2_1 out3_fold2 (.A(out3_0), .B(out3_1), .X(OUT[3]));
endmodule
