module figtox_enables (ECLK, SDI, RESET_B, EN);
  input ECLK;
  input SDI;
  input RESET_B;
  output [14:0] EN;

  wire [1:0] reset_b;

  // one reset buffer a group
  figtox_buf_4 reset_buffer0 (.A(RESET_B), .X(reset_b[0]));
  figtox_buf_4 reset_buffer1 (.A(RESET_B), .X(reset_b[1]));

  // stages, SDI at the last
  figtox_dff_1 stage0 (.D(EN[1]), .CLK(ECLK), .RESET_B(reset_b[0]), .Q(EN[0]));
  figtox_dff_1 stage1 (.D(EN[2]), .CLK(ECLK), .RESET_B(reset_b[0]), .Q(EN[1]));
  figtox_dff_1 stage2 (.D(EN[3]), .CLK(ECLK), .RESET_B(reset_b[0]), .Q(EN[2]));
  figtox_dff_1 stage3 (.D(EN[4]), .CLK(ECLK), .RESET_B(reset_b[0]), .Q(EN[3]));
  figtox_dff_1 stage4 (.D(EN[5]), .CLK(ECLK), .RESET_B(reset_b[0]), .Q(EN[4]));
  figtox_dff_1 stage5 (.D(EN[6]), .CLK(ECLK), .RESET_B(reset_b[0]), .Q(EN[5]));
  figtox_dff_1 stage6 (.D(EN[7]), .CLK(ECLK), .RESET_B(reset_b[0]), .Q(EN[6]));
  figtox_dff_1 stage7 (.D(EN[8]), .CLK(ECLK), .RESET_B(reset_b[0]), .Q(EN[7]));
  figtox_dff_1 stage8 (.D(EN[9]), .CLK(ECLK), .RESET_B(reset_b[1]), .Q(EN[8]));
  figtox_dff_1 stage9 (.D(EN[10]), .CLK(ECLK), .RESET_B(reset_b[1]), .Q(EN[9]));
  figtox_dff_1 stage10 (.D(EN[11]), .CLK(ECLK), .RESET_B(reset_b[1]), .Q(EN[10]));
  figtox_dff_1 stage11 (.D(EN[12]), .CLK(ECLK), .RESET_B(reset_b[1]), .Q(EN[11]));
  figtox_dff_1 stage12 (.D(EN[13]), .CLK(ECLK), .RESET_B(reset_b[1]), .Q(EN[12]));
  figtox_dff_1 stage13 (.D(EN[14]), .CLK(ECLK), .RESET_B(reset_b[1]), .Q(EN[13]));
  figtox_dff_1 stage14 (.D(SDI), .CLK(ECLK), .RESET_B(reset_b[1]), .Q(EN[14]));
endmodule
