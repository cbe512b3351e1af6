module dds_complement_sync (W, K, SYNC, HIGH, LOW);
  input [5:0] W;
  output [3:0] K;
  output SYNC;
  output HIGH;
  output LOW;

  // low bits complemented by the quadrant
  assign K = W[3:0] ^ {4{W[4]}};

  // sync while W[4:0] is zero
  assign SYNC = W[4:0] == 5'd0;

  // constants for the tie cell
  assign HIGH = 1'b1;
  assign LOW = 1'b0;
endmodule
