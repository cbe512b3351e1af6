// ports in the order of the testbench's xdut line, which OpenROAD keeps in the routed netlist
module figtox_ringosc (EN, RESET_B, OUT);
  input EN;
  input RESET_B;
  output OUT;

  wire [30:0] RING;
  wire [3:0] Q;
  wire [3:0] QB;

  // ring of 31 inversions, held with RING[0] high while EN is low
  figtox_nand2_1 enable (.A(RING[30]), .B(EN), .Y(RING[0]));
  figtox_inv_1 stage1 (.A(RING[0]), .Y(RING[1]));
  figtox_inv_1 stage2 (.A(RING[1]), .Y(RING[2]));
  figtox_inv_1 stage3 (.A(RING[2]), .Y(RING[3]));
  figtox_inv_1 stage4 (.A(RING[3]), .Y(RING[4]));
  figtox_inv_1 stage5 (.A(RING[4]), .Y(RING[5]));
  figtox_inv_1 stage6 (.A(RING[5]), .Y(RING[6]));
  figtox_inv_1 stage7 (.A(RING[6]), .Y(RING[7]));
  figtox_inv_1 stage8 (.A(RING[7]), .Y(RING[8]));
  figtox_inv_1 stage9 (.A(RING[8]), .Y(RING[9]));
  figtox_inv_1 stage10 (.A(RING[9]), .Y(RING[10]));
  figtox_inv_1 stage11 (.A(RING[10]), .Y(RING[11]));
  figtox_inv_1 stage12 (.A(RING[11]), .Y(RING[12]));
  figtox_inv_1 stage13 (.A(RING[12]), .Y(RING[13]));
  figtox_inv_1 stage14 (.A(RING[13]), .Y(RING[14]));
  figtox_inv_1 stage15 (.A(RING[14]), .Y(RING[15]));
  figtox_inv_1 stage16 (.A(RING[15]), .Y(RING[16]));
  figtox_inv_1 stage17 (.A(RING[16]), .Y(RING[17]));
  figtox_inv_1 stage18 (.A(RING[17]), .Y(RING[18]));
  figtox_inv_1 stage19 (.A(RING[18]), .Y(RING[19]));
  figtox_inv_1 stage20 (.A(RING[19]), .Y(RING[20]));
  figtox_inv_1 stage21 (.A(RING[20]), .Y(RING[21]));
  figtox_inv_1 stage22 (.A(RING[21]), .Y(RING[22]));
  figtox_inv_1 stage23 (.A(RING[22]), .Y(RING[23]));
  figtox_inv_1 stage24 (.A(RING[23]), .Y(RING[24]));
  figtox_inv_1 stage25 (.A(RING[24]), .Y(RING[25]));
  figtox_inv_1 stage26 (.A(RING[25]), .Y(RING[26]));
  figtox_inv_1 stage27 (.A(RING[26]), .Y(RING[27]));
  figtox_inv_1 stage28 (.A(RING[27]), .Y(RING[28]));
  figtox_inv_1 stage29 (.A(RING[28]), .Y(RING[29]));
  figtox_inv_1 stage30 (.A(RING[29]), .Y(RING[30]));

  // ripple divider by 16, each stage clocked by the QB of the one before
  figtox_dff_1 divide0 (.D(QB[0]), .CLK(RING[30]), .RESET_B(RESET_B), .Q(Q[0]));
  figtox_inv_1 toggle0 (.A(Q[0]), .Y(QB[0]));
  figtox_dff_1 divide1 (.D(QB[1]), .CLK(QB[0]), .RESET_B(RESET_B), .Q(Q[1]));
  figtox_inv_1 toggle1 (.A(Q[1]), .Y(QB[1]));
  figtox_dff_1 divide2 (.D(QB[2]), .CLK(QB[1]), .RESET_B(RESET_B), .Q(Q[2]));
  figtox_inv_1 toggle2 (.A(Q[2]), .Y(QB[2]));
  figtox_dff_1 divide3 (.D(QB[3]), .CLK(QB[2]), .RESET_B(RESET_B), .Q(Q[3]));
  figtox_inv_1 toggle3 (.A(Q[3]), .Y(QB[3]));

  // pad driver
  figtox_buf_16 driver (.A(Q[3]), .X(OUT));
endmodule
