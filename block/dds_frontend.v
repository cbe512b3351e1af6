module figtox_dds_frontend (W, K, SA, SB, SYNC);
  input [5:0] W;
  output [3:0] K;
  output [0:0] SA;
  output [0:0] SB;
  output SYNC;

  wire low01_zero;
  wire low23_zero;
  wire low_nonzero;
  wire low_zero;
  wire quadrant_low;
  wire sync_low;

  // low bits complemented by the quadrant
  figtox_xor2_1 complement0 (.A(W[0]), .B(W[4]), .X(K[0]));
  figtox_xor2_1 complement1 (.A(W[1]), .B(W[4]), .X(K[1]));
  figtox_xor2_1 complement2 (.A(W[2]), .B(W[4]), .X(K[2]));
  figtox_xor2_1 complement3 (.A(W[3]), .B(W[4]), .X(K[3]));

  // sync while W[4:0] is zero
  figtox_nor2_1 sync_nor01 (.A(W[0]), .B(W[1]), .Y(low01_zero));
  figtox_nor2_1 sync_nor23 (.A(W[2]), .B(W[3]), .Y(low23_zero));
  figtox_nand2_1 sync_nand_low (.A(low01_zero), .B(low23_zero), .Y(low_nonzero));
  figtox_inv_1 sync_inv_low (.A(low_nonzero), .Y(low_zero));
  figtox_inv_1 sync_inv_quadrant (.A(W[4]), .Y(quadrant_low));
  figtox_nand2_1 sync_nand (.A(low_zero), .B(quadrant_low), .Y(sync_low));
  figtox_inv_1 sync_out (.A(sync_low), .Y(SYNC));

  // cell 0 follows the sign alone
  figtox_inv_1 cell0_pair_a (.A(W[5]), .Y(SA[0]));
  figtox_inv_1 cell0_pair_b (.A(W[5]), .Y(SB[0]));
endmodule
