module dds_accumulator (CLK, RESET_B, FCW, PHASE, K, SYNC, HIGH, LOW);
  input CLK;
  input RESET_B;
  input [5:0] FCW;
  output reg [5:0] PHASE;
  output [3:0] K;
  output SYNC;
  output HIGH;
  output LOW;

  // phase accumulator, cleared by reset
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      PHASE <= 6'd0;
    else
      PHASE <= PHASE + FCW;

  // low bits complemented by the quadrant
  assign K = PHASE[3:0] ^ {4{PHASE[4]}};

  // sync while PHASE[4:0] is zero
  assign SYNC = PHASE[4:0] == 5'd0;

  // constants for the tie cell
  assign HIGH = 1'b1;
  assign LOW = 1'b0;
endmodule
