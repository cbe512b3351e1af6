module figtox_capture (SCLK, CAPTURE, RESET_B, D, SOUT);
  input SCLK;
  input CAPTURE;
  input RESET_B;
  input [30:0] D;
  output SOUT;

  wire [30:0] stage;
  wire [30:0] next;
  wire [3:0] capture;
  wire [3:0] reset_b;
  wire low;

  // the last stage shifts in a 0
  figtox_tie_1 tie (.HI(), .LO(low));

  // one select and one reset buffer a group, because one port cannot drive every pin in time
  figtox_buf_4 capture_buffer0 (.A(CAPTURE), .X(capture[0]));
  figtox_buf_4 capture_buffer1 (.A(CAPTURE), .X(capture[1]));
  figtox_buf_4 capture_buffer2 (.A(CAPTURE), .X(capture[2]));
  figtox_buf_4 capture_buffer3 (.A(CAPTURE), .X(capture[3]));
  figtox_buf_4 reset_buffer0 (.A(RESET_B), .X(reset_b[0]));
  figtox_buf_4 reset_buffer1 (.A(RESET_B), .X(reset_b[1]));
  figtox_buf_4 reset_buffer2 (.A(RESET_B), .X(reset_b[2]));
  figtox_buf_4 reset_buffer3 (.A(RESET_B), .X(reset_b[3]));

  // stages, stage 0 nearest SOUT
  figtox_mux2_1 select0 (.A0(stage[1]), .A1(D[0]), .S(capture[0]), .X(next[0]));
  figtox_dff_1 stage0 (.D(next[0]), .CLK(SCLK), .RESET_B(reset_b[0]), .Q(stage[0]));
  figtox_mux2_1 select1 (.A0(stage[2]), .A1(D[1]), .S(capture[0]), .X(next[1]));
  figtox_dff_1 stage1 (.D(next[1]), .CLK(SCLK), .RESET_B(reset_b[0]), .Q(stage[1]));
  figtox_mux2_1 select2 (.A0(stage[3]), .A1(D[2]), .S(capture[0]), .X(next[2]));
  figtox_dff_1 stage2 (.D(next[2]), .CLK(SCLK), .RESET_B(reset_b[0]), .Q(stage[2]));
  figtox_mux2_1 select3 (.A0(stage[4]), .A1(D[3]), .S(capture[0]), .X(next[3]));
  figtox_dff_1 stage3 (.D(next[3]), .CLK(SCLK), .RESET_B(reset_b[0]), .Q(stage[3]));
  figtox_mux2_1 select4 (.A0(stage[5]), .A1(D[4]), .S(capture[0]), .X(next[4]));
  figtox_dff_1 stage4 (.D(next[4]), .CLK(SCLK), .RESET_B(reset_b[0]), .Q(stage[4]));
  figtox_mux2_1 select5 (.A0(stage[6]), .A1(D[5]), .S(capture[0]), .X(next[5]));
  figtox_dff_1 stage5 (.D(next[5]), .CLK(SCLK), .RESET_B(reset_b[0]), .Q(stage[5]));
  figtox_mux2_1 select6 (.A0(stage[7]), .A1(D[6]), .S(capture[0]), .X(next[6]));
  figtox_dff_1 stage6 (.D(next[6]), .CLK(SCLK), .RESET_B(reset_b[0]), .Q(stage[6]));
  figtox_mux2_1 select7 (.A0(stage[8]), .A1(D[7]), .S(capture[0]), .X(next[7]));
  figtox_dff_1 stage7 (.D(next[7]), .CLK(SCLK), .RESET_B(reset_b[0]), .Q(stage[7]));
  figtox_mux2_1 select8 (.A0(stage[9]), .A1(D[8]), .S(capture[1]), .X(next[8]));
  figtox_dff_1 stage8 (.D(next[8]), .CLK(SCLK), .RESET_B(reset_b[1]), .Q(stage[8]));
  figtox_mux2_1 select9 (.A0(stage[10]), .A1(D[9]), .S(capture[1]), .X(next[9]));
  figtox_dff_1 stage9 (.D(next[9]), .CLK(SCLK), .RESET_B(reset_b[1]), .Q(stage[9]));
  figtox_mux2_1 select10 (.A0(stage[11]), .A1(D[10]), .S(capture[1]), .X(next[10]));
  figtox_dff_1 stage10 (.D(next[10]), .CLK(SCLK), .RESET_B(reset_b[1]), .Q(stage[10]));
  figtox_mux2_1 select11 (.A0(stage[12]), .A1(D[11]), .S(capture[1]), .X(next[11]));
  figtox_dff_1 stage11 (.D(next[11]), .CLK(SCLK), .RESET_B(reset_b[1]), .Q(stage[11]));
  figtox_mux2_1 select12 (.A0(stage[13]), .A1(D[12]), .S(capture[1]), .X(next[12]));
  figtox_dff_1 stage12 (.D(next[12]), .CLK(SCLK), .RESET_B(reset_b[1]), .Q(stage[12]));
  figtox_mux2_1 select13 (.A0(stage[14]), .A1(D[13]), .S(capture[1]), .X(next[13]));
  figtox_dff_1 stage13 (.D(next[13]), .CLK(SCLK), .RESET_B(reset_b[1]), .Q(stage[13]));
  figtox_mux2_1 select14 (.A0(stage[15]), .A1(D[14]), .S(capture[1]), .X(next[14]));
  figtox_dff_1 stage14 (.D(next[14]), .CLK(SCLK), .RESET_B(reset_b[1]), .Q(stage[14]));
  figtox_mux2_1 select15 (.A0(stage[16]), .A1(D[15]), .S(capture[1]), .X(next[15]));
  figtox_dff_1 stage15 (.D(next[15]), .CLK(SCLK), .RESET_B(reset_b[1]), .Q(stage[15]));
  figtox_mux2_1 select16 (.A0(stage[17]), .A1(D[16]), .S(capture[2]), .X(next[16]));
  figtox_dff_1 stage16 (.D(next[16]), .CLK(SCLK), .RESET_B(reset_b[2]), .Q(stage[16]));
  figtox_mux2_1 select17 (.A0(stage[18]), .A1(D[17]), .S(capture[2]), .X(next[17]));
  figtox_dff_1 stage17 (.D(next[17]), .CLK(SCLK), .RESET_B(reset_b[2]), .Q(stage[17]));
  figtox_mux2_1 select18 (.A0(stage[19]), .A1(D[18]), .S(capture[2]), .X(next[18]));
  figtox_dff_1 stage18 (.D(next[18]), .CLK(SCLK), .RESET_B(reset_b[2]), .Q(stage[18]));
  figtox_mux2_1 select19 (.A0(stage[20]), .A1(D[19]), .S(capture[2]), .X(next[19]));
  figtox_dff_1 stage19 (.D(next[19]), .CLK(SCLK), .RESET_B(reset_b[2]), .Q(stage[19]));
  figtox_mux2_1 select20 (.A0(stage[21]), .A1(D[20]), .S(capture[2]), .X(next[20]));
  figtox_dff_1 stage20 (.D(next[20]), .CLK(SCLK), .RESET_B(reset_b[2]), .Q(stage[20]));
  figtox_mux2_1 select21 (.A0(stage[22]), .A1(D[21]), .S(capture[2]), .X(next[21]));
  figtox_dff_1 stage21 (.D(next[21]), .CLK(SCLK), .RESET_B(reset_b[2]), .Q(stage[21]));
  figtox_mux2_1 select22 (.A0(stage[23]), .A1(D[22]), .S(capture[2]), .X(next[22]));
  figtox_dff_1 stage22 (.D(next[22]), .CLK(SCLK), .RESET_B(reset_b[2]), .Q(stage[22]));
  figtox_mux2_1 select23 (.A0(stage[24]), .A1(D[23]), .S(capture[2]), .X(next[23]));
  figtox_dff_1 stage23 (.D(next[23]), .CLK(SCLK), .RESET_B(reset_b[2]), .Q(stage[23]));
  figtox_mux2_1 select24 (.A0(stage[25]), .A1(D[24]), .S(capture[3]), .X(next[24]));
  figtox_dff_1 stage24 (.D(next[24]), .CLK(SCLK), .RESET_B(reset_b[3]), .Q(stage[24]));
  figtox_mux2_1 select25 (.A0(stage[26]), .A1(D[25]), .S(capture[3]), .X(next[25]));
  figtox_dff_1 stage25 (.D(next[25]), .CLK(SCLK), .RESET_B(reset_b[3]), .Q(stage[25]));
  figtox_mux2_1 select26 (.A0(stage[27]), .A1(D[26]), .S(capture[3]), .X(next[26]));
  figtox_dff_1 stage26 (.D(next[26]), .CLK(SCLK), .RESET_B(reset_b[3]), .Q(stage[26]));
  figtox_mux2_1 select27 (.A0(stage[28]), .A1(D[27]), .S(capture[3]), .X(next[27]));
  figtox_dff_1 stage27 (.D(next[27]), .CLK(SCLK), .RESET_B(reset_b[3]), .Q(stage[27]));
  figtox_mux2_1 select28 (.A0(stage[29]), .A1(D[28]), .S(capture[3]), .X(next[28]));
  figtox_dff_1 stage28 (.D(next[28]), .CLK(SCLK), .RESET_B(reset_b[3]), .Q(stage[28]));
  figtox_mux2_1 select29 (.A0(stage[30]), .A1(D[29]), .S(capture[3]), .X(next[29]));
  figtox_dff_1 stage29 (.D(next[29]), .CLK(SCLK), .RESET_B(reset_b[3]), .Q(stage[29]));
  figtox_mux2_1 select30 (.A0(low), .A1(D[30]), .S(capture[3]), .X(next[30]));
  figtox_dff_1 stage30 (.D(next[30]), .CLK(SCLK), .RESET_B(reset_b[3]), .Q(stage[30]));

  // pad driver
  figtox_buf_16 driver (.A(stage[0]), .X(SOUT));
endmodule
