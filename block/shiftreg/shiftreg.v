module figtox_shiftreg (CLK, D, RESET_B, Q);
  input CLK;
  input D;
  input RESET_B;
  output Q;

  wire [63:0] chain;
  wire [3:0] clock;
  wire [3:0] reset_b;

  // clock buffers, from the Q end
  figtox_buf_4 clock_buffer3 (.A(CLK), .X(clock[3]));
  figtox_buf_4 clock_buffer2 (.A(clock[3]), .X(clock[2]));
  figtox_buf_4 clock_buffer1 (.A(clock[2]), .X(clock[1]));
  figtox_buf_4 clock_buffer0 (.A(clock[1]), .X(clock[0]));

  // one reset buffer a group, because the RESET_B pin alone cannot drive every clear in time for recovery
  figtox_buf_4 reset_buffer3 (.A(RESET_B), .X(reset_b[3]));
  figtox_buf_4 reset_buffer2 (.A(RESET_B), .X(reset_b[2]));
  figtox_buf_4 reset_buffer1 (.A(RESET_B), .X(reset_b[1]));
  figtox_buf_4 reset_buffer0 (.A(RESET_B), .X(reset_b[0]));

  // stages 48 to 63
  figtox_dff_1 stage48 (.D(chain[47]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[48]));
  figtox_dff_1 stage49 (.D(chain[48]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[49]));
  figtox_dff_1 stage50 (.D(chain[49]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[50]));
  figtox_dff_1 stage51 (.D(chain[50]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[51]));
  figtox_dff_1 stage52 (.D(chain[51]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[52]));
  figtox_dff_1 stage53 (.D(chain[52]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[53]));
  figtox_dff_1 stage54 (.D(chain[53]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[54]));
  figtox_dff_1 stage55 (.D(chain[54]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[55]));
  figtox_dff_1 stage56 (.D(chain[55]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[56]));
  figtox_dff_1 stage57 (.D(chain[56]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[57]));
  figtox_dff_1 stage58 (.D(chain[57]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[58]));
  figtox_dff_1 stage59 (.D(chain[58]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[59]));
  figtox_dff_1 stage60 (.D(chain[59]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[60]));
  figtox_dff_1 stage61 (.D(chain[60]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[61]));
  figtox_dff_1 stage62 (.D(chain[61]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[62]));
  figtox_dff_1 stage63 (.D(chain[62]), .CLK(clock[3]), .RESET_B(reset_b[3]), .Q(chain[63]));

  // stages 32 to 47
  figtox_dff_1 stage32 (.D(chain[31]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[32]));
  figtox_dff_1 stage33 (.D(chain[32]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[33]));
  figtox_dff_1 stage34 (.D(chain[33]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[34]));
  figtox_dff_1 stage35 (.D(chain[34]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[35]));
  figtox_dff_1 stage36 (.D(chain[35]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[36]));
  figtox_dff_1 stage37 (.D(chain[36]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[37]));
  figtox_dff_1 stage38 (.D(chain[37]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[38]));
  figtox_dff_1 stage39 (.D(chain[38]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[39]));
  figtox_dff_1 stage40 (.D(chain[39]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[40]));
  figtox_dff_1 stage41 (.D(chain[40]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[41]));
  figtox_dff_1 stage42 (.D(chain[41]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[42]));
  figtox_dff_1 stage43 (.D(chain[42]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[43]));
  figtox_dff_1 stage44 (.D(chain[43]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[44]));
  figtox_dff_1 stage45 (.D(chain[44]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[45]));
  figtox_dff_1 stage46 (.D(chain[45]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[46]));
  figtox_dff_1 stage47 (.D(chain[46]), .CLK(clock[2]), .RESET_B(reset_b[2]), .Q(chain[47]));

  // stages 16 to 31
  figtox_dff_1 stage16 (.D(chain[15]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[16]));
  figtox_dff_1 stage17 (.D(chain[16]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[17]));
  figtox_dff_1 stage18 (.D(chain[17]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[18]));
  figtox_dff_1 stage19 (.D(chain[18]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[19]));
  figtox_dff_1 stage20 (.D(chain[19]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[20]));
  figtox_dff_1 stage21 (.D(chain[20]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[21]));
  figtox_dff_1 stage22 (.D(chain[21]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[22]));
  figtox_dff_1 stage23 (.D(chain[22]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[23]));
  figtox_dff_1 stage24 (.D(chain[23]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[24]));
  figtox_dff_1 stage25 (.D(chain[24]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[25]));
  figtox_dff_1 stage26 (.D(chain[25]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[26]));
  figtox_dff_1 stage27 (.D(chain[26]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[27]));
  figtox_dff_1 stage28 (.D(chain[27]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[28]));
  figtox_dff_1 stage29 (.D(chain[28]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[29]));
  figtox_dff_1 stage30 (.D(chain[29]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[30]));
  figtox_dff_1 stage31 (.D(chain[30]), .CLK(clock[1]), .RESET_B(reset_b[1]), .Q(chain[31]));

  // stages 0 to 15
  figtox_dff_1 stage0 (.D(D), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[0]));
  figtox_dff_1 stage1 (.D(chain[0]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[1]));
  figtox_dff_1 stage2 (.D(chain[1]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[2]));
  figtox_dff_1 stage3 (.D(chain[2]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[3]));
  figtox_dff_1 stage4 (.D(chain[3]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[4]));
  figtox_dff_1 stage5 (.D(chain[4]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[5]));
  figtox_dff_1 stage6 (.D(chain[5]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[6]));
  figtox_dff_1 stage7 (.D(chain[6]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[7]));
  figtox_dff_1 stage8 (.D(chain[7]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[8]));
  figtox_dff_1 stage9 (.D(chain[8]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[9]));
  figtox_dff_1 stage10 (.D(chain[9]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[10]));
  figtox_dff_1 stage11 (.D(chain[10]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[11]));
  figtox_dff_1 stage12 (.D(chain[11]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[12]));
  figtox_dff_1 stage13 (.D(chain[12]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[13]));
  figtox_dff_1 stage14 (.D(chain[13]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[14]));
  figtox_dff_1 stage15 (.D(chain[14]), .CLK(clock[0]), .RESET_B(reset_b[0]), .Q(chain[15]));

  // pad driver
  figtox_buf_16 driver (.A(chain[63]), .X(Q));
endmodule
